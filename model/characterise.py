"""Block simulations that give the model its parameters at one corner."""

import dataclasses
import re
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, channel, measure, spicerun
from .blocks import CM, NCMP, NSLICE, NWAY, UI
from .codes import from_signed
from .measure import MeasureError
from .params import FIRST_CURSOR, ModelParams

COMPARATOR_NOISE = 1.5e-3      # the comparator's own, V rms at its input
SKEW = 1e-12                   # way 1's clock is late by this much
LAST_CURSOR = 40               # the pulse response is kept up to this cursor


def cpu_seconds():
    """CPU time of this process and its finished children so far."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# the bank as a load

def scaled_cell(netlist, cell, factor, name):
    """The subcircuit `cell` of a netlist with every device and capacitor `factor`
    times as wide, junctions included, and every resistor `factor` times as low: the
    load of `factor` identical instances held in the same state, at one instance's cost."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", netlist)
    if not found:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    lines = []
    for line in found.group(0).splitlines():
        head = line[:1].lower()
        if line.lower().startswith(".subckt"):
            line = re.sub(rf"(?i)^\.subckt\s+{cell}\b", f".subckt {name}", line)
        elif line.lower().startswith(".ends"):
            line = f".ends {name}"
        elif line.lower().startswith(".func"):
            pass
        elif head == "n":
            if not re.search(r"\bnfin=\d+", line):
                raise MeasureError(f"{cell}: a device without a fin count: {line}")
            line = re.sub(r"\bnfin=(\d+)", lambda m: f"nfin={factor * int(m.group(1))}", line)
            line = re.sub(r"\b(asej|adej|psej|pdej)=\{([^}]*)\}",
                          lambda m: f"{m.group(1)}={{{factor}*({m.group(2)})}}", line)
        elif head == "c":
            fields = line.split()
            fields[3] = f"{{{factor}*({fields[3].strip('{}')})}}"
            line = " ".join(fields)
        elif head == "r":
            fields = line.split()
            fields[3] = f"{{({fields[3].strip('{}')})/{factor}}}"
            line = " ".join(fields)
        elif head not in ("*", "+", ""):
            raise MeasureError(f"{cell}: can't scale the line {line}")
        lines.append(line)
    return lines


def bank_load(corner):
    """The 20 comparators held in precharge on outp and outn, as one instance."""
    lines = scaled_cell(corner.netlist.read_text(), "sa_comp", NSLICE, "bank_load")
    lines.append("Xbank outp outn clo ldp ldn lop lon vdd_ip 0 bank_load")
    return lines


# front-end pulse responses

@dataclasses.dataclass
class PulseResponses:
    tau: np.ndarray     # time after the lone bit leaves the transmitter, s
    plus: np.ndarray    # half of a lone 1 against the settled 0s, V
    minus: np.ndarray   # half of the settled 1s against a lone 0, V
    low: float          # settled level of the 0s at the bank, V
    high: float         # settled level of the 1s, V
    delay: float        # the channel's delay line, s


LEAD_BITS = 2                  # bits before the lone one, all like the settled level


def pulse_deck(corner, polarity, channel_path, window, delay):
    """A lone bit of the given polarity (1 or 0) after the opposite level, which the
    transmitter holds from the operating point on, so that the level before the
    pulse is the settled one. `delay` is the channel's delay line, 0 where it is left out."""
    bits = np.full(LEAD_BITS + 1 + window, 1 - polarity, np.uint8)
    bits[LEAD_BITS] = polarity
    t0 = 100e-12
    stop = t0 + (LEAD_BITS + window) * UI + delay
    lines = [spicerun.preamble(corner, f"front-end pulse, lone {polarity}")]
    lines.append(f'.include "{channel_path}"')
    lines += blocks._ip_supplies()
    lines += blocks.tx_lines(bits, t0)
    lines.append("Xch txp txn padp padn channel")
    lines.append("Xfront padp padn clo ibias outp outn vbn_dac vcas vdd_ip 0 rx_front")
    lines += bank_load(corner)
    lines.append(".options klu")
    lines.append(f".tran {blocks.TSTEP_LINE:.3g} {stop:.6g} 0 {blocks.TSTEP_LINE:.3g}")
    lines += [".control", "run", f"wrdata pulse{polarity}.txt v(outp) v(outn)", *spicerun.ENDING, ".endc", ".end"]
    return "\n".join(lines) + "\n", t0 + LEAD_BITS * UI


