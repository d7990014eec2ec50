"""The offset bench: `python -m model.offset`.

Three named dies of the mismatch run are calibrated through the whole front end
with the input short on, by offset_cal's search on the transistors' decisions,
and each comparator's threshold is then measured at the code found, on the bank
with a clean differential input. The residual is that threshold.
"""

import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, characterise, codes, lane, measure, sar, spicerun
from .blocks import CM, NCMP, NSLICE, NWAY, UI
from .characterise import cpu_seconds
from .measure import MeasureError

DIES = ((20262, "idle"), (20263, "idle"), (20264, "1010"))

# offset_cal's walk, along the DAC's 128 levels
PLUS_ZERO = 64                # the level of +0, where each comparator's search starts
STEPS = 7
NFIRE = 8                     # firings of a comparator in a word
PAIR_WORDS = 4                # words counted at each level of the pair
SHIFTS = 2
QUIET_STEP = 4
DISSENT = 1                   # of NFIRE, at each quiet level
WAY_SPREAD = 8                # levels from a way's mean zero to the bank's
BANK_SPREAD = 6               # levels from the bank's mean zero to the middle, 63.5
ZERO_OUT_OF_REACH = 1
INPUT_NOT_QUIET = 2
INPUT_NOT_QUIET_WAY = 3
BANK_INDEX = 31
TURNS = [NCMP * (t % NWAY) + t // NWAY for t in range(NSLICE)]


class SearchFailed(MeasureError):
    """offset_cal would end in FAIL: its cause and index (a comparator, a way, or
    BANK_INDEX for the bank)."""

    def __init__(self, message, cause, index):
        super().__init__(message)
        self.cause = cause
        self.index = index


class _Walk:
    """One comparator's part of the search."""

    def __init__(self, index):
        self.index = index
        self.level = PLUS_ZERO
        self.phase = "search"
        self.step = 0
        self.base = 0
        self.low = None
        self.tallies = [None, None]
        self.per_level = None
        self.shifts = 0
        self.nearest = None
        self.failure = None

    def take(self, ones, total):
        if self.phase == "search":
            bit = PLUS_ZERO >> self.step
            if 2 * ones > total:
                self.base += bit
            if self.step < STEPS - 1:
                self.step += 1
                self.level = self.base + bit // 2
            elif self.base + 1 > codes.FIELDS - 1:
                self._refuse(ZERO_OUT_OF_REACH, "it decided 1 up to +63")
            elif self.base + 1 < 2:
                self._refuse(ZERO_OUT_OF_REACH, "it decided 0 down to -62")
            else:
                self.low = self.base
                self.phase = "pair"
        elif self.phase == "pair":
            self._count(ones, total)
        elif self.phase == "quiet above":
            if ones * NFIRE > DISSENT * total:
                self._refuse(INPUT_NOT_QUIET, f"{ones} of {total} decisions are 1 at {self._text(self.level)},"
                             f" above its zero")
            else:
                self.level = self.nearest - QUIET_STEP
                self.phase = "quiet below"
        elif self.phase == "quiet below":
            if (total - ones) * NFIRE > DISSENT * total:
                self._refuse(INPUT_NOT_QUIET, f"{total - ones} of {total} decisions are 0 at {self._text(self.level)},"
                             f" below its zero")
            else:
                self.level = self.nearest
                self.phase = "passed"

    def _count(self, ones, total):
        if self.per_level is None:
            self.per_level = total
        elif total != self.per_level:
            raise MeasureError(f"{blocks.slice_name(self.index)}: {total} decisions at one level of the pair"
                               f" against {self.per_level} at the other")
        side = self.level - self.low
        self.tallies[side] = ones
        if self.tallies[1 - side] is None:
            self.level = self.low + 1 - side
            return

        low, high = self.tallies
        if self.shifts < SHIFTS and 2 * high > total and 2 * low >= total and self.low < codes.FIELDS - 2:
            self.low += 1
            self.tallies = [high, None]
            self.level = self.low + 1
            self.shifts += 1
        elif self.shifts < SHIFTS and 2 * low < total and 2 * high <= total and self.low > 0:
            self.low -= 1
            self.tallies = [None, low]
            self.level = self.low
            self.shifts += 1
        else:
            self.nearest = self.low + int(low + high >= total)
            if not QUIET_STEP <= self.nearest <= codes.FIELDS - 1 - QUIET_STEP:
                self._refuse(ZERO_OUT_OF_REACH, f"its zero {self._text(self.nearest)} lies within {QUIET_STEP}"
                             " levels of an end")
            else:
                self.level = self.nearest + QUIET_STEP
                self.phase = "quiet above"

    @staticmethod
    def _text(level):
        return codes.text(codes.from_level(level))

    def _refuse(self, cause, why):
        self.phase = "failed"
        self.failure = SearchFailed(f"{blocks.slice_name(self.index)}: {why}", cause, self.index)


class Search:
    """offset_cal's walk for the 20 comparators of one bank, along the DAC's 128
    levels, its codes given as fields.

    offset_cal takes the comparators in turn, w0k0, w1k0, w2k0, w3k0, w0k1 and on.
    Here they run side by side, a step each at every take(): each comparator's
    decisions depend on its own code alone, so the zero codes and the failure
    named come out as they would in turn. Each step takes, for every comparator,
    the count of ones among the decisions at its present level (a word of NFIRE in
    the logic, and PAIR_WORDS words at each level of the pair).

    From +0, seven steps of bisection find the lowest level whose majority is 0.
    The pair of levels below it and at it are counted, the last step's level
    first. While the pair's upper level still reads mostly 1, or its lower level
    mostly 0, the pair moves a level that way, at most SHIFTS times. The lower
    level is kept when the ones at both fall short of the decisions at one,
    else the upper (a tie keeps the upper). The zero must read quiet QUIET_STEP
    levels above and below it, with at most DISSENT of NFIRE decisions the other
    way. Last, each way's mean zero must lie within WAY_SPREAD levels of the
    bank's, and the bank's within BANK_SPREAD of 63.5, midway between -0 and +0.
    A failure raises SearchFailed with offset_cal's cause and index: the
    comparator first in turn, then the first way, then BANK_INDEX."""

    def __init__(self):
        self.walks = [_Walk(i) for i in range(NSLICE)]
        self.zero = None
        self.done = False

    def levels(self):
        return np.array([walk.level for walk in self.walks])

    def codes(self):
        """The fields each comparator is to be at for the next step."""
        return codes.from_level(self.levels())

    def counting(self):
        """The comparators whose next step counts a level of the pair."""
        return np.array([walk.phase == "pair" for walk in self.walks])

    def take(self, ones, total=1):
        """Move on from the ones among `total` decisions (one number, or one a
        comparator) at each comparator's present level."""
        if self.done:
            raise MeasureError("the search is already done")
        ones = np.asarray(ones)
        try:
            total = np.broadcast_to(np.asarray(total), (NSLICE,))
        except ValueError:
            raise MeasureError(f"the search needs one total or {NSLICE}, not {total!r}") from None
        if ones.shape != (NSLICE,) or ones.dtype.kind not in "iu" or total.dtype.kind not in "iu":
            raise MeasureError(f"the search needs {NSLICE} whole counts of ones, not {ones!r}")
        if np.any(total < 1) or np.any(ones < 0) or np.any(ones > total):
            raise MeasureError("counts of ones must lie within 0..total")

        for walk in self.walks:
            if walk.phase not in ("passed", "failed"):
                walk.take(int(ones[walk.index]), int(total[walk.index]))
        self._judge()

    def _judge(self):
        for i in TURNS:
            if self.walks[i].phase == "failed":
                self.done = True
                raise self.walks[i].failure
            if self.walks[i].phase != "passed":
                return

        # sums kept whole, against the mean of -0 and +0 at 63.5
        self.done = True
        self.zero = self.codes()
        zero = codes.level(self.zero)
        ways = zero.reshape(NWAY, NCMP).sum(axis=1)
        bank = int(ways.sum())
        for w in range(NWAY):
            if abs(NWAY * int(ways[w]) - bank) > NSLICE * WAY_SPREAD:
                raise SearchFailed(f"way {w}: its mean zero lies {ways[w] / NCMP - bank / NSLICE:+.2f} levels from"
                                   " the bank's", INPUT_NOT_QUIET_WAY, w)
        if abs(2 * bank - NSLICE * (codes.FIELDS - 1)) > 2 * NSLICE * BANK_SPREAD:
            raise SearchFailed(f"the bank's mean zero lies at level {bank / NSLICE:.2f}", INPUT_NOT_QUIET_WAY,
                               BANK_INDEX)


def zero_codes(decide):
    """Run the search to its end on decide(fields, counting) -> (ones, total), with
    counting as Search.counting(). Returns the zero fields."""
    search = Search()
    while not search.done:
        search.take(*decide(search.codes(), search.counting()))
    return search.zero


# ---- the search on transistors --------------------------------------------------------
#
# Each step of the search is one short run of the whole receiver with the codes held,
# cal_en high and the far end idle or sending 1010: a warm-up trial, whose decision
# is dropped, and the trial that decides. Latch a of every comparator is held open,
# so its line shows each decision.

TRIALS = 2
FIRST_EDGE = 50e-12            # way 0's first clock edge after the operating point
PATTERN_START = 10e-12         # the far end's first 1010 edge, from the common mode
SETTLE_1010 = 60e-12           # the 1010 die's first clock edge comes no earlier
APERTURE = 17e-12              # sampling instant after the way clock's 50 % crossing (tt, model bench)
TONE = 8e9
PHASE_STOP = 1.2e-9
PHASE_WINDOW = 0.5e-9

# A 1 Gohm shunt on every node lets the operating point converge at -40 C, where each
# comparator's tail node in precharge is held only by leakage; without it half the
# runs at ff fell back on gmin stepping and some failed. Its 0.7 nA at most is about
# a thousandth of an LSB's current, and the same on both integration nodes.
SHUNT = ".options rshunt=1e9"

# A search run takes 1 to 2 minutes of wall time alone and about 3 beside CI's other
# benches. From the nodesets one run at ss with doubled wire loads stalled at way 0's
# first clock edge for 20 minutes, where from scratch it took 1.3: a run from the
# nodesets gets 6 minutes before it is run again from scratch, which keeps its 20.
HINT_MINUTES = 6
RUN_MINUTES = 20


def far_end_lines(kind, stop):
    """The bench transmitter on the pads: 50 ohm and 150 fF a side, both sides at the
    common mode (idle), or 1010 at full swing from PATTERN_START with 15 ps edges."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        if kind == "idle":
            source = f"DC {CM}"
        elif kind == "1010":
            points, level, k = [(0.0, CM)], CM, 0
            while PATTERN_START + (k - 1) * UI < stop:
                when = PATTERN_START + k * UI
                new = CM + sign * blocks.TX_SWING * (1 if k % 2 == 0 else -1)
                points += [(when - blocks.TX_EDGE / 2, level), (when + blocks.TX_EDGE / 2, new)]
                level, k = new, k + 1
            source = "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"
        else:
            raise MeasureError(f"far end {kind!r} is neither idle nor 1010")
        lines += [f"Vtx{side} tx{side}_s 0 {source}", f"Rtx{side} tx{side}_s pad{side} 50", f"Ctx{side} pad{side} 0 150f"]
    return lines


def _instance(fields, dvt):
    """rx_slice with cal_en high, the way clocks on ck4_w, every latch a open and latch b shut."""
    clocks = [f"ck4_{w}" for w in range(NWAY)] + ["chi", "clo"] * NWAY
    text = blocks._rx_instance(fields, dvt, clocks)
    head = "Xrx padp padn clo ibias "
    if not text.startswith(head):
        raise MeasureError("the receiver's instance no longer starts with its pads, cal_en and ibias")
    return "Xrx padp padn chi ibias " + text[len(head):]


def search_deck(corner, title, fields, dvt, far_end, edge0, nodeset=(), operating_point=False):
    """One step of the search: the receiver at code `fields`, TRIALS trials from way 0's edge
    at edge0. With operating_point, the deck only writes its operating point."""
    plan = lane.clock_plan(edge0)
    stop = plan[f"ck4_{NWAY - 1}"][0] + (TRIALS - 1) * blocks.PERIOD + blocks.READ + 5e-12
    lines = [spicerun.preamble(corner, title)]
    lines += blocks._ip_supplies()
    lines += far_end_lines(far_end, stop)
    for w in range(NWAY):
        lines += lane._pulse(f"ck4_{w}", f"ck4_{w}", *plan[f"ck4_{w}"])
    lines.append(_instance(fields, dvt))
    for w in range(NWAY):
        lines += blocks.code_load_lines(f"cl{w}")
        lines.append(f".ic v(xrx.xway{w}.ld)={corner.vdd:.6g}")
    for w in range(NWAY):
        for k in range(NCMP):
            for s in "ab":
                lines.append(f"Cq{w}{k}{s} q{w}{k}{s} 0 {{0.5f + 20*cwire}}")
    lines.append(SHUNT)
    lines += list(nodeset)
    if operating_point:
        lines += [".control", "op", f"print all > {title}.op", *spicerun.ENDING, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    lines.append(".options klu")
    lines.append(f".tran {blocks.TSTEP:.3g} {stop:.6g} 0 {blocks.TSTEP:.3g}")
    lines += [".control", "run", "let bank = v(xrx.outp) - v(xrx.outn)", "let common = (v(xrx.outp) + v(xrx.outn)) / 2"]
    for c in range(TRIALS):
        for w in range(NWAY):
            first = plan[f"ck4_{w}"][0] + c * blocks.PERIOD
            lines.append(f"meas tran vb{c}_{w} find bank at={first + APERTURE:.6g}")
            lines.append(f"meas tran vc{c}_{w} find common at={first + APERTURE:.6g}")
            for k in range(NCMP):
                lines.append(f"meas tran dq{c}_{w * NCMP + k} find v(q{w}{k}a) at={first + blocks.READ:.6g}")
    lines += [*spicerun.ENDING, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_values(text):
    """Node voltages from ngspice's `print all` of an operating point: every node of
    the netlist, none of the devices' internal nodes or branch currents."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\S+)\s*=\s*(\S+)\s*$", text):
        if "#" in name or "(" in name:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"the operating point's line for {name} is garbled: {value!r}") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"the operating point holds {value} at {name}")
    if len(values) < 100:
        raise MeasureError(f"the operating point lists only {len(values)} nodes")
    return values


