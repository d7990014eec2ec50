"""Block simulations at the corner: the comparator bank and the bench transmitter.

The bank (any of the 20 slicers, each with its own mismatch, input and code)
decides one trial a clock period in noiseless transient; a threshold is found by
grids of input levels at a fixed code.
"""

import re

import numpy as np

from . import codes, measure, spicerun
from .measure import MeasureError

UI = 62.5e-12
NWAY, NCMP = 4, 5
NSLICE = NWAY * NCMP
CM = 0.50                      # line and bank common mode, V
TX_SWING = 0.4                 # bench TX: open-circuit +-0.4 V a side, 0.8 Vppd into a matched load
TX_EDGE = 15e-12               # bench TX edge, 0 to 100 %
CLK_EDGE = 15e-12              # bench clock edges, 0 to 100 %
MISMATCH_SIGMA = 10.6e-3       # delvtrand sigma on each comparator input device (15 mV on the pair)
MISMATCH_SEED = 20261          # the lane's named mismatch draw: "die 20261", the same at every corner

# The widest threshold search: wider than 63 steps of 4 mV plus a 60 mV offset, so a
# reference whose end lies beyond it shows as out of range, not as a crash.
VTH_BRACKET = 0.32
HYSTERESIS_MAX = 2e-3          # widest band of interleaved decisions taken as one crossing
MAX_STAGES = 4                 # a search ends after this many grids, its last band being the crossing


def mismatch(seed=MISMATCH_SEED):
    """delvtrand of (p, n) input devices for each slicer, shape (20, 2), in volts."""
    rng = np.random.default_rng(seed)
    return rng.normal(0.0, MISMATCH_SIGMA, size=(NSLICE, 2))


def slice_name(index):
    way, k = divmod(index, NCMP)
    return f"w{way}k{k}"


# ---- the comparator bank on its own ---------------------------------------------------
#
# One run holds one operating point and many trials: trial c is decided on the c-th
# rising edge of the clock, with each slicer's code and input for that trial set
# during the precharge before it. A search is then a grid of trials per run: a
# coarse grid brackets the crossing, a fine grid inside the bracket finds it.

PERIOD = 250e-12               # a way's 4 GHz clock
CLOCK_START = 100e-12          # the first rising 50 % crossing of the bench clock
SETTLE = 80e-12                # codes and inputs move this long before a trial's edge, in precharge


def edge(c):
    """The 50 % crossing of the bench clock source at trial c."""
    return CLOCK_START + c * PERIOD


def _steps(head, values, sign=None):
    """A bench source holding values[c] through trial c; each step in precharge, 10 ps long."""
    def level(v):
        return CM + sign * v / 2 if sign is not None else v
    points = [(0.0, level(values[0]))]
    for c in range(1, len(values)):
        if values[c] != values[c - 1]:
            t = edge(c) - SETTLE
            points += [(t - 5e-12, level(values[c - 1])), (t + 5e-12, level(values[c]))]
    if len(points) == 1:
        return f"{head} DC {points[0][1]:.6g}"
    return f"{head} PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def bias_lines():
    """rx_bias as the bank's decks bias it: 50 uA with 100 kOhm across it, and cm from a
    0.50 V bench source behind 1 kOhm."""
    return ["Ib vdd_b ibias 50u", "Vb vdd_b 0 {vdd}", "Rb vdd_b ibias 100k",
            f"Vcm cmsrc 0 {CM}", "Rcm cmsrc cm 1k", "Ccm cm 0 1p",
            "Xbias ibias cm vbn_ctle vbn_dac vcas vdd_ip 0 rx_bias"]


