"""Block simulations at the corner, for the lane and the model.

- The comparator bank (20 slicers, each with its own mismatch, input and code):
  decisions for given inputs and codes, one decision a step in noiseless
  transient, all 20 comparators side by side in one run. On it: the zero code of
  each comparator by a code search at 0 V, each threshold by bisection of the input,
  and the sampling instant (aperture) by bisection of the time of a small step.
- The front end's full-swing pulse responses of both polarities at the comparator
  inputs, through bench transmitter, channel, pads, termination, switch and CTLE
  into the bank (design review R1).
"""

import re

import numpy as np

from . import channel, measure, spicerun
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

# Bisection brackets. The threshold bracket is wider than 63 steps of 4 mV plus a
# 60 mV offset, so a reference whose end lies beyond it shows as unbracketed.
VTH_BRACKET = 0.32
VTH_STEPS = 11


def mismatch(seed=MISMATCH_SEED):
    """delvtrand of (p, n) input devices for each slicer, shape (20, 2), in volts."""
    rng = np.random.default_rng(seed)
    return rng.normal(0.0, MISMATCH_SIGMA, size=(NSLICE, 2))


def slice_name(index):
    way, k = divmod(index, NCMP)
    return f"w{way}k{k}"


# ---- the comparator bank on its own ---------------------------------------------------

