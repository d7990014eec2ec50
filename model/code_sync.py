"""The code_sync bench: ld against the way's clock for code loads that arrive across
a period, and the first flip-flop's metastability: `python -m model.code_sync`."""

import dataclasses
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, measure, spicerun
from .characterise import cpu_seconds, scaled_cell
from .measure import MeasureError

PERIOD = blocks.PERIOD                 # the way's 4 GHz clock
WORD = 2e-9
CLOCK_RATE = 1 / PERIOD
LOAD_RATE = 2 / WORD                   # one load a word: a rise and a fall of code_load every 2 ns
YEAR = 365.25 * 86400

LOAD_EDGE = 20e-12                     # code_load's edges, 0 to 100 %
LOAD_SOURCE = 100                      # ohm, the logic's driver and wire
LD_LOAD = "8f"                         # the ld inputs of the way's five DACs; the trunk is {10*cwire}

# code_load's edges against the clock's rising 50 % crossing at the cell, closest
# where the first master's balance points lie at the three corners
ARRIVALS = np.array([-125, -60, -34, -28, -22, -17, -13, -9, -4, 40]) * 1e-12
WARMUP = 4                             # clock periods before the first load
WAY_STEP = 4e-12                       # largest time step on the whole way's clock
WAY_RETRY = 2e-12                      # taken once where that step stops with "Timestep too small"
RECORD_STEP = 1e-12
RECORD_EDGE = 3                        # the clock is recorded over one period about this edge
RECORD_TOLERANCE = 2e-3                # V, the recorded clock's points follow it this closely

# a sweep's run resolves a tenth of a fs of data offset only with a 0.25 ps step: at
# 0.5 ps its delays jump by half a ps below 3 fs, and at 1 ps or reltol 1e-3 by 1 ps.
SWEEP_STEP = 0.25e-12
SWEEP_OPTIONS = ".options reltol=1e-4 vntol=1e-8 abstol=1e-15"
BRACKET = 60e-12                       # the balance point is searched this far either side of the clock edge
RESOLUTION = 0.02e-15                  # the search ends with a bracket this narrow
OFFSETS = np.logspace(math.log10(0.3e-15), math.log10(30e-12), 11)
FIT_EXCESS = 6.0                       # the master's fitted decisions come this many tau after the clock edge
FIT_POINTS = 4
FIT_RESIDUAL = 0.3                     # worst misfit allowed, in tau
PUSHOUT = 1.1                          # setup: the clock-to-q is this many times its nominal value

POLARITIES = ("rise", "fall")


# the way's clock

WAY_NETS = {
    "sa_comp": {"inp": "cmp", "inn": "cmn", "clk": "clk4", "dp": "dp", "dn": "dn", "outp": "outp",
                "outn": "outn", "vdd": "vdd_ip", "vss": "0"},
    "ref_dac7": {"dp": "dp", "dn": "dn", "clk": "clk4", "ld": "ld", "s": "clo", "m5": "clo", "m4": "clo", "m3": "clo",
                 "m2": "clo", "m1": "clo", "m0": "clo", "vbn": "vbn_dac", "vcas": "vcas", "vdd": "vdd_ip", "vss": "0"},
}


def subckt_ports(netlist, cell):
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)", netlist)
    if not found:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    return [word for word in found.group(1).split() if "=" not in word]


def way_load(netlist):
    """The way's five comparators and five DACs on clk4, each five as one scaled instance."""
    lines = []
    for cell, nets in WAY_NETS.items():
        name = f"way_{cell}"
        lines += scaled_cell(netlist, cell, blocks.NCMP, name)
        ports = subckt_ports(netlist, cell)
        unknown = [port for port in ports if port not in nets]
        if unknown:
            raise MeasureError(f"the way's load has no net for port {', '.join(unknown)} of {cell}")
        lines.append(f"X{name} " + " ".join(nets[port] for port in ports) + f" {name}")
    return lines


