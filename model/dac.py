"""The references as thresholds on their comparators: `python -m model.dac` (bench
`dac`), `python -m model.dac full` (bench `dac_full`, make dac-full) and `python -m
model.dac ends` (bench `dac_ends`, make dac-ends).

Each threshold is bisected directly on a comparator of the bank at a fixed code.
The searches are packed into bank runs of whole ways, any slot carrying any
comparator's mismatch at any code.
"""

import dataclasses
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, sar, spicerun
from .blocks import NCMP, NSLICE, NWAY, VTH_BRACKET
from .characterise import cpu_seconds
from .measure import MeasureError

FULL_SCALE = 63
CARRIES = ((0, 1), (3, 4), (7, 8), (15, 16), (31, 32), (47, 48), (62, 63))
LSB_PLAN = 3.35e-3
FAILING = 999.0                # printed for a figure that has no value (a reference that does not rise)

# Two warm-up trials: from 2 to 16 every threshold of a run at tt came out the same
# but where one near-threshold decision went the other way (0.05 to 0.3 mV), and
# after one a -0 of the first trial moved 0.25 mV.
WARMUP = 2

# searches, (half-width V, searched trials) about their predictions: +-63 first at
# LSB_PLAN a code from the offset drawn, wide enough for a step 38 % off the plan,
# resolved to 0.16 mV since they only place the searches after them; then every
# carry code about the line from the offset to +-63 (the rebuilt DAC's mid codes lay
# 6 to 8 mV under it at tt), and the other comparators' +-63
END_HALF = 80e-3
FIRST_STEPS = 9
# wide enough for the memory band: the plain +-63 that place them read up to 3.5 mV off
# the carries' forced ones at ss (a 4 mV half-width, tried on 6a38992, sent ss's +-62/63 to the
# whole bracket)
CARRY_HALF = 8e-3
# the mid codes' distance under the line from the offset to +-63 at 31/32, as a
# parabola in the magnitude: with the code units on a shared source resistor
# (ref_dac7) they lie about 1 mV over the line at tt and ss and 3.5 mV over it at ff
# (CI 2d8d4ef), so the searches are placed 1 mV over it
BOW = -1.0e-3
REACH_HALF = 12e-3
# The comparator remembers its last decision over a band that grows with the code
# (0.5 mV at 0 and about 2 mV at 32 at tt), and a plain bisection lands anywhere in
# it, so a carry's two searches could part by up to twice the band. Every searched
# trial of a carry therefore follows one forced to a 1: six searched trials in a
# run of twelve, 0.13 mV about the bowed line. The other comparators' +-63 share
# those runs.
CARRY_HISTORY = 1
CARRY_STEPS = 12
MEMORY_HALF = 2e-3              # the band reached past 0.8 mV at ss
WHOLE = (VTH_BRACKET, 13)
REPEAT_SHIFT = 1 / 3           # of the half-width: a repeat's center moves this far, so it takes another path

# the DAC's own mismatch (make dac-full): the input pair's per-fin sigma
DAC_SIGMA = 18.4e-3
DAC_SEEDS = (20271, 20272, 20273)


# codes as 7-bit words, s m5..m0

def word(negative, magnitude):
    return 64 * int(negative) + magnitude


def label(code):
    return f"{'-' if code & 64 else '+'}{code & 63}"


def value(code):
    """A word's signed value in codes, -0 and +0 both at zero."""
    return -float(code & 63) if code & 64 else float(code & 63)


def rank(code):
    """Position along the reference, -63 first, then -0, +0, .. +63."""
    return 63 - (code & 63) if code & 64 else 64 + (code & 63)


PLUS_0, MINUS_0 = word(0, 0), word(1, 0)
PLUS_63, MINUS_63 = word(0, FULL_SCALE), word(1, FULL_SCALE)
CARRY_CODES = sorted({word(s, m) for pair in CARRIES for m in pair for s in (0, 1)}, key=rank)

# steps between adjacent codes, each (lower, upper) along the reference
STEPS = sorted([(word(1, b), word(1, a)) for a, b in CARRIES] + [(MINUS_0, PLUS_0)]
               + [(word(0, a), word(0, b)) for a, b in CARRIES], key=lambda pair: rank(pair[0]))


# figures

@dataclasses.dataclass
class Threshold:
    value: float               # V, differential at the comparator's input
    resolution: float          # V, half the last bracket
    end: int = 0               # -1 or +1 where the bracket's end was reached (value then reads that end)


def threshold(found, comparator, code):
    got = found.get((comparator, code))
    if got is None:
        raise MeasureError(f"no threshold of {blocks.slice_name(comparator)} at {label(code)}")
    if not (math.isfinite(got.value) and math.isfinite(got.resolution) and got.resolution >= 0):
        raise MeasureError(f"the threshold of {blocks.slice_name(comparator)} at {label(code)} is "
                           f"{got.value} with a resolution of {got.resolution}")
    return got