def frontend_pulses(corner, window=LAST_CURSOR + 8, delay=True):
    """Full-swing pulse responses of both polarities at the bank, through bench
    transmitter, channel, pads, termination, switch and CTLE into the bank's load.
    Without `delay` the channel leaves out its delay line."""
    path = channel.write_spice(corner.folder / "channel.sp", delay)
    delay = channel.fit_delay() if delay else 0.0
    tau = np.arange(delay - 3 * UI, delay + window * UI, 0.25e-12)

    def one(polarity):
        deck, start = pulse_deck(corner, polarity, path, window, delay)
        spicerun.run_line_deck(corner, f"pulse{polarity}", deck, blocks.TSTEP_LINE, blocks.TSTEP_RETRY)
        t, vectors = measure.read_wrdata(corner.folder / f"pulse{polarity}.txt", ["p", "n"])
        v = vectors["p"] - vectors["n"]
        before = measure.sample(t, v, start + delay - np.linspace(1, 3, 9) * UI)
        if np.ptp(before) > 0.1e-3:
            raise MeasureError(f"lone {polarity}: the bank moves by {np.ptp(before) * 1e3:.2f} mV "
                               "before the pulse arrives")
        return float(np.mean(before)), measure.sample(t, v, start + tau)

    with ThreadPoolExecutor(max_workers=2) as pool:
        (low, rise), (high, fall) = pool.map(one, (1, 0))
    if not high - low > 0.02:
        raise MeasureError(f"the front end's settled levels are {low * 1e3:.1f} and {high * 1e3:.1f} mV: no signal")
    return PulseResponses(tau, (rise - low) / 2, (high - fall) / 2, low, high, delay)


def cursors(pulses, first=FIRST_CURSOR, last=LAST_CURSOR):
    """Cursors h{k} of the mean pulse response at its peak, with those of each
    polarity (h{k}_pos, h{k}_neg), the peak's time t_peak after the bit leaves
    the transmitter, mid (the front end's offset) and level (half the swing)."""
    mean = (pulses.plus + pulses.minus) / 2
    near = (pulses.tau >= pulses.delay - UI) & (pulses.tau <= pulses.delay + 6 * UI)
    t_peak = float(pulses.tau[np.argmax(np.where(near, mean, -np.inf))])
    if t_peak + last * UI > pulses.tau[-1] or t_peak + first * UI < pulses.tau[0]:
        raise MeasureError("the pulse responses are too short for the cursors asked for")
    out = {"t_peak": t_peak, "mid": (pulses.high + pulses.low) / 2, "level": (pulses.high - pulses.low) / 2}
    for k in range(first, last + 1):
        when = t_peak + k * UI
        out[f"h{k}"] = float(np.interp(when, pulses.tau, mean))
        out[f"h{k}_pos"] = float(np.interp(when, pulses.tau, pulses.plus))
        out[f"h{k}_neg"] = float(np.interp(when, pulses.tau, pulses.minus))
    return out


# CTLE noise

NOISE_BAND = (1e6, 100e9)      # Hz


def frontend_noise(corner):
    """The front end's output noise at the bank, V rms, from .noise with the far end
    as its 50 ohm a side. The comparators sample the whole band that the bank's load
    leaves, so the density is integrated up to where it has fallen away."""
    lines = [spicerun.preamble(corner, "front-end noise"), ".options sparse"]
    lines += blocks._ip_supplies()
    lines += [f"Vtxp txp 0 DC {CM} AC 0.5", f"Vtxn txn 0 DC {CM} AC 0.5 180", "Rtxp txp padp 50", "Rtxn txn padn 50"]
    lines.append("Xfront padp padn clo ibias outp outn vbn_dac vcas vdd_ip 0 rx_front")
    lines += bank_load(corner)
    # KLU breaks .noise: the sparse solver above is needed
    lines += [".control", f"noise v(outp,outn) vtxp dec 40 {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}",
              "setplot noise1", "wrdata noise.txt onoise_spectrum", *spicerun.ENDING, ".endc", ".end"]
    spicerun.run(corner, "noise", "\n".join(lines) + "\n")
    return integrated_noise(corner.folder / "noise.txt")