def read_raw(text):
    """(names, values [point, variable]) of an ngspice ASCII raw file."""
    head, found, body = text.partition("Values:")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.partition("Variables:")[2])
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    if not found or not names or not points:
        raise MeasureError("the raw file has no variables, points or values")
    count = int(points.group(1))
    numbers = body.split()
    if len(numbers) != count * (len(names) + 1):
        raise MeasureError(f"the raw file holds {len(numbers)} numbers, not {count} points of {len(names)}")
    try:
        table = np.array(numbers, float).reshape(count, len(names) + 1)
    except ValueError as error:
        raise MeasureError(f"the raw file is garbled: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(count)) or not np.all(np.isfinite(table)):
        raise MeasureError("the raw file's points are out of order or not finite")
    return names, table[:, 1:]


def dac_sweep(corner, values):
    """Every internal node of ref_dac7 at each of its 128 codes, in precharge, with its
    ports at the receiver's operating point: {field: {node: V}}. One .dc sweep along
    the levels drives the code bits from the swept value."""
    name = "offset_dac"
    slicer = "xrx.xway0.xs0"
    ports = {"dp": f"{slicer}.dp", "dn": f"{slicer}.dn", "clk": "xrx.xway0.clk4", "vbn": "xrx.vbn_dac"}
    missing = [node for node in ports.values() if node not in values]
    if missing:
        raise MeasureError(f"the operating point has no {', '.join(missing)}")
    lines = [spicerun.preamble(corner, name, levels=[]), "Vdd vdd 0 {vdd}", "Vlevel n_level 0 0"]
    lines += [f"V{port} {port} 0 {values[node]:.9g}" for port, node in ports.items()]
    magnitude = "(v(n_level) > 63.5 ? v(n_level) - 64 : 63 - v(n_level))"
    lines.append("Bs s 0 V = {vdd} * (v(n_level) < 63.5 ? 1 : 0)")
    for b in range(6):
        lines.append(f"Bm{b} m{b} 0 V = {{vdd}} * (floor(({magnitude} + 0.25) / {2 ** b})"
                     f" - 2 * floor(({magnitude} + 0.25) / {2 ** (b + 1)}))")
    lines += ["Xd dp dn clk s m5 m4 m3 m2 m1 m0 vbn vdd 0 ref_dac7", SHUNT]
    lines += [".control", "set filetype=ascii", f"dc Vlevel 0 {codes.FIELDS - 1} 1", f"write {name}.raw",
              *spicerun.ENDING, ".endc", ".end"]
    spicerun.run(corner, name, "\n".join(lines) + "\n")
    path = corner.folder / f"{name}.raw"
    if not path.is_file():
        raise MeasureError(f"the DAC's sweep wrote no {path.name}")
    names, table = read_raw(path.read_text())
    levels = np.arange(codes.FIELDS)
    if "v(n_level)" not in names or not np.allclose(table[:, names.index("v(n_level)")], levels):
        raise MeasureError("the DAC's sweep does not step through the levels 0..127")
    inside = {k: n[5:-1] for k, n in enumerate(names) if n.startswith("v(xd.") and "#" not in n}
    return {int(field): {node: float(table[row, k]) for k, node in inside.items()}
            for row, field in enumerate(codes.from_level(levels))}


def nodesets(values, sweep, fields):
    """.nodeset lines for a run at code `fields`: the receiver's operating point at +0,
    each reference's own nodes from the sweep at its code. From these the operating
    point takes a few iterations; from scratch it needs gmin stepping and costs a
    quarter of a run."""
    lines = [f".nodeset v({node})={value:.9g}" for node, value in values.items() if ".xdac." not in node]
    for i, field in enumerate(fields):
        way, k = divmod(i, NCMP)
        lines += [f".nodeset v(xrx.xway{way}.xs{k}.xdac.{node})={value:.9g}" for node, value in sweep[int(field)].items()]
    return lines


def operating_point(corner):
    """(the receiver's operating point in calibration at +0, its references' nodes
    at every code), or None where either can't be had: each run then finds its
    operating point from scratch."""
    name = "offset_op"
    deck = search_deck(corner, name, np.zeros(NSLICE, int), np.zeros((NSLICE, 2)), "idle", FIRST_EDGE,
                       operating_point=True)
    try:
        spicerun.run(corner, name, deck)
        path = corner.folder / f"{name}.op"
        if not path.is_file():
            raise MeasureError(f"the operating point run wrote no {path.name}")
        values = op_values(path.read_text())
        return values, dac_sweep(corner, values)
    except MeasureError as error:
        print(f"no nodesets for the search: {error}")
        return None


def read_trials(text, trials, vdd, name):
    """Decisions [trial, slicer], and the bank's input and its common mode at each way's
    sampling instant [trial, way], from a search run's log. A missing or garbled line,
    or a decision unsettled after the warm-up trial, is an error naming the comparator."""
    def table(prefix, columns, where):
        values = np.full((trials, columns), np.nan)
        for c, i, value in re.findall(rf"(?m)^{prefix}(\d+)_(\d+)\s*=\s*(\S+)", text):
            c, i = int(c), int(i)
            if c >= trials or i >= columns:
                raise MeasureError(f"{name}: the log holds {prefix}{c}_{i}, past {trials} trials of {columns}")
            try:
                values[c, i] = float(value)
            except ValueError:
                raise MeasureError(f"{name}: the line of {where(i)} in trial {c} is garbled: {value!r}") from None
        return values

    levels = table("dq", NSLICE, blocks.slice_name)
    missing = np.argwhere(~np.isfinite(levels))
    if len(missing):
        c, i = missing[0]
        raise MeasureError(f"{name}: the decision of {blocks.slice_name(int(i))} in trial {int(c)} is missing")
    bits, unsettled = measure.to_bits(levels, vdd, band=0.2)
    if unsettled[1:].any():
        c, i = np.argwhere(unsettled[1:])[0]
        raise MeasureError(f"{name}: {blocks.slice_name(int(i))} left its line unsettled in trial {int(c) + 1}")
    bank, common = table("vb", NWAY, lambda w: f"way {w}"), table("vc", NWAY, lambda w: f"way {w}")
    if not (np.all(np.isfinite(bank)) and np.all(np.isfinite(common))):
        raise MeasureError(f"{name}: the bank's input is missing at a sampling instant")
    return bits, bank, common


@dataclasses.dataclass
class Calibration:
    seed: int
    far_end: str
    zero: np.ndarray | None     # zero fields found, or None where the search failed
    codes: list                 # fields of each step
    decided: list               # decisions of each step
    bank: np.ndarray            # the bank's input at each way's sampling instant, each step's deciding trial, V
    common: np.ndarray          # its common mode, V
    failure: str | None = None

    @property
    def runs(self):
        return len(self.decided)


def calibrate(corner, seed, far_end, edge0, start):
    """offset_cal's search on one die, one run a step, each run's operating point
    started from `start` (operating_point's)."""
    dvt = blocks.mismatch(seed)
    search = Search()
    tried, decided, bank, common = [], [], [], []
    failure = None
    while not search.done:
        name = f"d{seed}_step{len(decided)}"
        hint = nodesets(*start, search.codes()) if start else []
        try:
            text = search_run(corner, name, search.codes(), dvt, far_end, edge0, hint,
                              HINT_MINUTES if hint else RUN_MINUTES)
        except MeasureError as error:
            if not hint:
                raise
            # an operating point that fails from the nodesets, or a transient that stalls
            # from it, is sought once more from scratch
            print(f"{name}: {error}; run again without nodesets")
            text = search_run(corner, name + "_again", search.codes(), dvt, far_end, edge0, [])
        bits, seen, level = read_trials(text, TRIALS, corner.vdd, f"die {seed}, step {len(decided)}")
        tried.append(search.codes())
        decided.append(bits[-1])
        bank.append(seen[-1])
        common.append(level[-1])
        try:
            search.take(bits[-1].astype(int), 1)
        except SearchFailed as error:
            failure = f"die {seed}: {error}"
            break
    return Calibration(seed, far_end, None if failure else search.zero, tried, decided,
                       np.array(bank), np.array(common), failure)


def search_run(corner, name, fields, dvt, far_end, edge0, hint, minutes=RUN_MINUTES):
    deck = search_deck(corner, name, fields, dvt, far_end, edge0, hint)
    text, _ = spicerun.run_line_deck(corner, name, deck, blocks.TSTEP, blocks.TSTEP_LINE, minutes=minutes)
    return text


# ---- the 1010 die's clock phase --------------------------------------------------------

def peak_instant(t, v, frequency, earliest):
    """The first instant at or after `earliest` where the tone at `frequency` in v
    (least squares over the samples given) peaks, and the tone's amplitude."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 8 or not np.all(np.isfinite(v)):
        raise MeasureError("the tone needs at least eight finite samples")
    if t[-1] - t[0] < 2 / frequency:
        raise MeasureError("the tone's window spans less than two periods")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * t), np.sin(omega * t), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(basis, v, rcond=None)
    period = 1 / frequency
    peak = (np.arctan2(b, a) / omega) % period
    peak += np.ceil((earliest - peak) / period) * period
    return float(peak), float(np.hypot(a, b))


def leak_phase(corner):
    """Way 0's first edge for the 1010 die, so that every way samples the far end's
    tone where it peaks at the bank: the front end alone with the short on, into the
    bank's load, from the same far end. Returns (edge0, the tone's amplitude)."""
    name = "offset_phase"
    lines = [spicerun.preamble(corner, name)]
    lines += blocks._ip_supplies()
    lines += far_end_lines("1010", PHASE_STOP)
    lines.append("Xfront padp padn chi ibias outp outn vbn_dac vcas vdd_ip 0 rx_front")
    lines += characterise.bank_load(corner)
    lines.append(".options klu")
    lines.append(f".tran {blocks.TSTEP_LINE:.3g} {PHASE_STOP:.6g} 0 {blocks.TSTEP_LINE:.3g}")
    lines += [".control", "run", f"wrdata {name}.txt v(outp) v(outn)", *spicerun.ENDING, ".endc", ".end"]
    spicerun.run_line_deck(corner, name, "\n".join(lines) + "\n", blocks.TSTEP_LINE, blocks.TSTEP_RETRY)
    t, vectors = measure.read_wrdata(corner.folder / f"{name}.txt", ["p", "n"])
    window = t >= PHASE_STOP - PHASE_WINDOW
    peak, amplitude = peak_instant(t[window], (vectors["p"] - vectors["n"])[window], TONE, SETTLE_1010 + APERTURE)
    return peak - APERTURE, amplitude


# ---- the residual on the bank ----------------------------------------------------------
#
# Each slicer's threshold at its zero code, on the bank deck with its own clean
# differential input. The bisection is centred on what the slicer's way saw during
# calibration, where the search should have put the threshold; a threshold outside
# that bracket is searched again over the whole reach.

RESIDUAL_HALF = 8e-3
RESIDUAL_STEPS = 6
WIDE_STEPS = 12


def residuals(corner, calibration):
    """Thresholds (V) of a die's slicers at their zero codes, and the bank trials spent."""
    dvt = blocks.mismatch(calibration.seed)
    center = np.repeat(np.mean(calibration.bank, axis=0), NCMP)
    name = f"r{calibration.seed}"
    try:
        found = sar.input_search(corner, name, calibration.zero, dvt, center, RESIDUAL_HALF, RESIDUAL_STEPS)
        return found, RESIDUAL_STEPS + 1
    except MeasureError as error:
        print(f"die {calibration.seed}: {error}; searching again over +-{blocks.VTH_BRACKET * 1e3:.0f} mV")
    found = sar.input_search(corner, name + "w", calibration.zero, dvt, np.zeros(NSLICE), blocks.VTH_BRACKET,
                             WIDE_STEPS)
    return found, RESIDUAL_STEPS + 1 + WIDE_STEPS + 1