def carry_steps(found, comparator):
    """(lower, upper, step V, tolerance V) of each carry step of one comparator; the
    tolerance is the two resolutions together, beyond which the brackets part."""
    steps = []
    for lower, upper in STEPS:
        below, above = threshold(found, comparator, lower), threshold(found, comparator, upper)
        steps.append((lower, upper, above.value - below.value, below.resolution + above.resolution))
    return steps


def lsb_of(found, comparator):
    return (threshold(found, comparator, PLUS_63).value - threshold(found, comparator, MINUS_63).value) / (2 * FULL_SCALE)


def figures(found, carriers, comparators=range(NSLICE)):
    """The reference's figures from thresholds found[(comparator, code)]: the reach and
    mean step over `comparators` from their +-63, steps, reversals and INL over the
    carry codes of `carriers`. Returns (figures, worst), worst naming the comparator
    and codes behind each figure."""
    comparators, carriers = list(comparators), list(carriers)
    out, worst = {}, {}

    # reach from 0 V, offset included
    reach = [(min(threshold(found, i, PLUS_63).value, -threshold(found, i, MINUS_63).value), i) for i in comparators]
    least, i = min(reach, key=lambda m: m[0])
    out["range_mv"] = least * 1e3
    side = "+63" if threshold(found, i, PLUS_63).value <= -threshold(found, i, MINUS_63).value else "-63"
    worst["range_mv"] = f"{blocks.slice_name(i)} at {side}"

    # steps and reversals
    steps = [(i, *step) for i in carriers for step in carry_steps(found, i)]
    against = [(i, lower, upper) for i, lower, upper, step, tolerance in steps if step < -tolerance]
    out["reversals"] = len(against)
    worst["reversals"] = ", ".join(f"{blocks.slice_name(i)} {label(lower)} to {label(upper)}"
                                   for i, lower, upper in against) or "none"
    i, lower, upper, step, _ = max(steps, key=lambda s: abs(s[3]))
    out["step_mv"] = abs(step) * 1e3
    worst["step_mv"] = f"{blocks.slice_name(i)} {label(lower)} to {label(upper)}"
    i, lower, upper, step, _ = min(steps, key=lambda s: s[3])
    out["min_step_mv"] = step * 1e3
    worst["min_step_mv"] = f"{blocks.slice_name(i)} {label(lower)} to {label(upper)}"

    # mean step over the 20
    lsb = {i: lsb_of(found, i) for i in comparators}
    out["lsb_mv"] = float(np.mean(list(lsb.values()))) * 1e3
    low, high = min(lsb, key=lsb.get), max(lsb, key=lsb.get)
    out["lsb_min_mv"], out["lsb_max_mv"] = lsb[low] * 1e3, lsb[high] * 1e3
    worst["lsb_min_mv"], worst["lsb_max_mv"] = blocks.slice_name(low), blocks.slice_name(high)

    falling = [i for i in comparators if lsb[i] <= 0]
    if falling:
        out["inl_lsb"] = out["step_match_pct"] = FAILING
        names = ", ".join(blocks.slice_name(i) for i in falling)
        worst["inl_lsb"] = worst["step_match_pct"] = f"{names}: threshold at +63 not above -63, printed as {FAILING:g}"
        return out, worst

    # endpoint INL at the searched codes
    inl = []
    for i in carriers:
        bottom = threshold(found, i, MINUS_63).value
        for code in CARRY_CODES:
            line = bottom + lsb[i] * (value(code) + FULL_SCALE)
            inl.append((abs(threshold(found, i, code).value - line) / lsb[i], i, code))
    deviation, i, code = max(inl, key=lambda m: m[0])
    out["inl_lsb"] = deviation
    worst["inl_lsb"] = f"{blocks.slice_name(i)} at {label(code)}"

    # E against each S of its way
    match = []
    for w in range(NWAY):
        error = w * NCMP + NCMP - 1
        for k in range(NCMP - 1):
            speculative = w * NCMP + k
            if error in lsb and speculative in lsb:
                match.append((abs(lsb[error] / lsb[speculative] - 1) * 100, w, error, speculative))
    if not match:
        raise MeasureError("no way has its error comparator and a speculative one among the comparators")
    pct, w, error, speculative = max(match, key=lambda m: m[0])
    out["step_match_pct"] = pct
    worst["step_match_pct"] = f"way {w}: E {blocks.slice_name(error)} against {blocks.slice_name(speculative)}"
    return out, worst


# which comparators