def load_source(edges, first, vdd):
    """code_load from the bench: `first` volts, then a step to the other rail at each time in edges."""
    points = [(0.0, first)]
    level = first
    for when in edges:
        points += [(when - LOAD_EDGE / 2, level), (when + LOAD_EDGE / 2, vdd - level)]
        level = vdd - level
    return "Vload load 0 PWL(" + " ".join(f"{t:.12e} {v:.6g}" for t, v in points) + ")"


def cell_lines(dacs=False):
    """The cell, its source impedance and ld's load: the way's DACs where the deck
    holds them, else their stand-in."""
    return [f"Rload load ld_in {LOAD_SOURCE}",
            "Vsync vdd_sync 0 {vdd}",
            "Xsync ld_in clk ld vdd_sync 0 code_sync",
            *([] if dacs else [f"Cld ld 0 {LD_LOAD}"]),
            "Cw_ld ld 0 {10*cwire}"]


def ending(stop, step, data, probes):
    return [f".tran {step:.3g} {stop:.6g} 0 {step:.3g}", ".control", "run", "rusage all",
            f"wrdata {data} " + " ".join(probes), f"echo {spicerun.DONE}", ".endc", ".end"]


def way_deck(corner, netlist, title, edges, stop, step, probes):
    """The cell on the way's clock as the bank decks drive it: bench source, 50 ohm,
    clkbuf, the trunk and the way's comparators and DACs. code_load starts low."""
    high = PERIOD / 2 - blocks.CLK_EDGE
    lines = [spicerun.preamble(corner, title, levels=[])]
    # a 1 Gohm shunt on every node lets the DAC latches' operating point converge at ff
    lines += [".options rshunt=1e9"]
    lines += ["Vdd vdd_ip 0 {vdd}", "Vlo clo 0 0", *blocks.bias_lines(),
              f"Vcmp cmp 0 {blocks.CM + 0.01}", f"Vcmn cmn 0 {blocks.CM - 0.01}"]
    lines += [f"Vck cks 0 PULSE(0 {{vdd}} {blocks.CLOCK_START - blocks.CLK_EDGE / 2:.6g} {blocks.CLK_EDGE:.3g} "
              f"{blocks.CLK_EDGE:.3g} {high:.6g} {PERIOD:.6g})",
              "Rck cks ck 50", "Xcb ck clk4 vdd_ip 0 clkbuf", "Cw_trunk clk4 0 {10*cwire}"]
    lines += way_load(netlist)
    lines += ["Vpin clk4 clk 0", load_source(edges, 0.0, corner.vdd)] + cell_lines(dacs=True)
    lines += ending(stop, step, f"{title}.txt", probes)
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class Clock:
    points: np.ndarray         # (time, volts) over one period at the cell's pin, from 0
    rise: float                # the rising 50 % crossing in that period
    delay: float               # of the pin's rising crossing after the bench source's
    energy: float              # J a period from the cell's supply, code_load steady
    pin: float                 # F, the charge into the clock pin a period over vdd