def worst(by_die):
    """(die, slicer, threshold) of the largest |threshold| over {die: thresholds}. A
    missing or NaN threshold is an error."""
    if not by_die:
        raise MeasureError("no die has a residual")
    best = None
    for die, values in by_die.items():
        values = np.asarray(values, float)
        if values.shape != (NSLICE,) or not np.all(np.isfinite(values)):
            raise MeasureError(f"die {die}: a residual is missing or NaN")
        i = int(np.argmax(np.abs(values)))
        if best is None or abs(values[i]) > abs(best[2]):
            best = (die, i, float(values[i]))
    return best


# ---- the bench --------------------------------------------------------------------------

def report(corner, calibrations, found, edge0, tone):
    print(f"offset bench at corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C")
    print(f"search: offset_cal's model, one run a step ({TRIALS} trials, the first a warm-up), codes held,"
          f" cal_en high; way 0's first edge at {FIRST_EDGE * 1e12:.0f} ps, the 1010 die's at {edge0 * 1e12:.1f} ps"
          f" (its tone at the bank {tone * 1e3:.4f} mV in the front end's own run)")
    for cal in calibrations:
        dvt = blocks.mismatch(cal.seed)
        print(f"die {cal.seed}, far end {cal.far_end}: {cal.runs} runs"
              + (f", FAILED: {cal.failure}" if cal.failure else ""))
        ways = " ".join(f"w{w} {np.mean(cal.bank[:, w]) * 1e3:+.3f}" for w in range(NWAY))
        print(f"  bank input at the sampling instants during calibration, mV: {ways};"
              f" common mode {np.mean(cal.common):.4f} V")
        print("  slice  offset_drawn_mV  zero_code  residual_mV")
        for i in range(NSLICE):
            zero = f"{codes.text(cal.zero[i]):>4}" if cal.zero is not None else "   -"
            residual = f"{found[cal.seed][i] * 1e3:+7.2f}" if cal.seed in found else "      -"
            print(f"  {blocks.slice_name(i)}  {(dvt[i, 0] - dvt[i, 1]) * 1e3:+7.2f}  {zero}  {residual}")
        steps = " ".join("".join(str(int(b)) for b in bits) for bits in cal.decided)
        print(f"  decisions a step, w0k0 first: {steps}")