def offsets(dvt):
    """Each comparator's offset, about dvtn - dvtp: a positive delvtrand strengthens its
    device, on inn raising the threshold and on inp lowering it."""
    dvt = np.asarray(dvt, float)
    if dvt.ndim != 2 or dvt.shape[1] != 2 or dvt.shape[0] < 3 or not np.all(np.isfinite(dvt)):
        raise MeasureError(f"a mismatch draw is (comparators, 2) finite values, not {dvt.shape}")
    return dvt[:, 1] - dvt[:, 0]


def carry_comparators(dvt):
    """The comparators with the most positive, the most negative and the smallest offset."""
    offset = offsets(dvt)
    highest, lowest = int(np.argmax(offset)), int(np.argmin(offset))
    rest = [i for i in range(len(offset)) if i not in (highest, lowest)]
    return highest, lowest, min(rest, key=lambda i: abs(offset[i]))


def spread(dvt, chosen, count):
    """`count` more comparators, each the farthest in (dvtp, dvtn) from those chosen
    before it, for a fit over the draw."""
    dvt = np.asarray(dvt, float)
    chosen = list(chosen)
    added = []
    for _ in range(count):
        rest = [i for i in range(len(dvt)) if i not in chosen]
        far = max(rest, key=lambda i: min(np.hypot(*(dvt[i] - dvt[j])) for j in chosen))
        chosen.append(far)
        added.append(far)
    return added


# predictions

def fit_ends(found, dvt, measured, wanted):
    """Predicted {(comparator, +-63): V} of `wanted` from a fit, linear in dvtp and
    dvtn, through the comparators `measured`."""
    dvt = np.asarray(dvt, float)
    basis = np.column_stack([np.ones(len(measured)), dvt[measured]])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("the comparators measured at +-63 do not span the draw for a fit")
    predicted = {}
    for code in (PLUS_63, MINUS_63):
        known = np.array([threshold(found, i, code).value for i in measured])
        coefficients = np.linalg.lstsq(basis, known, rcond=None)[0]
        for i in wanted:
            predicted[(i, code)] = float(np.array([1.0, *dvt[i]]) @ coefficients)
    return predicted


# searches and runs

# A threshold moves with the codes of the other DACs on its deck's bias, about 7 mV
# at +63 between eight neighbours at 0 and at +63 at tt: both codes of a carry share
# a deck, and the searches go in order of magnitude so that a deck's codes lie close.
DECK = NSLICE // 2


@dataclasses.dataclass(frozen=True)
class Search:
    comparator: int
    code: int
    center: float
    half: float
    case: int = 0              # 0 the DAC as drawn, k its copy with the k-th seed's mismatch (make dac-full)
    history: int = -1          # 0 or 1: each searched trial follows one forced to that decision
    repeat: bool = False       # filling a way: another path to a search of its deck, kept out of the figures
    memory: bool = False       # one of the pair that bounds the comparator's memory, kept out of the figures


def fill(deck):
    """A deck with its last way filled by repeats of its plain searches, each center
    moved by REPEAT_SHIFT of its half-width."""
    plain = [s for s in deck if not s.memory]
    if not plain:
        raise MeasureError("a deck of memory searches alone has nothing to repeat to fill its way")
    deck = list(deck)
    k = 0
    while len(deck) % NCMP:
        s = plain[k % len(plain)]
        deck.append(dataclasses.replace(s, center=s.center + REPEAT_SHIFT * s.half, repeat=True))
        k += 1
    return deck


def pack(groups):
    """Runs of one or two decks of at most DECK slots, whole ways each. The groups of
    searches are placed in order, each within one deck: a deck takes the next group
    that fits, and one that no group fits is filled with repeats."""
    groups = [list(group) for group in groups if group]
    if any(len(group) > DECK for group in groups):
        raise MeasureError(f"a group of searches is larger than a deck of {DECK}")
    decks = []
    while groups:
        deck = []
        for group in list(groups):
            if len(deck) + len(group) <= DECK:
                deck += group
                groups.remove(group)
        decks.append(fill(deck))
    return [decks[k:k + 2] for k in range(0, len(decks), 2)]


def slot_arrays(run, dvt):
    """run_search's slots and per-slot arrays (20,) for a run's decks, deck k from slot
    k * DECK, unused slots at +0."""
    slots = {k * DECK + j: s for k, deck in enumerate(run) for j, s in enumerate(deck)}
    codes, center, half = np.full(NSLICE, PLUS_0), np.zeros(NSLICE), np.ones(NSLICE)
    history = np.full(NSLICE, -1)
    mismatch = np.zeros((NSLICE, 2))
    for k, s in slots.items():
        codes[k], center[k], half[k], history[k] = s.code, s.center, s.half, s.history
        mismatch[k] = dvt[s.comparator]
    return slots, codes, mismatch, center, half, history


def where(search):
    return f"{blocks.slice_name(search.comparator)} at {label(search.code)}" + (
        f" (seed case {search.case})" if search.case else "")