def one_period(t, v, start, period=PERIOD, tolerance=1e-3):
    """(time, volts) of v over [start, start + period], time from 0; raises unless the
    period before it is the same within `tolerance` volts."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if start - period < t[0] or start + period > t[-1]:
        raise MeasureError("the clock record is shorter than two periods")
    inside = (t > start) & (t < start + period)
    times = np.concatenate([[start], t[inside], [start + period]])
    values = np.interp(times, t, v)
    drift = np.max(np.abs(values - np.interp(times - period, t, v)))
    if drift > tolerance:
        raise MeasureError(f"the clock differs by {drift * 1e3:.2f} mV from one period to the next")
    return np.column_stack([times - start, values])


def thin(points, tolerance):
    """The fewest corners, first and last kept, whose straight lines pass within
    `tolerance` of every point: each breakpoint of a PWL source costs time steps."""
    kept = [0]
    while kept[-1] < len(points) - 1:
        first, reach = kept[-1], kept[-1] + 1
        while reach + 1 < len(points):
            span = points[first:reach + 2]
            line = np.interp(span[:, 0], span[[0, -1], 0], span[[0, -1], 1])
            if np.max(np.abs(line - span[:, 1])) > tolerance:
                break
            reach += 1
        kept.append(reach)
    return points[kept]


def pin_capacitance(t, current, vdd, start, stop):
    """The charge that flows into a gate-loaded pin over [start, stop] over vdd, in farads."""
    grid = np.linspace(start, stop, max(2, int((stop - start) / 1e-14) + 1))
    charge = np.trapezoid(np.clip(np.interp(grid, t, current), 0, None), grid)
    if not charge > 0:
        raise MeasureError("no charge flowed into the clock pin")
    return charge / vdd


def record_clock(corner, netlist):
    """One period of the clock at the cell's pin with code_load low, with the energy
    the cell draws and the charge its pin takes in that period."""
    start = blocks.edge(RECORD_EDGE) - PERIOD / 4
    stop = start + PERIOD
    spicerun.run(corner, "clock", way_deck(corner, netlist, "clock", [], stop, RECORD_STEP,
                                            ["v(clk)", "i(vsync)", "i(vpin)"]))
    t, vectors = measure.read_wrdata(corner.folder / "clock.txt", ["clk", "supply", "pin"])
    points = one_period(t, vectors["clk"], start)
    rises = measure.crossings(points[:, 0], points[:, 1], corner.vdd / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"the recorded clock period holds {rises.size} rising edges")
    energy = measure.energy_per_bit(t, vectors["supply"], corner.vdd, start, stop, CLOCK_RATE)
    pin = pin_capacitance(t, vectors["pin"], corner.vdd, start, stop)
    delay = start + rises[0] - blocks.edge(RECORD_EDGE)
    return Clock(thin(points, RECORD_TOLERANCE), float(rises[0]), float(delay), energy, pin)


PROBES = ["clk", "ld_in", "xsync.m1", "xsync.m1n", "xsync.q1", "ld"]


def cell_deck(corner, title, clock, edges, first, old, stop):
    """The cell alone on the recorded clock, repeated, with code_load from `first` volts
    and both slaves holding `old` volts at the start."""
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in clock.points)
    other = corner.vdd - old
    lines = [spicerun.preamble(corner, title, levels=[]), SWEEP_OPTIONS,
             f"Vclk clk 0 PWL({text}) r=0", load_source(edges, first, corner.vdd)] + cell_lines()
    lines += [f".ic v(xsync.s1n)={other:.6g} v(xsync.q1)={old:.6g} v(xsync.s2n)={other:.6g} v(xsync.ld)={old:.6g}"]
    lines += ending(stop, SWEEP_STEP, f"{title}.txt", [f"v({probe})" for probe in PROBES])
    return "\n".join(lines) + "\n"


# ld against the clock

def high_phases(t, clk, vdd):
    """(rise, fall) 50 % crossings of each whole high phase of the clock."""
    rises = measure.crossings(t, clk, vdd / 2, "rise")
    falls = measure.crossings(t, clk, vdd / 2, "fall")
    phases = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if not phases:
        raise MeasureError("the clock has no whole high phase")
    return np.array(phases)


def excursions(t, v, vdd, start, low=0.1, high=0.9):
    """(begin, end) of each stretch after `start` in which v lies between low and high
    times vdd, widened to the time points either side: an edge or a runt. v must sit
    near a rail at `start`."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    keep = t >= start
    t, v = t[keep], v[keep]
    if t.size < 2:
        raise MeasureError("nothing to judge after the start")
    inside = (v > low * vdd) & (v < high * vdd)
    if inside[0]:
        raise MeasureError(f"the line is at {v[0]:.3f} V, between the rails, at {start * 1e12:.0f} ps")
    changes = np.flatnonzero(np.diff(inside.astype(int)))
    begins = changes[inside[changes + 1]]
    ends = changes[~inside[changes + 1]] + 1
    spans = []
    for begin in begins:
        later = ends[ends > begin]
        spans.append((t[begin], t[later[0]] if later.size else math.inf))
    return spans