def main(argv):
    seeds = [int(arg) for arg in argv[1:]]
    dies = [(seed, far_end) for seed, far_end in DIES if not seeds or seed in seeds]
    if len(dies) != len(seeds or DIES):
        print(f"usage: python -m model.offset [{' '.join(str(seed) for seed, _ in DIES)}]", file=sys.stderr)
        return 2
    corner = spicerun.corner_from_env()

    start = operating_point(corner)
    edge0, tone = FIRST_EDGE, 0.0
    if any(far_end == "1010" for _, far_end in dies):
        edge0, tone = leak_phase(corner)
    with ThreadPoolExecutor(max_workers=len(dies)) as pool:
        futures = [pool.submit(calibrate, corner, seed, far_end, edge0 if far_end == "1010" else FIRST_EDGE, start)
                   for seed, far_end in dies]
        calibrations = [future.result() for future in futures]
    search_cpu = cpu_seconds()

    found, residual_trials = {}, 0
    for cal in calibrations:
        if cal.zero is not None:
            found[cal.seed], trials = residuals(corner, cal)
            residual_trials += trials
    report(corner, calibrations, found, edge0, tone)

    runs = sum(cal.runs for cal in calibrations)
    print(f"search_runs = {runs}")
    print(f"search_trials = {runs * TRIALS}")
    print(f"residual_trials = {residual_trials}")
    print(f"search_cpu_min = {search_cpu / 60:.2f}")
    for cal in calibrations:
        print(f"cal_input_die{cal.seed}_mv = {np.max(np.abs(cal.bank)) * 1e3:.3f}")
    for seed, values in found.items():
        die, i, value = worst({seed: values})
        print(f"residual_die{seed}_mv = {abs(value) * 1e3:.2f}")
        print(f"  worst of die {seed}: {blocks.slice_name(i)} at {value * 1e3:+.2f} mV")
    failures = [cal.failure for cal in calibrations if cal.failure]
    if not failures:
        die, i, value = worst(found)
        print(f"worst comparator: {blocks.slice_name(i)} of die {die}, {value * 1e3:+.2f} mV")
        print(f"residual_mv = {abs(value) * 1e3:.2f}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    for failure in failures:
        print(f"offset bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, RuntimeError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_seconds() / 60:.2f}")
        sys.exit(1)