class Measurement:
    """The searches of one bench run and what they found."""

    def __init__(self, corner, dvt, cells=None, workers=1):
        self.corner, self.dvt, self.cells, self.workers = corner, np.asarray(dvt, float), cells, workers
        self.found = {}        # (case, comparator, code) -> Threshold
        self.repeats = []      # (repeat, its Threshold, the search's Threshold)
        self.memory = {}       # history -> (Search, Threshold)
        self.widened = []      # (Search, Threshold) searched again over the whole bracket
        self.lost = []         # why a search was taken again on another path
        self.runs = self.trials = 0

    def run(self, name, run, steps):
        """(search, Threshold or None, why it was lost) for each slot of one bank run."""
        slots, codes, mismatch, center, half, history = slot_arrays(run, self.dvt)
        names, library = None, {}
        if self.cells:
            names = [None] * NSLICE
            for k, s in slots.items():
                if s.case:
                    names[k], library[names[k]] = self.cells(s.case, s.comparator)
        lost = {}
        try:
            got = sar.run_search(self.corner, name, codes, mismatch, center, half, steps, list(slots), WARMUP,
                                 history, names, [line for lines in library.values() for line in lines], lost)
        except MeasureError as error:
            legend = ", ".join(f"{blocks.slice_name(k)} {where(s)}" for k, s in slots.items())
            raise MeasureError(f"{error} (slots of {name}: {legend})") from None
        taken = []
        for k, s in slots.items():
            if k in lost:
                taken.append((s, None, f"{lost[k]}, slot {blocks.slice_name(k)} holding {where(s)}"))
                continue
            count = steps if s.history < 0 else sar.forced_steps(steps)
            taken.append((s, Threshold(float(got.found[k]), float(sar.resolution(s.half, count)), int(got.end[k])), None))
        return taken

    def place(self, name, groups, steps):
        """Run the groups and keep what they found. Returns the searches lost {search:
        why} and the plain ones that reached an end of their bracket."""
        lost, ends = {}, []
        runs = pack(groups)
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            results = list(pool.map(lambda k: self.run(f"{name}{k}", runs[k], steps), range(len(runs))))
        self.runs += len(runs)
        self.trials += len(runs) * (WARMUP + steps)
        for taken in results:
            for s, got, why in taken:
                if got is None:
                    if not s.repeat:
                        lost[s] = why
                elif s.repeat:
                    self.repeats.append((s, got, None))
                elif s.memory:
                    self.memory[s.history] = (s, got)
                else:
                    self.found[(s.case, s.comparator, s.code)] = got
                    if got.end:
                        ends.append(s)
        return lost, ends

    def attempt(self, name, groups, steps):
        """place(), and once more on other paths for the groups that lost a search, their
        centers moved by REPEAT_SHIFT of the half-width. Returns the plain searches that
        reached an end of their bracket."""
        lost, ends = self.place(name, groups, steps)
        if not lost:
            return ends
        self.lost += list(lost.values())
        again = [[dataclasses.replace(s, center=s.center + REPEAT_SHIFT * s.half) for s in group]
                 for group in groups if any(s in lost for s in group)]
        taken = {(s.case, s.comparator, s.code) for group in again for s in group}
        still, more = self.place(f"{name}r", again, steps)
        if still:
            raise MeasureError("searches lost their schedule on two paths: " + "; ".join(still.values()))
        return [s for s in ends if (s.case, s.comparator, s.code) not in taken] + more

    def search(self, name, groups, steps):
        """Every group of searches, packed into runs; a search that reached an end of its
        bracket is searched again about 0 V over the whole bracket, in groups as before, and
        plainly: a forced trial's 25 mV cannot reach across the whole bracket."""
        groups = [list(group) for group in groups if group]
        ends = self.attempt(name, groups, steps)
        narrow = {(s.case, s.comparator, s.code) for s in ends if s.half < WHOLE[0]}
        again = [[dataclasses.replace(s, center=0.0, half=WHOLE[0], history=-1) for s in group
                  if (s.case, s.comparator, s.code) in narrow and not s.memory] for group in groups]
        self.attempt(f"{name}w", again, WHOLE[1])
        for s in (s for group in again for s in group):
            self.widened.append((s, self.found[(s.case, s.comparator, s.code)]))
        self.repeats = [(s, got, first or self.found[(s.case, s.comparator, s.code)]) for s, got, first in self.repeats]

    def case(self, case):
        """found[(comparator, code)] of one case."""
        return {(i, code): got for (c, i, code), got in self.found.items() if c == case}


def end_searches(dvt, comparators, case=0):
    """+-63 of each comparator about its offset and LSB_PLAN a code, a pair a group."""
    offset = offsets(dvt)
    return [[Search(i, PLUS_63, offset[i] + FULL_SCALE * LSB_PLAN, END_HALF, case),
             Search(i, MINUS_63, offset[i] - FULL_SCALE * LSB_PLAN, END_HALF, case)] for i in comparators]