def judge_ld(t, clk, ld, vdd, start):
    """ld after `start` against the clock's high phases: its spans between the rails,
    those not wholly inside one high phase, and how late after its high phase's rising
    crossing each of the others ends."""
    phases = high_phases(t, clk, vdd)
    spans = excursions(t, ld, vdd, start)
    outside, ends = [], []
    for begin, end in spans:
        mine = (phases[:, 0] <= begin) & (end <= phases[:, 1])
        if mine.any():
            ends.append(end - phases[mine][0, 0])
        else:
            outside.append((begin, end))
    return spans, outside, ends


def latencies(t, load, ld, vdd, expected):
    """For each edge of code_load at the cell, the time to the first ld edge the same way
    before code_load's next edge. Returns (latencies, edges of code_load left without one)."""
    edges = [(when, "rise") for when in measure.crossings(t, load, vdd / 2, "rise")]
    edges += [(when, "fall") for when in measure.crossings(t, load, vdd / 2, "fall")]
    edges.sort()
    if len(edges) != expected:
        raise MeasureError(f"code_load has {len(edges)} edges at the cell, not {expected}")
    answers = {way: measure.crossings(t, ld, vdd / 2, way) for way in POLARITIES}
    got, missed = [], 0
    for k, (when, way) in enumerate(edges):
        following = edges[k + 1][0] if k + 1 < len(edges) else math.inf
        answer = answers[way][(answers[way] > when) & (answers[way] < following)]
        if answer.size:
            got.append(answer[0] - when)
        else:
            missed += 1
    return np.array(got), missed


@dataclasses.dataclass
class Function:
    loads: int
    missed: int                # code_load edges that ld did not follow
    extra: int                 # ld edges or runts beyond those that followed code_load
    outside: int               # ld edges or runts not wholly inside a high phase
    latency: np.ndarray        # s
    edge_end: float            # latest end of an ld edge after its high phase's rising crossing, s
    high: float                # shortest high phase at the pin, s


def function_run(corner, netlist, clock):
    """code_load pulses of a word, one for each arrival, each a word after the last."""
    edges = []
    for k, arrival in enumerate(ARRIVALS):
        rise = blocks.edge(WARMUP + 16 * k) + clock.delay + arrival
        edges += [rise, rise + WORD]
    stop = edges[-1] + WORD
    deck = way_deck(corner, netlist, "function", edges, stop, WAY_STEP, ["v(clk)", "v(ld_in)", "v(ld)"])
    spicerun.run_line_deck(corner, "function", deck, WAY_STEP, WAY_RETRY)
    t, vectors = measure.read_wrdata(corner.folder / "function.txt", ["clk", "ld_in", "ld"])
    start = blocks.edge(1) + 0.75 * PERIOD
    spans, outside, ends = judge_ld(t, vectors["clk"], vectors["ld"], corner.vdd, start)
    latency, missed = latencies(t, vectors["ld_in"], vectors["ld"], corner.vdd, len(edges))
    phases = high_phases(t, vectors["clk"], corner.vdd)
    return Function(len(ARRIVALS), missed, max(len(spans) - latency.size, 0), len(outside), latency,
                    max(ends, default=0.0), float(np.min(phases[:, 1] - phases[:, 0])))


# metastability

def bisect(captures, low, high, resolution=RESOLUTION):
    """The bracket (low, high) of the balance point: captures(low) and not captures(high),
    narrowed until it is below resolution."""
    if not captures(low):
        raise MeasureError(f"data {low * 1e12:.2f} ps from the clock is not taken: the balance point is earlier")
    if captures(high):
        raise MeasureError(f"data {high * 1e12:.2f} ps from the clock is taken: the balance point is later")
    while high - low > resolution:
        middle = (low + high) / 2
        if captures(middle):
            low = middle
        else:
            high = middle
    return low, high