def integrated_noise(path, band=NOISE_BAND):
    """rms of a noise spectral density (V/sqrt(Hz) against Hz, wrdata columns) over a band."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"no noise spectrum: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} is not a noise spectrum")
    f, density = data[:, 0], data[:, 1]
    if f[0] > band[0] * 1.001 or f[-1] < band[1] * 0.999 or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path} does not span {band[0]:.3g} to {band[1]:.3g} Hz")
    inside = (f >= band[0]) & (f <= band[1])
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, f[inside])))


# one comparator and its reference
#
# At code 0 the comparator's outputs, read when their common mode has fallen to
# READOUT_LEVEL of vdd, differ in proportion to the input's distance from the
# threshold over some tens of mV, so two trials find a threshold that a search
# takes a dozen for. At a large code the reference still acts after that read and
# the readout misses part of it, so those slicers are searched by their decisions.

TRIALS = 5                     # trials of a run after its warm-up
READOUT_LEVEL = 0.7            # of vdd
LINEAR_SPAN = 20e-3            # the readout is taken as linear this far from the threshold
SPANS = (10e-3, 0.5e-3)        # half the distance between the two readout trials, by round
GRID_SPAN = 20e-3              # the decision search's first grid about its guess
GRID_RESOLUTION = 1e-3
MAX_ROUNDS = 5
DVT_STEP = 20e-3               # delvtrand of one input device for its sensitivity
CODE_STEP = 32                 # codes on both sides for the step per code
LSB_GUESS = 3.35e-3
OVERDRIVE_TD = 20e-3
APERTURE_SWING = 30e-3         # a step this high about the threshold for the sampling instant
APERTURE_RAMP = 10e-12
APERTURE_GRID = np.linspace(-10e-12, 45e-12, 2 * NCMP)
LINE_LOAD = "{0.5f + 20*cwire}"    # the logic's pin and route on each latch line


@dataclasses.dataclass
class GroupRun:
    readout: np.ndarray     # [trial, slicer], V
    decision: np.ndarray    # [trial, slicer], 0 or 1
    t: np.ndarray
    waves: dict             # the raw way clock and the latch lines


def readout(t, outp, outn, when, vdd):
    """The outputs' difference when their common mode falls to READOUT_LEVEL of vdd
    in the evaluation that starts at `when`."""
    window = (t >= when) & (t <= when + 150e-12)
    common = (outp[window] + outn[window]) / 2
    found = measure.crossings(t[window], common, READOUT_LEVEL * vdd, "fall")
    if len(found) == 0:
        raise MeasureError(f"a comparator did not evaluate after {when * 1e12:.0f} ps")
    return float(np.interp(found[0], t, outp - outn))


def group_run(corner, name, codes, dvt, levels=None, shapes=None):
    """One run of a way's five slicers, signed codes[i] and dvt[i] held, each trial's input a
    level (levels[trial, i], V) or a shape (shapes[i][trial], see wave_points). A
    warm-up trial, a copy of the first, goes in front and is dropped."""
    trials = len(levels) if levels is not None else len(shapes[0])
    full_codes = np.zeros((trials + 1, NSLICE), int)
    full_codes[:, :NCMP] = from_signed(codes)
    full_dvt = np.zeros((NSLICE, 2))
    full_dvt[:NCMP] = dvt
    full_levels, full_waves = None, None
    if levels is not None:
        full_levels = np.zeros((trials + 1, NSLICE))
        full_levels[1:, :NCMP] = levels
        full_levels[0] = full_levels[1]
    else:
        full_waves = [wave_points(shape) for shape in shapes] + [None] * (NSLICE - NCMP)

    vectors = ["v(ck0)"] + [f"v(xs{i}.outp) v(xs{i}.outn) v(qa{i})" for i in range(NCMP)]
    names = ["clock"] + [f"{kind}{i}" for i in range(NCMP) for kind in ("outp", "outn", "qa")]
    deck = blocks._bank_deck(corner, name, full_codes, full_levels, full_dvt, full_waves, range(NCMP),
                             extra=[f"Cq{i} qa{i} 0 {LINE_LOAD}" for i in range(NCMP)],
                             control=[f"wrdata {name}.txt " + " ".join(vectors)])
    text, _ = spicerun.run(corner, name, deck)
    t, data = measure.read_wrdata(corner.folder / f"{name}.txt", names)

    decision = blocks.decisions([text], trials + 1, NCMP, corner.vdd, name)
    out = [[readout(t, data[f"outp{i}"], data[f"outn{i}"], blocks.edge(c), corner.vdd) for i in range(NCMP)]
           for c in range(1, trials + 1)]
    return GroupRun(np.array(out), decision[1:], t, data)


def wave_points(shapes):
    """PWL points of one slicer's input over its trials, each shape ("level", v) held
    through the trial or ("step", low, high, offset): low, a step to high at `offset`
    after the trial's clock edge, and low again once the decision is in. The first
    shape also stands in the warm-up trial."""
    shapes = [shapes[0]] + list(shapes)
    points = [(0.0, shapes[0][1])]
    for c, shape in enumerate(shapes):
        start = blocks.edge(c) - blocks.SETTLE
        if c > 0:
            points += [(start - 5e-12, points[-1][1]), (start + 5e-12, shape[1])]
        if shape[0] == "step":
            _, low, high, offset = shape
            rise = blocks.edge(c) + offset
            points += [(rise - APERTURE_RAMP / 2, low), (rise + APERTURE_RAMP / 2, high),
                       (blocks.edge(c) + 150e-12, high), (blocks.edge(c) + 160e-12, low)]
        elif shape[0] != "level":
            raise MeasureError(f"unknown input shape {shape[0]!r}")
    if np.any(np.diff([time for time, _ in points]) <= 0):
        raise MeasureError("the input shapes overlap in time")
    return points


class ReadoutSearch:
    """A code-0 slicer's threshold from the readouts of two trials a round, each round
    about the last estimate and closer (SPANS)."""

    def __init__(self, guess):
        self.center = float(guess)
        self.spans = list(SPANS)
        self.settled = False       # the center comes from a readout within its linear span

    @property
    def done(self):
        return not self.spans

    def levels(self):
        half = self.spans[0] if self.spans else SPANS[-1]
        return np.array([self.center - half, self.center + half])

    def update(self, levels, readouts, decisions):
        if self.done:
            return
        slope = (readouts[1] - readouts[0]) / (levels[1] - levels[0])
        if not slope > 0:
            raise MeasureError("a comparator's readout does not rise with its input")
        estimate = levels[0] - readouts[0] / slope
        if abs(estimate - self.center) > LINEAR_SPAN:
            self.center = float(np.clip(estimate, self.center - 4 * self.spans[0], self.center + 4 * self.spans[0]))
            return
        for level, decision in zip(levels, decisions):
            if abs(level - estimate) > 0.1e-3 and decision != (level > estimate):
                raise MeasureError(f"a comparator decided {decision} at {level * 1e3:.2f} mV against a readout "
                                   f"threshold of {estimate * 1e3:.2f} mV")
        self.center, self.settled = float(estimate), True
        self.spans.pop(0)


class GridSearch:
    """A slicer's threshold from its decisions on TRIALS levels a round, each grid
    inside the last one's step where the decision turned. The comparator remembers
    a little of its last trial, so decisions may interleave over a narrow band
    (blocks.HYSTERESIS_MAX at most): that band is then the crossing."""

    def __init__(self, guess):
        self.grid = guess + np.linspace(-GRID_SPAN / 2, GRID_SPAN / 2, TRIALS)
        self.bracket = None
        self.blurred = False
        self.below, self.above = -np.inf, np.inf     # highest level decided 0, lowest decided 1

    @property
    def done(self):
        if self.bracket is None:
            return False
        return self.blurred or self.bracket[1] - self.bracket[0] <= GRID_RESOLUTION

    @property
    def value(self):
        return float(np.mean(self.bracket))

    def levels(self):
        return self.grid

    def update(self, decisions):
        if self.done:
            return
        levels, decisions = self.grid, np.asarray(decisions)
        if self.bracket is not None:
            # the bracket's ends stand for decisions already taken
            levels = np.concatenate([[self.bracket[0]], levels, [self.bracket[1]]])
            decisions = np.concatenate([[0], decisions, [1]])
        ones, zeros = np.nonzero(decisions == 1)[0], np.nonzero(decisions == 0)[0]
        if not len(ones) or not len(zeros):
            if len(zeros):
                self.below = max(self.below, levels[-1])
            else:
                self.above = min(self.above, levels[0])
            if np.isfinite(self.below) and np.isfinite(self.above):
                # an earlier grid turned the other way: the crossing lies between the two
                if self.above <= self.below:
                    raise MeasureError(f"decisions fall as the input rises between {self.above * 1e3:.2f} "
                                       f"and {self.below * 1e3:.2f} mV")
                self.grid = self.below + (self.above - self.below) * np.arange(1, TRIALS + 1) / (TRIALS + 1)
                self.bracket = (self.below, self.above)
                return
            # no turn: look further out, on a coarser grid
            step = levels[1] - levels[0]
            side = 1 if len(zeros) else -1
            edge = levels[-1] if side > 0 else levels[0]
            self.grid = np.sort(edge + side * 2 * step * np.arange(1, TRIALS + 1))
            return
        first_one, last_zero = ones[0], zeros[-1]
        if first_one == 0 or last_zero == len(levels) - 1:
            raise MeasureError(f"decisions {list(decisions)} fall as the input rises")
        self.bracket = (levels[first_one - 1], levels[last_zero + 1])
        self.blurred = last_zero > first_one
        # the band is where the decisions interleave, between the first 1 and the last 0
        if self.blurred and levels[last_zero] - levels[first_one] > blocks.HYSTERESIS_MAX:
            raise MeasureError(f"decisions {list(decisions)} interleave over more than "
                               f"{blocks.HYSTERESIS_MAX * 1e3:.1f} mV")
        low, high = self.bracket
        self.grid = low + (high - low) * np.arange(1, TRIALS + 1) / (TRIALS + 1)


def delay_to_line(run, trial, slicer, rising, vdd):
    """From the raw way clock's 50 % crossing at a trial's edge (warm-up counted) to
    the latch line's."""
    clock = measure.crossings(run.t, run.waves["clock"], vdd / 2, "rise")
    nearest = clock[np.argmin(np.abs(clock - blocks.edge(trial)))]
    line = measure.crossings(run.t, run.waves[f"qa{slicer}"], vdd / 2, "rise" if rising else "fall")
    after = line[(line > nearest) & (line < nearest + blocks.PERIOD)]
    if len(after) != 1:
        raise MeasureError(f"slicer {slicer}'s latch line does not {'rise' if rising else 'fall'} once after edge {trial}")
    return float(after[0] - nearest)