def carry_groups(dvt, ends, comparators, case=0, history=-1):
    """Groups of searches of every carry code of `comparators`, about the line from the
    offset to each side's +-63 in `ends`: -1, -0, +0 and +1 together, then each carry's
    two codes on either side, in order of magnitude. With a history, every searched
    trial follows one forced to that decision."""
    offset = offsets(dvt)

    def about(i, code):
        end = threshold(ends, i, word(bool(code & 64), FULL_SCALE)).value
        share = (code & 63) / FULL_SCALE
        bow = np.sign(end - offset[i]) * BOW * 4 * share * (1 - share)
        return Search(i, code, offset[i] + (end - offset[i]) * share - bow, CARRY_HALF, case, history)

    groups = [[about(i, code) for code in (word(1, 1), MINUS_0, PLUS_0, word(0, 1))] for i in comparators]
    for a, b in CARRIES[1:]:
        groups += [[about(i, word(s, a)), about(i, word(s, b))] for i in comparators for s in (0, 1)]
    return groups


def reach_groups(predicted, comparators, case=0):
    """+-63 of `comparators` about their predictions, a pair a group."""
    return [[Search(i, code, predicted[(i, code)], REACH_HALF, case) for code in (PLUS_63, MINUS_63)]
            for i in comparators]


def memory_group(ends, comparator, code=PLUS_63):
    """One comparator's threshold after forced 1s and after forced 0s, about `ends`."""
    center = threshold(ends, comparator, code).value
    return [Search(comparator, code, center, MEMORY_HALF, history=h, memory=True) for h in (1, 0)]


# the DAC's own mismatch

def subcircuit(text, cell):
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError(f"no subcircuit {cell} to copy")
    return re.sub(r"\n\+", " ", found.group(0)).splitlines()


def mismatched_cell(netlist, cell, name, rng, sigma):
    """The subcircuit `cell` of a netlist as `name`, each device given a fixed delvtrand
    drawn from rng at sigma / sqrt(nfin), in the order of the netlist."""
    lines = []
    for line in subcircuit(netlist, cell):
        if line.lower().startswith(".subckt"):
            line = re.sub(rf"(?i)^\.subckt\s+{cell}\b", f".subckt {name}", line)
        elif line.lower().startswith(".ends"):
            line = f".ends {name}"
        elif line[:1].lower() == "n":
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins or "delvtrand" in line.lower():
                raise MeasureError(f"{cell}: a device without a fin count or with a delvtrand of its own: {line}")
            line += f" delvtrand={rng.normal(0.0, sigma / math.sqrt(int(fins.group(1)))):.6g}"
        lines.append(line)
    return lines


def slicer_copy(text, name, dac):
    """spice/slicer.sp's slicer as `name`, its reference DAC the subcircuit `dac`."""
    lines, replaced = [], 0
    for line in subcircuit(text, "slicer"):
        if line.lower().startswith(".subckt"):
            line = re.sub(r"(?i)^\.subckt\s+slicer\b", f".subckt {name}", line)
        elif line.lower().startswith(".ends"):
            line = f".ends {name}"
        elif re.match(r"(?i)^x\S*\s.*\bref_dac7\b", line):
            line = re.sub(r"\bref_dac7\b", dac, line)
            replaced += 1
        lines.append(line)
    if replaced != 1:
        raise MeasureError(f"the slicer does not hold one instance of ref_dac7 to replace by {dac}")
    return lines


class DacMismatch:
    """Per-comparator copies of the slicer whose DACs carry a seed's draw: case k is
    DAC_SEEDS[k - 1], each of the 20 slicers with its own draw."""

    def __init__(self, netlist, slicer, seeds=DAC_SEEDS, sigma=DAC_SIGMA):
        self.cells = {}
        for case, seed in enumerate(seeds, start=1):
            rng = np.random.default_rng(seed)
            for i in range(NSLICE):
                dac = f"ref_dac7_m{case}_{i}"
                name = f"slicer_m{case}_{i}"
                self.cells[(case, i)] = (name, mismatched_cell(netlist, "ref_dac7", dac, rng, sigma)
                                         + slicer_copy(slicer, name, dac))

    def __call__(self, case, comparator):
        return self.cells[(case, comparator)]


# printing