@dataclasses.dataclass
class Decision:
    output: float              # clock-to-q of the first flip-flop, inf where the data waits for the next edge
    master: float              # from the clock edge until the first master's nodes stand half a supply apart
    skew: float                # code_load's crossing at the cell less the clock's


def decision(t, vectors, vdd, edge, polarity):
    """The first flip-flop's answer to code_load's new level, about the clock's rising
    crossing nearest `edge`. The data counts as taken on that edge where q1 sits at its
    new level just before the next one; the times run to the last crossings that way
    before then. code_load crosses mid-rail once, or not at all when it starts at the new level."""
    rises = measure.crossings(t, vectors["clk"], vdd / 2, "rise")
    if rises.size == 0:
        raise MeasureError("the clock never rises")
    clock = rises[np.argmin(np.abs(rises - edge))]
    crossed = measure.crossings(t, vectors["ld_in"], vdd / 2, polarity)
    if crossed.size > 1:
        raise MeasureError(f"code_load crosses mid-rail {crossed.size} times, not once")
    skew = crossed[0] - clock if crossed.size else -math.inf
    judged = clock + 0.95 * PERIOD
    if (measure.sample(t, vectors["ld_in"], judged)[0] > vdd / 2) != (polarity == "rise"):
        raise MeasureError(f"code_load does not end at its new level for a {polarity}")
    level = measure.sample(t, vectors["q1"], judged)[0]
    if 0.1 * vdd < level < 0.9 * vdd:
        raise MeasureError(f"the first flip-flop sits at {level:.3f} V a period after the clock edge")
    if (level > vdd / 2) != (polarity == "rise"):
        return Decision(math.inf, math.inf, skew)
    sign = 1 if polarity == "rise" else -1
    output = measure.crossings(t, vectors["q1"], vdd / 2, polarity)
    master = measure.crossings(t, sign * (vectors["m1"] - vectors["m1n"]), vdd / 2, "rise")
    output, master = output[output < judged], master[master < judged]
    if output.size == 0:
        raise MeasureError("the first flip-flop took the data without crossing over")
    return Decision(output[-1] - clock, master[-1] - clock if master.size else -math.inf, skew)


@dataclasses.dataclass
class Fit:
    tau: float
    intercept: float           # delay = intercept - tau ln(offset / 1 s)
    residual: float            # worst misfit, s
    points: int

    def window(self, reference):
        """The offset at which the fitted line meets the delay `reference`, doubled for
        the side of the balance point that misses the data."""
        return 2 * math.exp((self.intercept - reference) / self.tau)


def fit_tau(offsets, delays, normal, excess=FIT_EXCESS):
    """tau from delay = intercept - tau ln(offset), fitted over the offsets nearest the
    balance point: the most of them whose delays all exceed their normal value by
    `excess` times the tau fitted to them."""
    offsets, delays = np.asarray(offsets, float), np.asarray(delays, float)
    if offsets.shape != delays.shape or offsets.size < FIT_POINTS:
        raise MeasureError(f"a fit of tau needs equal arrays of at least {FIT_POINTS} offsets and delays")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(delays)) and np.all(offsets > 0)):
        raise MeasureError("an offset or delay of the tau fit is missing or not positive")
    order = np.argsort(offsets)
    offsets, delays = offsets[order], delays[order]
    if np.any(np.diff(delays) >= 0):
        raise MeasureError("the delay does not fall as the data moves away from the balance point")
    best = None
    for count in range(FIT_POINTS, offsets.size + 1):
        slope, intercept = np.polyfit(np.log(offsets[:count]), delays[:count], 1)
        if not (-slope > 0 and np.all(delays[:count] > normal - excess * slope)):
            break
        best = (-slope, intercept, count)
    if best is None:
        raise MeasureError(f"fewer than {FIT_POINTS} delays lie {excess} tau above their normal value")
    tau, intercept, count = best
    residual = float(np.max(np.abs(intercept - tau * np.log(offsets[:count]) - delays[:count])))
    if residual > FIT_RESIDUAL * tau:
        raise MeasureError(f"the delays miss the fit by {residual * 1e12:.3f} ps, over {FIT_RESIDUAL} tau")
    return Fit(float(tau), float(intercept), residual, count)


