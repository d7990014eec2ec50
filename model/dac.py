"""The reference of every comparator of the lane's mismatch draw over its 128 codes:
`python -m model.dac` (bench `dac`).

The DAC's differential current at every code comes from one clocked sweep (the
DAC latches its code in precharge, so a static .dc sweep can't hold a code), and
one DAC stands for all 20. A comparator's threshold at a code is its threshold at the
zero of the same sign plus its curve in the change of current from that zero, the
curve fitted through the thresholds that bisection finds at 32 and 63 of that side.
Bisection also finds -1, -0, +0 and +1 directly.
"""

import re
import sys

import numpy as np

from . import blocks, measure, sar, spicerun
from .blocks import CM, NCMP, NSLICE, NWAY, VTH_BRACKET
from .characterise import cpu_seconds
from .measure import MeasureError

# codes in order: -63 .. -1, -0, +0, +1 .. +63, each as its 7-bit word (s, m5..m0)
WORDS = np.array([64 | m for m in range(63, -1, -1)] + list(range(64)))
VALUES = np.array([-m for m in range(63, -1, -1)] + list(range(64)))
MINUS_63, MINUS_1, MINUS_0, PLUS_0, PLUS_1, PLUS_63 = 0, 62, 63, 64, 65, 127

LEVEL = 0.85                   # of vdd: dp and dn through the sweep
LOW_LEVEL = 0.65               # of vdd: a second DAC at the low end of the integration
CODE_PERIOD = 1.5e-9          # the sweep holds each code this long: a precharge and a long evaluation
PRECHARGE = 0.3e-9             # clk low at the start of each period, the code latched through
CODE_CHANGE = 0.15e-9          # into the period, a code's one changing bit moves
CLOCK_EDGE = 20e-12
READ_BEFORE_FALL = 50e-12      # the current is read this long before clk falls, 1.1 ns into the evaluation
SWEEP_STEP = 20e-12            # largest time step
LSB_PLAN = 3.35e-3
FAILING = 999.0                # printed for a figure that has no value (a reference that does not rise)

# each side's curve of threshold against current is fitted through its zero and these
# magnitudes, searched directly: the comparator's curve is expansive (4 % more
# threshold per ampere at 63 than at 32 at tt), so a gain from 63 alone misses 32 by
# over a step
ANCHORS = (63, 32)

# searches: (half-width V, steps) about a prediction; about 0 V over the whole
# bracket for the ways in which a prediction missed
ZERO_SEARCH = (6e-3, 6)
END_SEARCH = (24e-3, 6)
MID_SEARCH = (8e-3, 5)
NEAR_SEARCH = (0.6e-3, 4)
WIDE_SEARCH = (VTH_BRACKET, 12)


# the DAC's current over its codes

def gray(k):
    return k ^ (k >> 1)


def bit_wave(bit, vdd):
    """The pwl of one code bit over the sweep's time: word gray(k) through code period
    k, one bit moving between neighbours, each change in the middle of a precharge."""
    points = [(0.0, vdd * (gray(0) >> bit & 1))]
    for k in range(1, 128):
        before, after = vdd * (gray(k - 1) >> bit & 1), vdd * (gray(k) >> bit & 1)
        if before != after:
            t = k * CODE_PERIOD + CODE_CHANGE
            points += [(t - 5e-12, before), (t + 5e-12, after)]
    points.append((128 * CODE_PERIOD, vdd * (gray(127) >> bit & 1)))
    return " ".join(f"{t:.6g} {y:.6g}" for t, y in points)