def method_lines(measurement):
    lines = [f"method: bisection in one bank run about a prediction, after {WARMUP} warm-up trials, "
             f"{measurement.runs} runs and {measurement.trials} trials of the bank"]
    resolution = sorted({round(got.resolution * 1e6, 1) for got in measurement.found.values()})
    lines.append(f"  resolution (half the last bracket) {resolution[0] / 1e3:.3f} to {resolution[-1] / 1e3:.3f} mV")
    if set(measurement.memory) == {0, 1}:
        (search, one), (_, zero) = measurement.memory[1], measurement.memory[0]
        plain = measurement.found.get((search.case, search.comparator, search.code))
        band = abs(one.value - zero.value)
        lines.append(f"  memory band {band * 1e3:.3f} mV: {where(search)} reads "
                     f"{one.value * 1e3:+.3f} mV with every trial after a 1 and {zero.value * 1e3:+.3f} mV after a 0 "
                     f"(forced {sar.FORCE * 1e3:.0f} mV past its level, resolution {one.resolution * 1e3:.3f} mV)"
                     + (f", {plain.value * 1e3:+.3f} mV by plain bisection" if plain else ""))
        for h, (_, got) in measurement.memory.items():
            if got.end:
                lines.append(f"  the memory search after {h}s reached the end of its {MEMORY_HALF * 1e3:.1f} mV bracket: "
                             "the band is a bound")
    else:
        lines.append("  memory band not measured in this run")
    if measurement.repeats:
        differences = [(abs(got.value - first.value), s) for s, got, first in measurement.repeats if not got.end]
        if differences:
            most, s = max(differences, key=lambda d: d[0])
            lines.append(f"  {len(differences)} searches repeated on another path to fill a way: the widest difference "
                         f"{most * 1e3:.3f} mV ({where(s)})")
    for why in measurement.lost:
        lines.append(f"  {why}: its group searched again on another path")
    for s, got in measurement.widened:
        lines.append(f"  {where(s)} lay beyond its bracket and was searched again, plainly, over +-{WHOLE[0] * 1e3:.0f} mV: "
                     f"{got.value * 1e3:+.3f} mV")
    for s, got in measurement.widened:
        if got.end:
            edge = "upper" if got.end > 0 else "lower"
            lines.append(f"  {where(s)}: beyond the {edge} end of the whole bracket, counted at {got.value * 1e3:+.1f} mV: "
                         "the figures through it are bounds")
    return lines


def carry_table(found, carriers):
    """Thresholds (mV) of the carry comparators at the carry codes, each carry step beside its upper code."""
    steps = {(i, upper): step for i in carriers for _, upper, step, _ in carry_steps(found, i)}
    lines = ["  code" + "".join(f"  {blocks.slice_name(i):>9}  {'step':>6}" for i in carriers)]
    for code in CARRY_CODES:
        row = f"  {label(code):>4}"
        for i in carriers:
            step = steps.get((i, code))
            row += f"  {threshold(found, i, code).value * 1e3:+9.3f}  " + (f"{step * 1e3:6.3f}" if step is not None else " " * 6)
        lines.append(row)
    return lines


def ends_table(found, dvt, carriers):
    offset = offsets(dvt)
    lines = ["  comparator  offset     -63       +63     lsb"]
    for i in range(NSLICE):
        mark = "  carries" if i in carriers else ""
        lines.append(f"  {blocks.slice_name(i):>10}  {offset[i] * 1e3:+6.2f}  {threshold(found, i, MINUS_63).value * 1e3:+8.2f}  "
                     f"{threshold(found, i, PLUS_63).value * 1e3:+8.2f}  {lsb_of(found, i) * 1e3:.4f}{mark}")
    return lines


FORMATS = {"range_mv": "{:.2f}", "reversals": "{:d}", "step_mv": "{:.3f}", "min_step_mv": "{:.3f}",
           "lsb_mv": "{:.4f}", "lsb_min_mv": "{:.4f}", "lsb_max_mv": "{:.4f}", "inl_lsb": "{:.3f}",
           "step_match_pct": "{:.3f}"}


def figure_lines(figure, worst):
    """The worst of each figure, then the figures as `name = value`."""
    lines = [f"  worst {name}: {worst[name]}" for name in FORMATS if name in worst]
    return lines, [f"{name} = {form.format(figure[name])}" for name, form in FORMATS.items()]


# the benches