@dataclasses.dataclass
class Comparator:
    vth0: float                 # threshold at code 0 with no mismatch, V
    sensitivity: np.ndarray     # threshold per volt of delvtrand on the inp and the inn device
    lsb_pos: float              # step per code from 0 to +CODE_STEP, V
    lsb_neg: float              # and from -CODE_STEP to 0
    aperture: float = np.nan    # sampling instant after the bench clock's 50 % crossing, s
    t_d_rise: float = np.nan    # raw way clock to latch line, 50 % to 50 %, at OVERDRIVE_TD
    t_d_fall: float = np.nan

    @property
    def lsb(self):
        return (self.lsb_pos + self.lsb_neg) / 2

    @property
    def t_d(self):
        return max(self.t_d_rise, self.t_d_fall)

    def offsets(self, dvt):
        """Thresholds at code 0 of comparators with delvtrand dvt[i] = (inp, inn)."""
        return self.vth0 + np.asarray(dvt) @ self.sensitivity


def reference(corner):
    """Threshold at code 0, its sensitivities, the step per code and t_d, from a way's
    five slicers of one design: at code 0 bare, with DVT_STEP on the inp or the inn
    device, and at +-CODE_STEP. One run a round until every search is done, two
    rounds when nothing is amiss; the t_d trials of a round sit about the threshold
    found in the round before."""
    codes = np.array([0, 0, 0, CODE_STEP, -CODE_STEP])
    dvt = np.array([[0, 0], [DVT_STEP, 0], [0, DVT_STEP], [0, 0], [0, 0]])
    # a positive delvtrand strengthens its device: on inp it lowers the threshold, on inn it raises it
    readers = [ReadoutSearch(0.0), ReadoutSearch(-DVT_STEP), ReadoutSearch(DVT_STEP)]
    searches = [GridSearch(CODE_STEP * LSB_GUESS), GridSearch(-CODE_STEP * LSB_GUESS)]
    timing = None
    for count in range(MAX_ROUNDS):
        levels = np.empty((TRIALS, NCMP))
        for i, reader in enumerate(readers):
            levels[:2, i] = reader.levels()
            levels[2:, i] = reader.center + OVERDRIVE_TD * np.array([-1, 1, -1])
        for j, search in enumerate(searches, start=len(readers)):
            levels[:, j] = search.levels()
        centered = readers[0].settled

        run = group_run(corner, f"reference{count}", codes, dvt, levels=levels)
        for i, reader in enumerate(readers):
            reader.update(levels[:2, i], run.readout[:2, i], run.decision[:2, i])
        for j, search in enumerate(searches, start=len(readers)):
            search.update(run.decision[:, j])
        if centered:
            timing = (delay_to_line(run, 4, 0, True, corner.vdd), delay_to_line(run, 5, 0, False, corner.vdd))
        if timing and all(reader.done for reader in readers) and all(search.done for search in searches):
            break
    else:
        raise MeasureError(f"the reference's searches did not end in {MAX_ROUNDS} rounds")

    vth0 = readers[0].center
    sensitivity = np.array([readers[1].center - vth0, readers[2].center - vth0]) / DVT_STEP
    return Comparator(vth0, sensitivity, (searches[0].value - vth0) / CODE_STEP, (vth0 - searches[1].value) / CODE_STEP,
                      t_d_rise=timing[0], t_d_fall=timing[1])