def _bank_deck(corner, title, fields, levels, dvt, waves=None, part=range(NSLICE), extra=(), control=(), loads=None):
    """The slicers `part` of the 20, as in the lane (clkbuf and code_sync per group of
    five, trunk loads, rx_bias at a 0.50 V common mode), each with its own code field
    fields[c, i] and input levels[c, i] (V, differential, 100 ohm a side) or its own
    PWL wave. loads[group] is the PWL of that group's code_load; by default it is held high, so
    the DACs take their codes in every precharge. ld starts high where code_load does. Latch a is held
    transparent so that qa shows each decision. `extra` lines join the circuit and
    `control` lines follow the run."""
    trials = fields.shape[0]
    lines = [spicerun.preamble(corner, title, levels=["spice/slicer.sp"])]
    # a 1 Gohm shunt on every node (0.7 nA at most, a thousandth of an LSB) lets the
    # operating point of the latched DAC codes converge at ff
    lines += [".options rshunt=1e9", ".options klu"]
    lines += ["Vdd vdd_ip 0 {vdd}", "Vlo clo 0 0", "Vhi chi 0 {vdd}", *bias_lines()]
    high = PERIOD / 2 - CLK_EDGE
    for group in sorted({i // NCMP for i in part}):
        lines.append(f"Vck{group} cks{group} 0 PULSE(0 {{vdd}} {CLOCK_START - CLK_EDGE / 2:.6g} {CLK_EDGE:.3g} "
                     f"{CLK_EDGE:.3g} {high:.6g} {PERIOD:.6g})")
        lines.append(f"Rck{group} cks{group} ck{group} 50")
        lines.append(f"Xcb{group} ck{group} clk4_{group} vdd_ip 0 clkbuf")
        lines.append(f"Cw_trunk{group} clk4_{group} 0 {{10*cwire}}")
        lines += code_load_lines(f"cl{group}", None if loads is None else loads[group])
        lines.append(f"Xsync{group} cl{group} clk4_{group} ld{group} vdd_ip 0 code_sync")
        lines.append(f"Cw_ld{group} ld{group} 0 {{10*cwire}}")
        if loads is None or loads[group][0][1]:
            lines.append(f".ic v(ld{group})={corner.vdd:.6g}")
    for i in part:
        bits = np.array([codes.bits(field) for field in fields[:, i]])
        names = ["s", "m5", "m4", "m3", "m2", "m1", "m0"]
        for b, name in enumerate(names):
            lines.append(_steps(f"V{name}_{i} {name}_{i} 0", [float(v) * corner.vdd for v in bits[:, b]]))
        if waves is None:
            lines.append(_steps(f"Vip{i} ip{i}s 0", list(levels[:, i]), +1))
            lines.append(_steps(f"Vin{i} in{i}s 0", list(levels[:, i]), -1))
        else:
            for side, sign in (("p", 1), ("n", -1)):
                text = " ".join(f"{t:.6g} {CM + sign * v / 2:.6g}" for t, v in waves[i])
                lines.append(f"Vi{side}{i} i{side}{i}s 0 PWL({text})")
        lines.append(f"Rip{i} ip{i}s ip{i} 100")
        lines.append(f"Rin{i} in{i}s in{i} 100")
        code_nodes = " ".join(f"{name}_{i}" for name in names)
        lines.append(f"Xs{i} ip{i} in{i} clk4_{i // NCMP} chi clo ld{i // NCMP} {code_nodes} vbn_dac vcas qa{i} qb{i} vdd_ip 0 slicer "
                     f"dvtp={dvt[i, 0]:.6g} dvtn={dvt[i, 1]:.6g}")
    lines += list(extra)
    stop = edge(trials - 1) + PERIOD
    lines.append(f".tran {TSTEP:.3g} {stop:.6g} 0 {TSTEP:.3g}")
    lines.append(".control")
    lines.append("run")
    lines += list(control)
    for c in range(trials):
        for i in part:
            lines.append(f"meas tran dq{c}_{i} find v(qa{i}) at={edge(c) + READ:.6g}")
    lines += spicerun.ENDING
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


READ = 230e-12                 # a trial's decision is read this long after its edge, before the next
TSTEP = 2e-12                  # largest time step of the bank's own runs
TSTEP_LINE = 1.5e-12           # largest time step of decks with the transmitter and channel (2 ps stalls at their edges)
TSTEP_RETRY = 1e-12            # taken once where a line deck stopped with "Timestep too small"


def bank_run(corner, name, fields, levels, dvt, waves=None):
    """Decisions [trial, slicer] of one run. An unsettled line is an error.

    The first evaluation after the operating point is not a fair trial (it leans
    to 1 on this bank), so every run starts with a warm-up trial, a copy of the
    first, whose decision is dropped."""
    fields = np.asarray(fields)
    fields = np.concatenate([fields[:1], fields])
    if waves is None:
        levels = np.asarray(levels, float)
        levels = np.concatenate([levels[:1], levels])
    # Two decks of ten slicers (two ways each) run side by side, one thread each.
    parts = [range(0, NSLICE // 2), range(NSLICE // 2, NSLICE)]
    decks = [(f"{name}_{k}", _bank_deck(corner, f"{name}_{k}", fields, levels, dvt, waves, part)) for k, part in enumerate(parts)]
    texts = [text for text, _ in spicerun.run_many(corner, decks, minutes=20)]
    return decisions(texts, fields.shape[0], NSLICE, corner.vdd, name)[1:]


def decisions(texts, trials, slicers, vdd, name, part=None, warmup=1):
    """Decisions [trial, slicer] from the dq lines that bank decks print, of the first
    `slicers`, or of those in `part` with the other columns 0. A missing or garbled
    decision, or a line unsettled after the warm-up trials, is an error."""
    values = np.full((trials, slicers), np.nan)
    for text in texts:
        for c, i, value in re.findall(r"(?m)^dq(\d+)_(\d+)\s*=\s*(\S+)", text):
            try:
                values[int(c), int(i)] = float(value)
            except (ValueError, IndexError):
                raise MeasureError(f"{name}: garbled line dq{c}_{i} = {value}") from None
    part = list(range(slicers)) if part is None else list(part)
    values = values[:, part]
    if values.size == 0 or np.isnan(values).any():
        raise MeasureError(f"{name}: a comparator decision is missing from the log")
    bits, unsettled = measure.to_bits(values, vdd, band=0.2)
    if unsettled[warmup:].any():
        c, j = np.argwhere(unsettled[warmup:])[0]
        raise MeasureError(f"{name}: {slice_name(part[j])} left its line unsettled in trial {warmup + int(c)}")
    out = np.zeros((trials, slicers), np.uint8)
    out[:, part] = bits
    return out


def crossing(grid, decided, rising=True):
    """For a grid of trial values (increasing along axis 0) and decisions [trial, slicer],
    the index a of the last trial before the decision turns (1 -> 0 if not rising,
    0 -> 1 if rising), so that the crossing lies in (grid[a], grid[a+1]].
    Raises if a slicer never turns inside the grid or turns more than once."""
    d = decided if rising else 1 - decided
    found = []
    for i in range(d.shape[1]):
        column = d[:, i]
        if column[0] != 0 or column[-1] != 1:
            raise MeasureError(f"{slice_name(i)}: the crossing lies outside the searched range")
        turns = np.nonzero(np.diff(column) != 0)[0]
        if len(turns) != 1:
            raise MeasureError(f"{slice_name(i)}: the decision turns {len(turns)} times across the range (not monotonic)")
        found.append(int(turns[0]))
    return np.array(found)


def thresholds(corner, fields, dvt, name, center=None, half=24e-3, coarse=13, fine=11, resolution=0.35e-3):
    """Each comparator's threshold (V) at its fixed code field: a coarse grid of input
    levels about `center` (V), then grids inside the step where the decision
    turned, until the step is below `resolution`. Where the crossing is not inside
    the first grid, or no center is given, the search spans the whole bracket
    (+-VTH_BRACKET), outside which a threshold is an error. Codes never change
    within a run: a code change disturbs the reference for longer than a period."""
    fields = np.asarray(fields)
    whole = center is None
    if whole:
        center, half = np.zeros(NSLICE), VTH_BRACKET
    grid = center[None, :] + np.linspace(-half, half, coarse)[:, None]
    got = bank_run(corner, f"{name}0", np.repeat(fields[None, :], coarse, 0), grid, dvt)
    try:
        a = crossing(grid, got)
    except MeasureError:
        if whole:
            raise
        return thresholds(corner, fields, dvt, name + "w", None, coarse=coarse, fine=fine, resolution=resolution)
    lo = grid[a, np.arange(NSLICE)]
    width = grid[1] - grid[0]
    stage = 1
    while np.max(width) > resolution and stage < MAX_STAGES:
        sub = width / (fine + 1)
        grid = lo[None, :] + sub[None, :] * np.arange(1, fine + 1)[:, None]
        got = bank_run(corner, f"{name}{stage}", np.repeat(fields[None, :], fine, 0), grid, dvt)
        hi = lo + width
        for i in range(NSLICE):
            ones = np.nonzero(got[:, i] == 1)[0]
            zeros = np.nonzero(got[:, i] == 0)[0]
            # A comparator's memory of the trial before can blur the last fraction of a
            # mV: where the decisions interleave, the crossing spans the blurred band.
            new_lo = lo[i] + sub[i] * (ones[0] if len(ones) else fine)
            new_hi = lo[i] + sub[i] * (zeros[-1] + 2 if len(zeros) else 1)
            if new_hi - new_lo - sub[i] > HYSTERESIS_MAX:
                raise MeasureError(f"{slice_name(i)}: its decisions interleave over {(new_hi - new_lo - sub[i]) * 1e3:.2f} mV near its threshold")
            lo[i], hi[i] = min(new_lo, new_hi - sub[i]), max(new_hi, new_lo + sub[i])
        width = hi - lo
        stage += 1
    return (lo + hi) / 2


# ---- the transmitter and the front end ------------------------------------------------

def tx_lines(bits, t0, name="tx"):
    """Bench transmitter: 100 ohm differential source (50 ohm a side), open-circuit
    +-0.4 V a side about 0.50 V, 15 ps edges, 150 fF pads. Nets {name}p {name}n."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = []
        level = sign * TX_SWING * (1 if bits[0] else -1)
        points.append((0.0, CM + level))
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                t = t0 + k * UI
                new = sign * TX_SWING * (1 if bits[k] else -1)
                points.append((t - TX_EDGE / 2, CM + level))
                points.append((t + TX_EDGE / 2, CM + new))
                level = new
        text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines.append(f"V{name}{side} {name}{side}_s 0 PWL({text})")
        lines.append(f"R{name}{side} {name}{side}_s {name}{side} 50")
        lines.append(f"C{name}{side} {name}{side} 0 150f")
    return lines


LOAD_EDGE = 20e-12            # a code_load edge from the logic, 0 to 100 %


def code_load_lines(net, points=None):
    """A bench source for a code_load net through 100 ohm: held at vdd, or the PWL
    points (time, 0 or 1) with LOAD_EDGE edges centred on each time."""
    if points is None:
        return [f"V{net} {net}_s 0 {{vdd}}", f"R{net} {net}_s {net} 100"]
    wave = [(0.0, points[0][1])]
    for time, level in points[1:]:
        if level != wave[-1][1]:
            wave += [(time - LOAD_EDGE / 2, wave[-1][1]), (time + LOAD_EDGE / 2, level)]
    if any(b[0] <= a[0] for a, b in zip(wave, wave[1:])):
        raise MeasureError(f"{net}: code_load edges overlap")
    text = " ".join(f"{time:.6g} {{{level}*vdd}}" for time, level in wave)
    return [f"V{net} {net}_s 0 PWL({text})", f"R{net} {net}_s {net} 100"]


def _ip_supplies():
    return ["Vdd vdd_ip 0 {vdd}",       # the IP's supply, alone on this source (a node named as a parameter can be taken for it)
            "Vhi chi 0 {vdd}",          # static logic 1 for the codes, from the logic's supply
            "Vlo clo 0 0",
            "Ib vss_b ibias 50u",        # bench bias current into ibias...
            "Vb vdd_b 0 {vdd}",
            "Rb vdd_b ibias 100k",       # ...with 100 kOhm across the source
            "Vss_b vss_b 0 0"]


def _rx_instance(fields, dvt, clocks, loads=("cl0", "cl1", "cl2", "cl3")):
    """The rx_slice instance: pads, cal_en low, bias, 12 clock nets, 4 code_load nets,
    140 code bits from the 20 code fields, 40 lines."""
    code_nodes = []
    for i in range(NSLICE):
        code_nodes += ["chi" if b else "clo" for b in codes.bits(fields[i])]
    lines = [f"q{w}{k}{s}" for w in range(NWAY) for k in range(NCMP) for s in "ab"]
    params = " ".join(f"dp{w}{k}={dvt[w * NCMP + k, 0]:.6g} dn{w}{k}={dvt[w * NCMP + k, 1]:.6g}"
                      for w in range(NWAY) for k in range(NCMP))
    nodes = ["padp", "padn", "clo", "ibias", *clocks, *loads, *code_nodes, *lines, "vdd_ip", "0"]
    text = "Xrx " + " ".join(nodes[:16])
    for start in range(16, len(nodes), 16):
        text += "\n+ " + " ".join(nodes[start:start + 16])
    return text + "\n+ rx_slice " + params