def bench(corner):
    dvt = blocks.mismatch()
    offset = offsets(dvt)
    carriers = carry_comparators(dvt)
    fitted = spread(dvt, carriers, 2)
    rest = [i for i in range(NSLICE) if i not in carriers]
    measurement = Measurement(corner, dvt)

    # +-63 of a few, to predict the rest from
    measurement.search("ends", end_searches(dvt, list(carriers) + fitted), FIRST_STEPS)
    ends = measurement.case(0)
    predicted = fit_ends(ends, dvt, list(carriers) + fitted, rest)
    predicted.update({key: got.value for key, got in ends.items()})

    measurement.found.clear()
    groups = carry_groups(dvt, ends, carriers, history=CARRY_HISTORY) + reach_groups(predicted, rest)
    measurement.search("codes", groups + [memory_group(ends, carriers[2])], CARRY_STEPS)
    found = measurement.case(0)
    figure, worst = figures(found, carriers)

    print(f"dac at corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C")
    print(f"the lane's mismatch draw (seed {blocks.MISMATCH_SEED}, delvtrand sigma {blocks.MISMATCH_SIGMA * 1e3:.1f} mV "
          "on each input device), offset taken as dvtn - dvtp")
    roles = ("the most positive offset", "the most negative", "the smallest")
    print("carries searched on " + ", ".join(f"{blocks.slice_name(i)} ({offset[i] * 1e3:+.2f} mV, {role})"
                                             for i, role in zip(carriers, roles)) + "; +-63 on all 20")
    missed = max(abs(found[key].value - predicted[key]) for key in predicted if key[0] not in fitted + list(carriers))
    print(f"+-63 of the other {len(rest) - len(fitted)} predicted by a fit in dvtp and dvtn through "
          f"{', '.join(blocks.slice_name(i) for i in list(carriers) + fitted)}: widest miss {missed * 1e3:.2f} mV")
    print("each deck of 10 on its own bias holds codes of about one magnitude, both codes of a carry in one deck; "
          "+-63 of the 20 are searched beside other codes at +-62 and +-63")
    print("\n".join(method_lines(measurement)))
    print("thresholds of the carry comparators (mV), each carry step beside its upper code:")
    print("\n".join(carry_table(found, carriers)))
    print("+-63 of the 20 (mV):")
    print("\n".join(ends_table(found, dvt, carriers)))
    worst_lines, values = figure_lines(figure, worst)
    print("\n".join(worst_lines))
    print("\n".join(values))
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