def sampling_instant(corner, vth0):
    """The sampling instant after the bench clock's 50 % crossing: the offset of an
    APERTURE_SWING step about vth0 at which the readout shows the input at the
    threshold, on five slicers of one design at code 0. A grid that misses the
    instant is moved once by its own width."""
    low, high = vth0 - APERTURE_SWING / 2, vth0 + APERTURE_SWING / 2
    trials = len(APERTURE_GRID) // NCMP
    grid = APERTURE_GRID
    for count in range(2):
        shapes = [[("step", low, high, grid[c * NCMP + i]) for c in range(trials)] for i in range(NCMP)]
        run = group_run(corner, f"aperture{count}", np.zeros(NCMP, int), np.zeros((NCMP, 2)), shapes=shapes)
        readouts = run.readout.reshape(-1)
        if readouts[0] > 0 > readouts[-1]:
            return falling_root(grid, readouts)
        # all above: the instant is later; all below: earlier
        grid = grid + np.ptp(grid) * (1 if readouts[-1] > 0 else -1)
    raise MeasureError("the sampling instant lies outside the searched offsets")


def falling_root(x, y):
    """Where y, sampled at increasing x, falls through zero: a cubic through the two
    samples on each side. Exactly one crossing is allowed."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    turns = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if len(turns) != 1 or not y[turns[0]] > 0:
        raise MeasureError(f"the readout turns {len(turns)} times across the aperture grid, not once from above")
    a = turns[0]
    near = slice(max(a - 1, 0), min(a + 3, len(x)))
    fit = np.polynomial.Polynomial.fit(x[near], y[near], min(3, len(x[near]) - 1))
    roots = [r.real for r in fit.roots() if abs(r.imag) < 1e-6 * (x[a + 1] - x[a]) and x[a] <= r.real <= x[a + 1]]
    if len(roots) != 1:
        return float(x[a] + y[a] * (x[a + 1] - x[a]) / (y[a] - y[a + 1]))
    return float(roots[0])


def comparator(corner):
    """One comparator and its reference at the corner."""
    found = reference(corner)
    found.aperture = sampling_instant(corner, found.vth0)
    return found


# the model's parameters

def mean_pulse(pulses, t_peak, step=0.5e-12):
    """The mean of both pulse responses against time from the main cursor."""
    tau = np.arange(pulses.tau[0], pulses.tau[-1], step)
    mean = np.interp(tau, pulses.tau, (pulses.plus + pulses.minus) / 2)
    return tau - t_peak, mean


def model_params(corner, pulses, found, ctle_noise, dvt=None):
    """ModelParams at the corner: each way's cursors at its own sampling instant (way 1
    late by SKEW), the front end's offset, the offsets of the 20 comparators of the
    mismatch draw dvt (the lane's by default), the step per code, the noise at a
    decision and the mean pulse response."""
    dvt = blocks.mismatch() if dvt is None else np.asarray(dvt)
    cursor = cursors(pulses)
    pulse_t, pulse_v = mean_pulse(pulses, cursor["t_peak"])
    instants = np.array([SKEW if w == 1 else 0.0 for w in range(NWAY)])
    k = np.arange(FIRST_CURSOR, LAST_CURSOR + 1)
    table = np.array([np.interp(instant + k * UI, pulse_t, pulse_v) for instant in instants])
    return ModelParams(corner.name, table, cursor["mid"], found.offsets(dvt), np.full(NSLICE, found.lsb),
                       float(np.hypot(COMPARATOR_NOISE, ctle_noise)), pulse_t=pulse_t, pulse_v=pulse_v,
                       instants=instants)