def sweep_deck(corner):
    """One ref_dac7 at LEVEL and one at LOW_LEVEL on vbn_dac from rx_bias, clocked: each
    code is taken in at a precharge (clk low) and its current read late in the
    evaluation that follows, the code held by the DAC's own latch."""
    vdd = corner.vdd
    high = CODE_PERIOD - PRECHARGE - 2 * CLOCK_EDGE
    lines = [spicerun.preamble(corner, "reference DAC over its codes", levels=[])]
    lines += ["Vdd vdd_ip 0 {vdd}",
              f"Vclk clk 0 PULSE(0 {{vdd}} {PRECHARGE:.6g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} {high:.6g} {CODE_PERIOD:.6g})",
              "Ib vdd_b ibias 50u", "Vb vdd_b 0 {vdd}", "Rb vdd_b ibias 100k",
              f"Vcm cmsrc 0 {CM}", "Rcm cmsrc cm 1k",
              "Xbias ibias cm vbn_ctle vbn_dac vdd_ip 0 rx_bias",
              # the DACs take vbn_dac through a unity buffer, so that the two DACs of this deck
              # stand for one of the bank's twenty on its shared bias
              "Ebuf vbn 0 vbn_dac 0 1"]
    for name, bit in zip(("s", "m5", "m4", "m3", "m2", "m1", "m0"), range(6, -1, -1)):
        lines.append(f"V{name} {name} 0 PWL({bit_wave(bit, vdd)})")
    for k, level in enumerate((LEVEL, LOW_LEVEL)):
        lines += [f"Vdp{k} dp{k} 0 {level * vdd:.6g}", f"Vdn{k} dn{k} 0 {level * vdd:.6g}",
                  f"Xdac{k} dp{k} dn{k} clk s m5 m4 m3 m2 m1 m0 vbn vdd_ip 0 ref_dac7"]
    lines += [".options klu", f".tran {SWEEP_STEP:.3g} {128 * CODE_PERIOD:.6g} 0 {SWEEP_STEP:.3g}", ".control", "run",
              "wrdata sweep.txt i(vdp0) i(vdn0) i(vdp1) i(vdn1) v(s) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0)",
              *spicerun.ENDING, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_times():
    """When each code period's current is read: late in its evaluation, settled."""
    return np.arange(128) * CODE_PERIOD + CODE_PERIOD - CLOCK_EDGE - READ_BEFORE_FALL


def read_sweep(path, vdd):
    """Each DAC's differential current (drawn from dn less drawn from dp, A) at the 128
    codes in WORDS order, read at sample_times(), where the bits are read back and
    each word must appear once."""
    names = ["p0", "n0", "p1", "n1", "s", "m5", "m4", "m3", "m2", "m1", "m0"]
    t, data = measure.read_wrdata(path, names)
    at_times = sample_times()
    if t[0] > at_times[0] or t[-1] < at_times[-1]:
        raise MeasureError(f"{path}: the sweep runs {t[0]:.3g} to {t[-1]:.3g} s, not over every code's reading")
    read = {name: np.interp(at_times, t, data[name]) for name in names}
    bits = np.array([read[name] for name in names[4:]]) / vdd
    if np.any(np.abs(bits - np.round(bits)) > 1e-6):
        raise MeasureError(f"{path}: a code bit is not at a rail where its code is read")
    words = (np.round(bits).astype(int) * (1 << np.arange(6, -1, -1))[:, None]).sum(axis=0)
    if sorted(words) != list(range(128)):
        raise MeasureError(f"{path}: the sweep does not pass every code once")
    at = np.argsort(words)[WORDS]
    # a voltage source's current flows into its + node from the circuit, so a drawn current reads negative
    return [(read[f"p{k}"] - read[f"n{k}"])[at] for k in range(2)]


def same_netlist():
    """One DAC stands for all 20: the slicer's instance of ref_dac7 carries no parameter
    and nothing else in a slicer differs but the comparator's mismatch."""
    text = (spicerun.ROOT / "spice" / "slicer.sp").read_text()
    found = re.findall(r"(?im)^x\S*\s[^\n]*\bref_dac7\b[^\n]*$", text)
    if len(found) != 1:
        raise MeasureError(f"the slicer holds {len(found)} instances of ref_dac7, not one")
    if "=" in found[0].split("ref_dac7", 1)[1]:
        raise MeasureError(f"the slicer's DAC instance carries parameters ({found[0].strip()}): one DAC can't stand for all")
    return found[0].strip()


def current_reversals(current):
    """Code steps (indices j, j+1 into WORDS) where the DAC's current falls. -0 and +0
    are the same code and may stand either way round; each must lie between -1 and +1."""
    current = np.asarray(current, float)
    if current.shape != (128,) or not np.all(np.isfinite(current)):
        raise MeasureError(f"the current is {current.shape} or not finite, not 128 values")
    falls = [j for j in range(127) if j != MINUS_0 and current[j + 1] < current[j]]
    falls += [MINUS_0] * int(current[PLUS_0] < current[MINUS_1] or current[MINUS_0] > current[PLUS_1])
    return sorted(falls)


def sweep(corner):
    same_netlist()
    spicerun.run(corner, "sweep", sweep_deck(corner))
    return read_sweep(corner.folder / "sweep.txt", corner.vdd)


# thresholds

class Found:
    """Thresholds of the 20 at the searched codes (indices into WORDS): value, the
    uncertainty (the width of the last bracket) and the end of the bracket reached
    (-1, 0 or +1) of each."""

    def __init__(self):
        self.value, self.uncertainty, self.end = {}, {}, {}

    def put(self, index, value, uncertainty, end):
        self.value[index], self.uncertainty[index], self.end[index] = value, uncertainty, end


def codes_of(index):
    """The 20 codes of a search at WORDS[index]; a negative zero is the float -0.0."""
    return np.full(NSLICE, -0.0 if index == MINUS_0 else float(VALUES[index]))


def search(corner, found, index, dvt, center, plan):
    """Bisect all 20 at one code about `center`; a way in which any slicer reached an end
    of its bracket is searched again over the whole bracket about 0 V. An end reached
    there too is kept, the threshold counted at the end."""
    half, steps = plan
    codes = codes_of(index)
    name = f"c{VALUES[index]:+d}" if index != MINUS_0 else "c-0"
    got = sar.run_search(corner, name, codes, dvt, center, half, steps)
    value, end = got.found.copy(), got.end.copy()
    uncertainty = np.full(NSLICE, 2 * float(sar.resolution(half, steps)))
    ways = sorted({int(i) // NCMP for i in np.nonzero(end)[0]})
    if ways:
        part = [w * NCMP + k for w in ways for k in range(NCMP)]
        print(f"{name}: {', '.join(blocks.slice_name(i) for i in np.nonzero(end)[0])} beyond "
              f"{half * 1e3:.0f} mV of the prediction: ways {ways} searched again over +-{WIDE_SEARCH[0] * 1e3:.0f} mV")
        again = sar.run_search(corner, name + "w", codes, dvt, 0.0, WIDE_SEARCH[0], WIDE_SEARCH[1], part)
        value[part], end[part] = again.found[part], again.end[part]
        uncertainty[part] = 2 * sar.resolution(*WIDE_SEARCH)
    found.put(index, value, uncertainty, end)


def side_of(index):
    """(zero, anchors) of the side of WORDS[index]: indices of its zero and its searched magnitudes."""
    if index <= MINUS_0:
        return MINUS_0, [MINUS_0 - m for m in ANCHORS]
    return PLUS_0, [PLUS_0 + m for m in ANCHORS]


def basis(x, count):
    """The odd terms x, x**3 .. of an expansive curve through zero, one a column."""
    x = np.asarray(x, float)
    return np.stack([x ** (2 * k + 1) for k in range(count)], axis=-1)


def model(found, current, index):
    """Thresholds (20,) at WORDS[index] from its side's zero and the anchors found so
    far: a curve in the current, odd terms of as many orders as there are anchors."""
    zero, anchors = side_of(index)
    anchors = [a for a in anchors if a in found.value]
    if zero not in found.value or not anchors:
        raise MeasureError(f"no threshold yet to model code {label(index)} from")
    scale = abs(current[anchors[0]] - current[zero])
    if not scale > 0:
        raise MeasureError(f"the DAC's current is the same at codes {label(zero)} and {label(anchors[0])}")
    x = (current[anchors] - current[zero]) / scale
    y = np.array([found.value[a] - found.value[zero] for a in anchors])
    try:
        coefficients = np.linalg.solve(basis(x, len(anchors)), y)
    except np.linalg.LinAlgError:
        raise MeasureError(f"the DAC's current does not tell codes {[label(a) for a in anchors]} apart") from None
    return found.value[zero] + basis((current[index] - current[zero]) / scale, len(anchors)) @ coefficients


def measure_thresholds(corner, current, dvt):
    """Direct thresholds at +-0, the anchors and +-1, each search about a prediction:
    +-0 from the mismatch drawn, +-63 at LSB_PLAN a code from +0, the other anchors
    and +-1 from the curves through what was found before them."""
    found = Found()

    # a positive delvtrand strengthens its device: on inn it raises the threshold, on inp it lowers it
    offset = dvt[:, 1] - dvt[:, 0]

    # -0 follows +0's schedule: where the two are the same circuit they make the same
    # decisions and land on the same value, so a small reversal is not one of resolution
    search(corner, found, PLUS_0, dvt, offset, ZERO_SEARCH)
    search(corner, found, MINUS_0, dvt, offset, ZERO_SEARCH)

    for index in (PLUS_0 + 63, MINUS_0 - 63):
        search(corner, found, index, dvt, found.value[PLUS_0] + VALUES[index] * LSB_PLAN, END_SEARCH)
    for m in ANCHORS[1:]:
        for index in (PLUS_0 + m, MINUS_0 - m):
            search(corner, found, index, dvt, model(found, current, index), MID_SEARCH)
    for index in (PLUS_1, MINUS_1):
        search(corner, found, index, dvt, model(found, current, index), NEAR_SEARCH)
    return found


def curves(found, current):
    """Every comparator's threshold at all 128 codes (20, 128), the steps between
    neighbours and their tolerances (20, 127). The searched codes keep the thresholds
    found, the rest come from their side's curve. A step between two searched codes
    is their difference, within the sum of their uncertainties; any other step is the
    curve's own, which the current fixes exactly."""
    curve = np.array([model(found, current, index) for index in range(128)]).T
    vth = curve.copy()
    uncertainty = np.zeros((NSLICE, 128))
    direct = np.zeros(128, bool)
    for index in found.value:
        vth[:, index] = found.value[index]
        uncertainty[:, index] = found.uncertainty[index]
        direct[index] = True
    both = direct[:-1] & direct[1:]
    steps = np.where(both[None, :], np.diff(vth, axis=1), np.diff(curve, axis=1))
    tolerance = np.where(both[None, :], uncertainty[:, :-1] + uncertainty[:, 1:], 0.0)
    return vth, steps, tolerance


# figures

def figures(vth, steps, tolerance):
    """The reference's figures from thresholds (20, 128) in WORDS order, the steps
    between neighbours and their tolerances (20, 127), in V. Returns (figures, worst),
    worst naming the comparator and codes behind each figure."""
    vth, steps, tolerance = (np.asarray(a, float) for a in (vth, steps, tolerance))
    if vth.shape != (NSLICE, 128) or steps.shape != (NSLICE, 127) or tolerance.shape != (NSLICE, 127):
        raise MeasureError(f"thresholds {vth.shape}, steps {steps.shape} and tolerances {tolerance.shape} "
                           "are not (20, 128), (20, 127) and (20, 127)")
    arrays = (vth, steps, tolerance)
    if not all(np.all(np.isfinite(a)) for a in arrays) or np.any(tolerance < 0):
        raise MeasureError("a threshold, step or tolerance is NaN, infinite or negative")
    out, worst = {}, {}

    # reach from 0 V, offset included
    reach = np.minimum(vth[:, PLUS_63], -vth[:, MINUS_63])
    i = int(np.argmin(reach))
    out["range_mv"] = float(reach[i] * 1e3)
    side = "+63" if vth[i, PLUS_63] <= -vth[i, MINUS_63] else "-63"
    worst["range_mv"] = f"{blocks.slice_name(i)} at {side}"

    # steps and reversals
    against = steps < -tolerance
    out["reversals"] = int(np.count_nonzero(against))
    worst["reversals"] = ", ".join(f"{blocks.slice_name(i)} {label(j)} to {label(j + 1)}"
                                   for i, j in np.argwhere(against)) or "none"
    i, j = np.unravel_index(np.argmax(np.abs(steps)), steps.shape)
    out["step_mv"] = float(abs(steps[i, j]) * 1e3)
    worst["step_mv"] = f"{blocks.slice_name(i)} {label(j)} to {label(j + 1)}"

    # mean step and endpoint INL
    lsb = (vth[:, PLUS_63] - vth[:, MINUS_63]) / 126
    out["lsb_mv"] = float(np.mean(lsb) * 1e3)
    worst["lsb_mv"] = f"{np.min(lsb) * 1e3:.4f} to {np.max(lsb) * 1e3:.4f} mV over the 20"
    if np.all(lsb > 0):
        line = vth[:, MINUS_63][:, None] + lsb[:, None] * (VALUES + 63)[None, :]
        inl = np.abs(vth - line) / lsb[:, None]
        i, j = np.unravel_index(np.argmax(inl), inl.shape)
        out["inl_lsb"] = float(inl[i, j])
        worst["inl_lsb"] = f"{blocks.slice_name(i)} at {label(j)}"

        # E against each S of its way
        match = np.empty((NWAY, NCMP - 1))
        for w in range(NWAY):
            match[w] = np.abs(lsb[w * NCMP + NCMP - 1] / lsb[w * NCMP:w * NCMP + NCMP - 1] - 1) * 100
        w, k = np.unravel_index(np.argmax(match), match.shape)
        out["step_match_pct"] = float(match[w, k])
        worst["step_match_pct"] = f"way {w}: E {blocks.slice_name(w * NCMP + NCMP - 1)} against {blocks.slice_name(w * NCMP + k)}"
    else:
        falling = ", ".join(blocks.slice_name(i) for i in np.nonzero(lsb <= 0)[0])
        out["inl_lsb"] = out["step_match_pct"] = FAILING
        worst["inl_lsb"] = worst["step_match_pct"] = f"{falling}: threshold at +63 not above -63, printed as {FAILING:g}"
    return out, worst


def label(j):
    return "-0" if j == MINUS_0 else f"{VALUES[j]:+d}"


# the bench

def linear_miss(found, current, index):
    """How far a gain from +-63 alone would put the threshold at WORDS[index] from the one found, V."""
    zero, _ = side_of(index)
    end = MINUS_63 if index < zero else PLUS_63
    gain = (found.value[end] - found.value[zero]) / (current[end] - current[zero])
    return found.value[zero] + gain * (current[index] - current[zero]) - found.value[index]


def report(corner, current, low, found, vth, figure, worst):
    unit = (current[PLUS_63] - current[MINUS_63]) / 126
    steps = np.diff(current)
    print(f"dac at corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C")
    print(f"one DAC for all 20 ({same_netlist()}), dp and dn held at {LEVEL * corner.vdd:.3f} V, clk high")
    print(f"  unit current {unit * 1e9:.2f} nA, at +63 {current[PLUS_63] * 1e6:.3f} uA, at -63 {current[MINUS_63] * 1e6:.3f} uA")
    print(f"  steps {np.delete(steps, MINUS_0).min() / unit:.4f} to {steps.max() / unit:.4f} units, -0 to +0 "
          f"{steps[MINUS_0] * 1e9:+.4f} nA")
    print(f"  with dp and dn at {LOW_LEVEL * corner.vdd:.3f} V: unit current {(low[PLUS_63] - low[MINUS_63]) / 126 * 1e9:.2f} nA,"
          f" every code within {np.max(np.abs(low - current)) / unit:.4f} units of the sweep's")
    searched = sorted(found.value)
    print("thresholds found directly (mV); the curves' miss at +-1, and a gain from +-63 alone's at the other anchors:")
    print("  slice  " + "".join(f"{label(j):>9}" for j in searched) + "   miss-1   miss+1"
          + "".join(f"  lin{label(j)}" for j in searched if j not in (MINUS_63, MINUS_1, MINUS_0, PLUS_0, PLUS_1, PLUS_63)))
    lsb = (vth[:, PLUS_63] - vth[:, MINUS_63]) / 126
    misses = {j: model_without(found, current, j) - found.value[j] for j in (MINUS_1, PLUS_1)}
    lines = {j: linear_miss(found, current, j) for j in searched if j not in (MINUS_63, MINUS_1, MINUS_0, PLUS_0, PLUS_1, PLUS_63)}
    for i in range(NSLICE):
        row = "".join(f"{found.value[j][i] * 1e3:+9.3f}" for j in searched)
        row += "".join(f"  {misses[j][i] * 1e3:+7.3f}" for j in (MINUS_1, PLUS_1))
        row += "".join(f"  {lines[j][i] * 1e3:+7.3f}" for j in lines)
        print(f"  {blocks.slice_name(i)}  {row}   lsb {lsb[i] * 1e3:.4f}")
    print("  last bracket (mV): " + ", ".join(f"{label(j)} {np.max(found.uncertainty[j]) * 1e3:.3f}" for j in searched))
    for j in searched:
        for i in np.nonzero(found.end[j])[0]:
            edge = "upper" if found.end[j][i] > 0 else "lower"
            print(f"  {blocks.slice_name(i)} at {label(j)}: threshold beyond the {edge} end of the whole bracket, "
                  f"counted at {found.value[j][i] * 1e3:+.1f} mV: the figures through it are bounds")
    for name in ("range_mv", "reversals", "step_mv", "lsb_mv", "inl_lsb", "step_match_pct"):
        print(f"  worst {name}: {worst[name]}")


def model_without(found, current, index):
    """The curve's threshold at WORDS[index] as if that code had not been searched."""
    kept = Found()
    for j in found.value:
        if j != index:
            kept.put(j, found.value[j], found.uncertainty[j], found.end[j])
    return model(kept, current, index)


def main():
    corner = spicerun.corner_from_env()
    dvt = blocks.mismatch()
    current, low = sweep(corner)

    # every comparator's threshold rises with the current, so a current that falls
    # fails the reference without a search
    falls = current_reversals(current)
    if falls:
        print(f"the DAC's current falls at {', '.join(f'{label(j)} to {label(j + 1)}' for j in falls)}: "
              "every reference falls there too, so no threshold is searched and only the reversals are printed")
        print(f"reversals = {len(falls) * NSLICE}")
        print(f"cpu_min = {cpu_seconds() / 60:.2f}")
        return 0

    found = measure_thresholds(corner, current, dvt)
    vth, steps, tolerance = curves(found, current)
    figure, worst = figures(vth, steps, tolerance)
    report(corner, current, low, found, vth, figure, worst)
    print(f"range_mv = {figure['range_mv']:.2f}")
    print(f"reversals = {figure['reversals']}")
    print(f"step_mv = {figure['step_mv']:.3f}")
    print(f"lsb_mv = {figure['lsb_mv']:.4f}")
    print(f"inl_lsb = {figure['inl_lsb']:.3f}")
    print(f"step_match_pct = {figure['step_match_pct']:.3f}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_seconds() / 60:.2f}")
        sys.exit(1)