def _bank_deck(corner, title, codes, inputs, dvt, clock_start=100e-12, cycles=2, extra=""):
    """20 slicers, each fed by its own differential input source (a PWL per side,
    behind 100 ohm), its own static code, and a clock per group of five through a
    clkbuf as in a way. Latch a is held transparent so qa shows each decision."""
    lines = [spicerun.preamble(corner, title, levels=["spice/slicer.sp"])]
    lines.append("Vdd vdd 0 {vdd}")
    lines.append("Vhi chi 0 {vdd}")
    lines.append("Vlo clo 0 0")
    # bias: 50 uA with 100 kOhm across it; cm from a stiff 0.50 V bench source behind 1 kOhm
    lines.append("Ib vdd ibias 50u")
    lines.append("Rb vdd ibias 100k")
    lines.append(f"Vcm cmsrc 0 {CM}")
    lines.append("Rcm cmsrc cm 1k")
    lines.append("Ccm cm 0 1p")
    lines.append("Xbias ibias cm vbn_ctle vbn_dac vdd 0 rx_bias")
    period = 250e-12
    high = period / 2 - CLK_EDGE
    for group in range(NWAY):
        lines.append(f"Vck{group} cks{group} 0 PULSE(0 {{vdd}} {clock_start:.6g} {CLK_EDGE:.3g} {CLK_EDGE:.3g} {high:.6g} {period:.6g})")
        lines.append(f"Rck{group} cks{group} ck{group} 50")
        lines.append(f"Xcb{group} ck{group} clk4_{group} vdd 0 clkbuf")
        lines.append(f"Cw_trunk{group} clk4_{group} 0 {{10*cwire}}")
    for i in range(NSLICE):
        group = i // NCMP
        bits = measure.code_bits(int(codes[i]))
        code_nodes = " ".join("chi" if b else "clo" for b in bits)
        lines.append(_pwl(f"Vip{i} ip{i}s 0", inputs[i], +1))
        lines.append(_pwl(f"Vin{i} in{i}s 0", inputs[i], -1))
        lines.append(f"Rip{i} ip{i}s ip{i} 100")
        lines.append(f"Rin{i} in{i}s in{i} 100")
        lines.append(f"Xs{i} ip{i} in{i} clk4_{group} chi clo {code_nodes} vbn_dac qa{i} qb{i} vdd 0 slicer "
                     f"dvtp={dvt[i, 0]:.6g} dvtn={dvt[i, 1]:.6g}")
    stop = clock_start + cycles * period + 60e-12
    read_at = [clock_start + c * period + 0.95 * period / 2 + CLK_EDGE for c in range(cycles)]
    lines.append(extra)
    lines.append(f".tran 1p {stop:.6g} 0 1p")
    lines.append(".control")
    lines.append("run")
    for c, when in enumerate(read_at):
        for i in range(NSLICE):
            lines.append(f"meas tran dq{c}_{i} find v(qa{i}) at={when:.6g}")
    lines.append(f"echo {spicerun.DONE}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _pwl(head, wave, sign):
    """A bench source: one side of a differential input, CM +- v/2. wave is a
    number (DC) or a list of (time, volts differential)."""
    if np.isscalar(wave):
        return f"{head} DC {CM + sign * float(wave) / 2:.6g}"
    points = " ".join(f"{t:.6g} {CM + sign * v / 2:.6g}" for t, v in wave)
    return f"{head} PWL({points})"


def _read_decisions(text, cycles, vdd):
    values = np.full((cycles, NSLICE), np.nan)
    for c, i, value in re.findall(r"(?m)^dq(\d+)_(\d+)\s*=\s*(\S+)", text):
        values[int(c), int(i)] = float(value)
    if np.isnan(values).any():
        raise MeasureError("a comparator decision is missing from the bank run's log")
    bits, unsettled = measure.to_bits(values, vdd, band=0.2)
    if unsettled.any():
        raise MeasureError(f"comparator {slice_name(int(np.nonzero(unsettled.any(0))[0][0]))} left its line unsettled")
    return bits


def bank_decisions(corner, codes, inputs, dvt, name, cycles=2):
    """The decision of each slicer (the last of `cycles` evaluations) for its code and input."""
    deck = _bank_deck(corner, name, codes, inputs, dvt, cycles=cycles)
    text, _ = spicerun.run(corner, name, deck, minutes=10)
    return _read_decisions(text, cycles, corner.vdd)[-1]


def zero_codes(corner, dvt):
    """For each comparator the least code whose decision at 0 V input is 0 (its
    threshold has passed 0 V), by bisection over -63..64. An end passed is an error."""
    lo = np.full(NSLICE, -63)          # decision 1 expected here (threshold below 0 V)
    hi = np.full(NSLICE, 64)           # "64": past the end
    ends = bank_decisions(corner, np.full(NSLICE, 63), np.zeros(NSLICE), dvt, "zero_end_hi")
    if ends.any():
        raise MeasureError(f"end of reach: comparator {slice_name(int(np.argmax(ends)))} still decides 1 at code +63 with 0 V in")
    ends = bank_decisions(corner, np.full(NSLICE, -63), np.zeros(NSLICE), dvt, "zero_end_lo")
    if not ends.all():
        raise MeasureError(f"end of reach: comparator {slice_name(int(np.argmin(ends)))} decides 0 at code -63 with 0 V in")
    hi[:] = 63
    step = 0
    while np.any(hi - lo > 1):
        mid = (lo + hi) // 2
        got = bank_decisions(corner, mid, np.zeros(NSLICE), dvt, f"zero_search{step}")
        lo = np.where(got == 1, mid, lo)
        hi = np.where(got == 1, hi, mid)
        step += 1
    return hi


def thresholds(corner, codes, dvt, name):
    """Each comparator's threshold in volts at its code, by bisection of its input."""
    lo = np.full(NSLICE, -VTH_BRACKET)
    hi = np.full(NSLICE, VTH_BRACKET)
    ends = bank_decisions(corner, codes, hi, dvt, f"{name}_top")
    if not ends.all():
        raise MeasureError(f"{slice_name(int(np.argmin(ends)))}: threshold above +{VTH_BRACKET * 1e3:.0f} mV, unbracketed")
    ends = bank_decisions(corner, codes, lo, dvt, f"{name}_bottom")
    if ends.any():
        raise MeasureError(f"{slice_name(int(np.argmax(ends)))}: threshold below -{VTH_BRACKET * 1e3:.0f} mV, unbracketed")
    for step in range(VTH_STEPS):
        mid = (lo + hi) / 2
        got = bank_decisions(corner, codes, mid, dvt, f"{name}{step}")
        hi = np.where(got == 1, mid, hi)
        lo = np.where(got == 1, lo, mid)
    return (lo + hi) / 2


def aperture(corner, codes, vth, dvt, clock_start=100e-12, swing=0.03, ramp=10e-12):
    """The sampling instant of each comparator after the 50 % crossing of its raw
    bench clock: the step time (a +-swing/2 step about its threshold, `ramp` long)
    at which the decision turns, by bisection. Returns seconds."""
    period = 250e-12
    edge = clock_start + period + CLK_EDGE / 2                 # second clock edge, 50 % of the bench source
    lo = np.full(NSLICE, edge - 60e-12)                          # step this early: decided 1
    hi = np.full(NSLICE, edge + 80e-12)                          # step this late: decided 0
    for step in range(8):
        mid = (lo + hi) / 2
        waves = [[(0, vth[i] - swing / 2), (mid[i] - ramp / 2, vth[i] - swing / 2),
                  (mid[i] + ramp / 2, vth[i] + swing / 2), (1e-9, vth[i] + swing / 2)] for i in range(NSLICE)]
        deck = _bank_deck(corner, f"aperture{step}", codes, waves, dvt, clock_start=clock_start, cycles=2)
        text, _ = spicerun.run(corner, f"aperture{step}", deck, minutes=10)
        got = _read_decisions(text, 2, corner.vdd)[-1]
        lo = np.where(got == 1, mid, lo)
        hi = np.where(got == 1, hi, mid)
    if np.any(hi - lo > 2e-12) or np.any(lo <= edge - 59e-12) or np.any(hi >= edge + 79e-12):
        raise MeasureError("the sampling instant was not bracketed")
    # The raw clock crosses 50 % at the node behind its 50 ohm within a ps of the source's.
    return (lo + hi) / 2 - edge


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


def pulse_pattern(run=32):
    """Full-swing pulses of both polarities: a lone 1 after a run of 0s, then a lone 0 after a run of 1s."""
    bits = [0] * run + [1] + [0] * run + [1] * run + [0] + [1] * run
    return np.array(bits, np.uint8), run, 2 * run + 1 + run


def frontend_pulses(corner, t0=100e-12, run=32):
    """The front end's response at the comparator inputs to full-swing single-bit
    pulses of both polarities (R1). The bank is in place with its clocks held low.

    Returns dict with t (s), v (V, differential at the bank), and the pulse times.
    """
    bits, first, second = pulse_pattern(run)
    chan = corner.folder / "channel.sp"
    channel.write_spice(chan)
    lines = [spicerun.preamble(corner, "front-end pulses")]
    lines.append(f'.include "{chan}"')
    lines += _ip_supplies()
    lines += tx_lines(bits, t0)
    lines.append("Xch txp txn padp padn channel")
    lines += _static_bank_controls()
    lines.append(_rx_instance(codes=np.zeros(NSLICE, int), dvt=np.zeros((NSLICE, 2)),
                              clocks=["clo"] * 12))
    stop = t0 + len(bits) * UI + channel.fit_delay() + 0.8e-9
    lines.append(f".tran 1p {stop:.6g} 0 1p")
    lines.append(".control")
    lines.append("run")
    lines.append("wrdata frontend.txt v(xrx.outp) v(xrx.outn) v(padp) v(padn)")
    lines.append(f"echo {spicerun.DONE}")
    lines.append(".endc")
    lines.append(".end")
    spicerun.run(corner, "frontend", "\n".join(lines) + "\n", minutes=20)
    t, vec = measure.read_wrdata(corner.folder / "frontend.txt", ["op", "on", "pp", "pn"])
    return {"t": t, "v": vec["op"] - vec["on"], "pad": vec["pp"] - vec["pn"], "t_pos": t0 + first * UI,
            "t_neg": t0 + second * UI, "run": run, "delay": channel.fit_delay()}


def cursors(pulses, ui=UI, span=(-1, 6)):
    """Cursors of the full-swing pulse responses at the bank.

    p+(tau): half the lone 1 against the settled all-0 level; p-(tau): half the
    settled all-1 level against the lone 0, so that a level is sum(d_k h_k) with
    d_k = +-1. Their mean is the pulse response used for the thresholds; the mid level (mean of the settled levels) is the front end's offset.
    The main cursor sits at the peak of the mean. Returns a dict of figures in volts.
    """
    t, v = pulses["t"], pulses["v"]
    # The channel's own delay (taken out of its fit) places the pulse; the search
    # for the main cursor stays within a few UI of it, before the next run arrives.
    delay = pulses["delay"]
    if not (pulses["run"] - 2) * ui > 8 * ui:
        raise MeasureError("the pulse pattern's runs are too short for the cursors")
    tau = np.arange(delay - 2 * ui, delay + 10 * ui, 0.25e-12)
    # Settled levels: all 0s as the lone 1 leaves the transmitter (the bank still
    # shows the long run before it), all 1s at the end of the run, long after the lone 0.
    low = float(np.mean(measure.sample(t, v, pulses["t_pos"] - np.linspace(0, 2 * ui, 9))))
    high = float(np.mean(measure.sample(t, v, t[-1] - np.linspace(0, 200e-12, 9))))
    if not high - low > 0.02:
        raise MeasureError(f"the front end's settled levels are {low * 1e3:.1f} and {high * 1e3:.1f} mV: no signal")
    # Flipping one bit from -1 to +1 moves the bank by twice its cursor: halve.
    plus = (measure.sample(t, v, pulses["t_pos"] + tau) - low) / 2
    minus = (high - measure.sample(t, v, pulses["t_neg"] + tau)) / 2
    mean = (plus + minus) / 2
    near = (tau >= delay - ui) & (tau <= delay + 6 * ui)
    peak = int(np.argmax(np.where(near, mean, -np.inf)))
    t_peak = float(tau[peak])
    def at(p, k):
        return float(np.interp(t_peak + k * ui, tau, p))
    out = {"t_peak": t_peak, "mid": (high + low) / 2, "level": (high - low) / 2}
    for k in range(span[0], span[1]):
        out[f"h{k}"] = at(mean, k)
        out[f"h{k}_pos"] = at(plus, k)
        out[f"h{k}_neg"] = at(minus, k)
    return out


def _ip_supplies():
    return ["Vdd vdd 0 {vdd}",          # the IP's supply, alone on this source
            "Vhi chi 0 {vdd}",          # static logic 1 for the codes, from the logic's supply
            "Vlo clo 0 0",
            "Ib vss_b ibias 50u",        # bench bias current into ibias...
            "Vb vdd_b 0 {vdd}",
            "Rb vdd_b ibias 100k",       # ...with 100 kOhm across the source
            "Vss_b vss_b 0 0"]


def _static_bank_controls():
    return ["* calibration switch off"]


def _rx_instance(codes, dvt, clocks):
    """The rx_slice instance: pads, cal_en low, bias, 12 clock nets, 140 code bits, 40 lines."""
    code_nodes = []
    for i in range(NSLICE):
        code_nodes += ["chi" if b else "clo" for b in measure.code_bits(int(codes[i]))]
    lines = [f"q{w}{k}{s}" for w in range(NWAY) for k in range(NCMP) for s in "ab"]
    params = " ".join(f"dp{w}{k}={dvt[w * NCMP + k, 0]:.6g} dn{w}{k}={dvt[w * NCMP + k, 1]:.6g}"
                      for w in range(NWAY) for k in range(NCMP))
    nodes = ["padp", "padn", "clo", "ibias", *clocks, *code_nodes, *lines, "vdd", "0"]
    text = "Xrx " + " ".join(nodes[:16])
    for start in range(16, len(nodes), 16):
        text += "\n+ " + " ".join(nodes[start:start + 16])
    return text + "\n+ rx_slice " + params