def setup_offset(offsets, delays, nominal, pushout=PUSHOUT):
    """The offset from the balance point at which the delay falls to pushout times
    nominal, between the two offsets about it in log scale."""
    offsets, delays = np.asarray(offsets, float), np.asarray(delays, float)
    if offsets.shape != delays.shape or not np.all(np.isfinite(delays)) or not np.all(offsets > 0):
        raise MeasureError("the setup needs equal arrays of positive offsets and finite delays")
    order = np.argsort(offsets)
    offsets, delays = offsets[order], delays[order]
    target = pushout * nominal
    above = delays > target
    if not above[0] or above[-1]:
        raise MeasureError(f"the delays do not pass {pushout} times the nominal clock-to-q across the offsets")
    k = int(np.flatnonzero(~above)[0])
    return float(np.exp(np.interp(target, [delays[k], delays[k - 1]], np.log([offsets[k], offsets[k - 1]]))))


@dataclasses.dataclass
class Metastability:
    polarity: str
    balance: float             # code_load's crossing at ld_in less the clock's, at the balance point, s
    nominal: float             # clock-to-q of the first flip-flop, s
    setup: float               # data ahead of the clock at the pushout, s
    fit: Fit
    slave: float               # from the master's decision to q1's crossing, nearest the balance point, s
    outside: int               # ld edges or runts outside a high phase, in the run nearest the balance point
    edge_end: float            # s, as in Function, in that run
    runs: int

    def window(self, reference):
        """tw for a clock-to-q `reference`: where the master's line, moved on by the
        slave's delay, meets it."""
        return self.fit.window(reference - self.slave)


class Sweep:
    """Runs of the cell alone on the recorded clock with one code_load edge near its
    first rising edge and both slaves set to the old level."""

    def __init__(self, corner, clock, polarity):
        self.corner, self.clock, self.polarity = corner, clock, polarity
        self.edge = clock.rise
        self.runs = 0
        self.outside = 0
        self.edge_end = 0.0

    def decide(self, offset=None, judge=False):
        """The first flip-flop's decision on code_load's edge `offset` from the clock edge at
        the source, or on code_load at its new level from the start. Where `judge` is
        set, the run goes on to the next edge and ld is judged against the high phases."""
        vdd = self.corner.vdd
        self.runs += 1
        title = f"meta_{self.polarity}_{self.runs}"
        old = 0.0 if self.polarity == "rise" else vdd
        edges = [] if offset is None else [self.edge + offset]
        first = old if edges else vdd - old
        stop = self.edge + (1.6 if judge else 1.0) * PERIOD
        spicerun.run(self.corner, title, cell_deck(self.corner, title, self.clock, edges, first, old, stop))
        t, vectors = measure.read_wrdata(self.corner.folder / f"{title}.txt", [p.split(".")[-1] for p in PROBES])
        if judge:
            _, outside, ends = judge_ld(t, vectors["clk"], vectors["ld"], vdd, 0.0)
            self.outside += len(outside)
            self.edge_end = max([self.edge_end] + ends)
        return decision(t, vectors, vdd, self.edge, self.polarity)

    def measure(self):
        low, high = bisect(lambda offset: self.decide(offset).output < math.inf, -BRACKET, BRACKET)
        middle = (low + high) / 2
        nominal = self.decide().output
        found = [self.decide(middle - offset, judge=k == 0) for k, offset in enumerate(OFFSETS)]
        balance = found[0].skew + OFFSETS[0]
        fit = fit_tau(OFFSETS, [d.master for d in found], 0.0)
        setup = setup_offset(OFFSETS, [d.output for d in found], nominal) - balance
        slave = found[0].output - found[0].master
        return Metastability(self.polarity, balance, nominal, setup, fit, slave, self.outside, self.edge_end,
                             self.runs)