def full(corner):
    dvt = blocks.mismatch()
    everyone = list(range(NSLICE))
    cases = range(len(DAC_SEEDS) + 1)
    mismatch = DacMismatch(corner.netlist.read_text(), (spicerun.ROOT / "spice" / "slicer.sp").read_text())
    measurement = Measurement(corner, dvt, mismatch, workers=int(os.environ.get("DAC_FULL_WORKERS", "1")))

    measurement.search("ends", [group for case in cases for group in end_searches(dvt, everyone, case)], FIRST_STEPS)
    ends = {case: measurement.case(case) for case in cases}
    groups = [memory_group(ends[0], carry_comparators(dvt)[2])]
    groups += [group for case in cases for group in carry_groups(dvt, ends[case], everyone, case, CARRY_HISTORY)]
    measurement.found.clear()
    measurement.search("codes", groups, CARRY_STEPS)

    print(f"dac_full at corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C")
    print(f"every carry of the 20 comparators of the lane's mismatch draw (seed {blocks.MISMATCH_SEED}), first on the "
          f"DAC as drawn, then with delvtrand on every device of each ref_dac7 at {DAC_SIGMA * 1e3:.1f} mV / sqrt(nfin), "
          f"seeds {', '.join(str(seed) for seed in DAC_SEEDS)}, each slicer with its own draw")
    print(f"{measurement.workers} bank runs at once")
    print("each deck of 10 on its own bias holds codes of about one magnitude, both codes of a carry in one deck")
    print("\n".join(method_lines(measurement)))
    figure, worst = figures(measurement.case(0), everyone)
    print("the DAC as drawn, thresholds (mV) with each carry step beside its upper code:")
    for w in range(NWAY):
        print("\n".join(carry_table(measurement.case(0), everyone[w * NCMP:(w + 1) * NCMP])))
    worst_lines, values = figure_lines(figure, worst)
    print("\n".join(worst_lines))
    print("\n".join(values))
    for case, seed in enumerate(DAC_SEEDS, start=1):
        figure, worst = figures(measurement.case(case), everyone)
        print(f"seed {seed}: {figure['reversals']} reversals ({worst['reversals']}), largest step "
              f"{figure['step_mv']:.3f} mV ({worst['step_mv']}), smallest carry step {figure['min_step_mv']:.3f} mV "
              f"({worst['min_step_mv']})")
        print(f"reversals_seed{seed} = {figure['reversals']}")
        print(f"step_mv_seed{seed} = {figure['step_mv']:.3f}")
        print(f"min_step_mv_seed{seed} = {figure['min_step_mv']:.3f}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


# The end steps of one nominal comparator on the whole bank's bias with the other 19
# at +0, as the references sit near zero once trained. The four end codes are first
# placed together, plainly, on four nominal comparators of one deck over +-60 to
# +-330 mV, so that a unit of half or of one and a half times the plan's is still
# placed; then each code is searched in a run of its own about that, every searched
# trial after one forced to a 1. The placing's neighbours at +-62/63 move a threshold
# about 0.85 mV each, well inside the forced search's bracket.
ENDS_CODES = (word(0, 62), PLUS_63, word(1, 62), MINUS_63)
ENDS_PLACE = (195e-3, 135e-3, 11)
ENDS_HALF = 8e-3
ENDS_STEPS = 16            # 8 searched, 0.031 mV


def end_figures(found):
    """(figures, worst) of one comparator's thresholds found[code] (Threshold) at
    ENDS_CODES: the larger end step, the reach from 0 V and any reversed end step."""
    for code in ENDS_CODES:
        got = found.get(code)
        if got is None or not (math.isfinite(got.value) and math.isfinite(got.resolution)):
            raise MeasureError(f"no threshold at {label(code)}")
        if got.end:
            raise MeasureError(f"the threshold at {label(code)} lies beyond its bracket")
    steps = [(word(0, 62), PLUS_63), (MINUS_63, word(1, 62))]
    rises = [(found[upper].value - found[lower].value, found[upper].resolution + found[lower].resolution, lower, upper)
             for lower, upper in steps]
    step, _, lower, upper = max(rises, key=lambda r: abs(r[0]))
    out = {"step_mv": abs(step) * 1e3, "reversals": sum(1 for r in rises if r[0] < -r[1])}
    worst = {"step_mv": f"{label(lower)} to {label(upper)}",
             "reversals": ", ".join(f"{label(r[2])} to {label(r[3])}" for r in rises if r[0] < -r[1]) or "none"}
    reach = [(found[PLUS_63].value, "+63"), (-found[MINUS_63].value, "-63")]
    out["range_mv"], worst["range_mv"] = min(reach)[0] * 1e3, f"at {min(reach)[1]}"
    return out, worst


def ends(corner):
    dvt = np.zeros((NSLICE, 2))
    comparator = 0
    center, half, steps = ENDS_PLACE
    placing = [w * NCMP for w in range(NWAY)]
    fields = np.full(NSLICE, PLUS_0)
    fields[placing] = ENDS_CODES
    centers = np.zeros(NSLICE)
    centers[placing] = [-center if code & 64 else center for code in ENDS_CODES]
    got = sar.bank_search(corner, "ends_place", fields, dvt, centers, half, steps, placing, WARMUP)
    sar.check_ends(got.found, got.end, "ends_place")
    placed = dict(zip(ENDS_CODES, got.found[placing]))

    history = np.full(NSLICE, -1)
    history[comparator] = 1

    def one(code):
        fields = np.full(NSLICE, PLUS_0)
        fields[comparator] = code
        centers = np.zeros(NSLICE)
        centers[comparator] = placed[code]
        got = sar.bank_search(corner, f"ends_{label(code).replace('+', 'p').replace('-', 'm')}", fields, dvt, centers,
                              ENDS_HALF, ENDS_STEPS, [comparator], WARMUP, history)
        count = sar.forced_steps(ENDS_STEPS)
        return code, Threshold(float(got.found[comparator]), float(sar.resolution(ENDS_HALF, count)),
                               int(got.end[comparator]))

    with ThreadPoolExecutor(max_workers=len(ENDS_CODES)) as pool:
        found = dict(pool.map(one, ENDS_CODES))
    figure, worst = end_figures(found)
    resolution = sar.resolution(ENDS_HALF, sar.forced_steps(ENDS_STEPS))

    print(f"dac_ends at corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C")
    print(f"{blocks.slice_name(comparator)} with no mismatch, the other 19 at +0 with their inputs at 0 V, "
          "all 20 on one rx_bias, a run a code")
    print(f"method: placed plainly over {center * 1e3:.0f} +- {half * 1e3:.0f} mV on "
          f"{', '.join(blocks.slice_name(i) for i in placing)} in one run, then bisected after {WARMUP} warm-up "
          f"trials with every searched trial after one forced {sar.FORCE * 1e3:.0f} mV to a 1, "
          f"{sar.forced_steps(ENDS_STEPS)} searched trials over +-{ENDS_HALF * 1e3:.0f} mV about the placing, "
          f"resolution {resolution * 1e3:.3f} mV")
    print("  code    placed (mV)  threshold (mV)")
    for code in ENDS_CODES:
        print(f"  {label(code):>4}  {placed[code] * 1e3:+9.2f}  {found[code].value * 1e3:+9.3f}")
    for name in ("range_mv", "reversals", "step_mv"):
        print(f"  worst {name}: {worst[name]}")
    print(f"range_mv = {figure['range_mv']:.2f}")
    print(f"reversals = {figure['reversals']:d}")
    print(f"step_mv = {figure['step_mv']:.3f}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


def main(argv):
    modes = {(): bench, ("full",): full, ("ends",): ends}
    if tuple(argv[1:]) not in modes:
        print("usage: python -m model.dac [full | ends]", file=sys.stderr)
        return 2
    corner = spicerun.corner_from_env()
    return modes[tuple(argv[1:])](corner)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, RuntimeError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_seconds() / 60:.2f}")
        sys.exit(1)