# figures

@dataclasses.dataclass
class Worst:
    tau: float
    window: float
    nominal: float
    setup: float

    @property
    def resolution(self):
        return PERIOD - self.setup - self.nominal


def worst(results):
    """The larger tau, clock-to-q and setup of the polarities, and the wider window,
    each window taken at the larger clock-to-q so that tw and tr share it."""
    nominal = max(r.nominal for r in results)
    return Worst(max(r.fit.tau for r in results), max(r.window(nominal) for r in results),
                 nominal, max(r.setup for r in results))


def mtbf_years(resolution, tau, window, clock_rate=CLOCK_RATE, load_rate=LOAD_RATE):
    """exp(tr / tau) / (tw f_clk f_data), in years."""
    if not (tau > 0 and window > 0 and resolution > 0):
        raise MeasureError("the MTBF needs a positive tau, window and resolution time")
    return math.exp(resolution / tau) / (window * clock_rate * load_rate) / YEAR


def report(corner, function, results):
    print(f"code_sync at corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C")
    print(f"  clock at the cell's pin high for at least {function.high * 1e12:.1f} ps of {PERIOD * 1e12:.0f}")
    print(f"  {function.loads} loads of a word, arriving " + ", ".join(f"{a * 1e12:+.0f}" for a in ARRIVALS)
          + " ps from the clock's rising crossing")
    for r in results:
        print(f"  code_load {r.polarity}s: balance {r.balance * 1e12:+.4f} ps, clock-to-q {r.nominal * 1e12:.2f} ps,"
              f" setup {r.setup * 1e12:.2f} ps, tau {r.fit.tau * 1e12:.3f} ps from {r.fit.points} delays"
              f" (worst misfit {r.fit.residual * 1e12:.3f} ps), {r.runs} runs")
    print("  MTBF at one load a word: two code_load edges every 2 ns (1e9 a second) on the 4 GHz clock,"
          " exp(tr / tau) / (tw f_clk f_data), with the larger tau, tw, clock-to-q and setup of the two edges;"
          " tw counts both sides of the balance point")


def figures(clock, function, results):
    bad = worst(results)
    print(f"ld_edges_outside = {function.outside + sum(r.outside for r in results)}")
    print(f"ld_edges_wrong = {function.missed + function.extra}")
    print(f"ld_edge_end_ps = {max([function.edge_end] + [r.edge_end for r in results]) * 1e12:.1f}")
    print(f"latency_min_periods = {np.min(function.latency) / PERIOD:.3f}")
    print(f"latency_max_periods = {np.max(function.latency) / PERIOD:.3f}")
    print(f"tau_ps = {bad.tau * 1e12:.3f}")
    print(f"tw_ps = {bad.window * 1e12:.2f}")
    print(f"clk_to_q_ps = {bad.nominal * 1e12:.2f}")
    print(f"setup_ps = {bad.setup * 1e12:.2f}")
    print(f"tr_ps = {bad.resolution * 1e12:.1f}")
    print(f"mtbf_years = {mtbf_years(bad.resolution, bad.tau, bad.window):.3g}")
    print(f"energy_fj = {clock.energy * 1e15:.3f}")
    print(f"clock_pin_ff = {clock.pin * 1e15:.3f}")


def main():
    corner = spicerun.corner_from_env()
    netlist = corner.netlist.read_text()
    clock = record_clock(corner, netlist)
    with ThreadPoolExecutor(max_workers=3) as pool:
        function = pool.submit(function_run, corner, netlist, clock)
        sweeps = [pool.submit(Sweep(corner, clock, polarity).measure) for polarity in POLARITIES]
        function, results = function.result(), [sweep.result() for sweep in sweeps]
    report(corner, function, results)
    figures(clock, function, results)
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError) as error:
        print(f"code_sync bench failed: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_seconds() / 60:.2f}")
        sys.exit(1)
