"""Live code updates on the code_load protocol: `python -m model.update` (bench
`update`), and `python -m model.update table FOLDER...` for doc/update.md."""

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, records, sar, spicerun
from .blocks import CLOCK_START, NCMP, NSLICE, NWAY, PERIOD, edge
from .characterise import cpu_seconds
from .codes import from_signed
from .measure import MeasureError

WORD = 2e-9                    # the logic's word at 500 MHz
SEED = 20281                   # bit arrivals and code_load phases
BIT_EDGE = blocks.LOAD_EDGE    # a code bit's edge from the logic, as code_load's
WARMUP = 2                     # trials dropped after the operating point
HALF = 0.5                     # LSB from a threshold at which a comparator decides
SETTLE_GAP = 0.5               # LSB: two codes' thresholds closer than this show no settling
WIDE_GAP = 1.5                 # LSB: a gap this wide gets a level half an LSB inside each threshold
TAIL = 6                       # periods observed after the last code_load falls
FORCE = 60e-3                  # V past a probe, in a trial forced to a decision: wider than a first search's bracket

# the codes before the first load, way by way
INITIAL = (15, -4, 4, 7, 25,
           -7, 31, 4, 7, -25,
           -7, -4, 62, 7, 18,
           -7, -4, 4, -8, 18)


@dataclasses.dataclass(frozen=True)
class Step:
    round: int
    slicer: int
    old: int
    new: int

    @property
    def name(self):
        return f"{blocks.slice_name(self.slicer)} {self.old:+d} -> {self.new:+d}"


# Ways 0-1 and 2-3 run as two decks, each on its own bias. Both ways of a deck load
# together, so each step has four quiet neighbours in its way and four in the other,
# and the second round undoes the first, which puts the third on the first one's
# thresholds.
PLAN = (
    (Step(0, 0, 15, 16), Step(0, 6, 31, 32), Step(1, 0, 16, 15), Step(1, 6, 32, 31),
     Step(2, 4, 25, -25), Step(2, 7, 4, -4)),
    (Step(0, 12, 62, 63), Step(0, 18, -8, -4), Step(1, 12, 63, 62), Step(1, 18, -4, -8)),
)
DECKS = (range(0, 2 * NCMP), range(2 * NCMP, NSLICE))

# threshold searches: the first about code * LSB_PLAN, the later ones about the
# thresholds found, moved by the measured step a code
LSB_PLAN = 3.35e-3
SEARCH_WARMUP = 2
FIRST_STEPS = 8                # searched trials, each after a forced one
LATER_STEPS = 7
# The searches load the codes at the start and then hold them, as between loads:
# with the latches open in every precharge a threshold at +62 lay 1 LSB higher at tt.
HOLD = {g: [(0.0, 1), (0.05e-9, 0)] for g in range(NWAY)}
FIRST_HALF = (8e-3, 0.2)       # V, and of code * LSB_PLAN: wide enough for an LSB 20 % under the plan
LATER_HALF = (4e-3, 0.08)      # V, and of the code's move times LSB_PLAN


# the plan

def check_plan(plan=PLAN, initial=INITIAL, decks=DECKS):
    """Raise unless each step starts from the code its slicer holds, each slicer of a
    round changes at most once, and each deck's steps stay in the deck."""
    codes = list(initial)
    for deck, steps in zip(decks, plan):
        rounds = sorted({s.round for s in steps})
        if rounds != list(range(len(rounds))):
            raise MeasureError(f"the rounds of a deck are {rounds}, not 0 to {len(rounds) - 1}")
        for r in rounds:
            changed = [s.slicer for s in steps if s.round == r]
            if len(set(changed)) != len(changed):
                raise MeasureError(f"a slicer changes twice in round {r}")
            if len({i // NCMP for i in changed}) != len(changed):
                raise MeasureError(f"two comparators of one way change in round {r}")
            for s in (s for s in steps if s.round == r):
                if s.slicer not in deck:
                    raise MeasureError(f"{s.name} lies outside its deck")
                if codes[s.slicer] != s.old:
                    raise MeasureError(f"{s.name} starts from {codes[s.slicer]:+d}")
                if s.old == s.new:
                    raise MeasureError(f"{s.name} changes nothing")
                codes[s.slicer] = s.new
    return True


def contexts(steps, initial=INITIAL):
    """The codes (20,) before each round and after the last."""
    codes = [tuple(initial)]
    for r in range(max(s.round for s in steps) + 1):
        now = list(codes[-1])
        for s in steps:
            if s.round == r:
                now[s.slicer] = s.new
        codes.append(tuple(now))
    return codes


# thresholds

def search_brackets(codes, known=None, lsb=LSB_PLAN):
    """(center, half) (20,) of each slicer's search at `codes`: about code * LSB_PLAN,
    or about known[code, slicer] moved by `lsb` a code from the nearest code known."""
    center, half = np.zeros(NSLICE), np.zeros(NSLICE)
    for i, code in enumerate(codes):
        if known is None:
            center[i] = code * LSB_PLAN
            half[i] = FIRST_HALF[0] + FIRST_HALF[1] * abs(code) * LSB_PLAN
            continue
        mine = [(c, v) for (c, j), v in known.items() if j == i]
        if not mine:
            raise MeasureError(f"no threshold of {blocks.slice_name(i)} to search about")
        near, value = min(mine, key=lambda m: abs(m[0] - code))
        center[i] = value + (code - near) * lsb
        half[i] = LATER_HALF[0] + LATER_HALF[1] * abs(code - near) * LSB_PLAN
    return center, half


def thresholds(corner):
    """found[deck][k]: thresholds (20,) V of the deck's slicers before round k and,
    last, after the final round, each context bisected once with the deck's codes as
    they stand there, every searched trial after a decision of the slicer's history
    (NaN outside the deck)."""
    per_deck = [contexts(steps) for steps in PLAN]
    unique = [list(dict.fromkeys(codes)) for codes in per_deck]
    history = histories()
    found, known, lsb = {}, None, LSB_PLAN
    for k in range(max(len(u) for u in unique)):
        codes, part = np.zeros(NSLICE, int), []
        for deck, u in zip(DECKS, unique):
            if k < len(u):
                codes[list(deck)] = np.array(u[k])[list(deck)]
                part += list(deck)
        center, half = search_brackets(codes, known, lsb)
        steps = 2 * (FIRST_STEPS if known is None else LATER_STEPS) - 1
        search = sar.run_search(corner, f"threshold{k}", from_signed(codes), np.zeros((NSLICE, 2)), center, half,
                                steps, part, SEARCH_WARMUP, history, force=FORCE, loads=HOLD)
        sar.check_ends(search.found, search.end, f"threshold{k}")
        got = search.found
        for d, u in enumerate(unique):
            if k < len(u):
                found[(d, u[k])] = np.where(np.isin(np.arange(NSLICE), list(DECKS[d])), got, np.nan)
        if known is None:
            lsb = lsb_from(got, codes)
            known = {}
        known.update({(int(codes[i]), i): float(got[i]) for i in part})
    return {d: [found[(d, codes)] for codes in per_deck[d]] for d in range(len(DECKS))}


def lsb_from(found, codes, deck=DECKS[0]):
    """The step per code between the comparators of a deck at +25 and -25."""
    up = [i for i in deck if codes[i] == 25]
    down = [i for i in deck if codes[i] == -25]
    if not up or not down:
        raise MeasureError("no comparator of the deck holds +25 and -25")
    lsb = (found[up[0]] - found[down[0]]) / 50
    if not lsb > 0:
        raise MeasureError(f"the step per code is not positive ({lsb * 1e3:.3f} mV)")
    return float(lsb)


# levels and expectations

def probe_levels(old, new, lsb):
    """Input levels (V) that a changed comparator cycles through, half an LSB outside
    the pair of thresholds and between them: one level at the middle of a gap under
    WIDE_GAP, else one half an LSB inside each threshold, and none between thresholds
    closer than SETTLE_GAP. A level between them tells the codes apart; one outside
    catches a code on neither side."""
    if not lsb > 0 or not np.isfinite(old) or not np.isfinite(new):
        raise MeasureError("probe levels need two finite thresholds and a positive LSB")
    low, high = sorted((old, new))
    gap, h = high - low, HALF * lsb
    if gap < SETTLE_GAP * lsb:
        between = []
    elif gap < WIDE_GAP * lsb:
        between = [(low + high) / 2] * 2
    else:
        between = [low + h, high - h]
    outside = [low - h, high + h]
    if not between:
        return outside
    return [between[0], outside[0], between[1], outside[1]]


@dataclasses.dataclass
class Schedule:
    arrive: list               # per round, the start of the word in which the bits arrive, s
    rise: list                 # code_load's rise, s
    fall: list                 # code_load's fall, s
    trials: int
    first: list                # per round, the first trial decided in it


def schedule(rounds, rng):
    """Times of each round at a random phase to the clock: the bits arrive within a
    word, code_load is high the next word and the codes hold a word after it."""
    arrive, rise, fall = [], [], []
    start = edge(2)
    for _ in range(rounds):
        arrive.append(start + rng.uniform(0, PERIOD))
        rise.append(arrive[-1] + WORD)
        fall.append(rise[-1] + WORD)
        start = fall[-1] + WORD
    trials = int(np.ceil((fall[-1] + TAIL * PERIOD - CLOCK_START) / PERIOD))
    first = [int(np.floor((t - CLOCK_START) / PERIOD)) + 1 for t in arrive]
    return Schedule(arrive, rise, fall, trials, first)


def round_of(trial, first):
    """The round a trial belongs to: the last one whose first trial it has reached, 0 before."""
    r = 0
    for k, c in enumerate(first):
        if trial >= c:
            r = k
    return r


def arrival_times(old, new, start, rng):
    """(time, bit) of each bit that differs between two codes, bit 0 the sign, each
    edge at a random instant inside the word from `start`."""
    before, after = measure.code_bits(old), measure.code_bits(new)
    moved = [b for b in range(7) if before[b] != after[b]]
    if not moved:
        raise MeasureError(f"the step {old:+d} -> {new:+d} changes no bit")
    times = rng.uniform(start + BIT_EDGE / 2, start + WORD - BIT_EDGE / 2, len(moved))
    return sorted(zip(times.tolist(), moved))


def bit_sources(index, initial, changes, vdd):
    """The seven PWL code sources of slicer `index`, named as blocks._bank_deck names
    them; changes is a list of (old, new, arrivals) in time order."""
    names = ["s", "m5", "m4", "m3", "m2", "m1", "m0"]
    state = measure.code_bits(initial)
    points = [[(0.0, state[b] * vdd)] for b in range(7)]
    for old, new, arrivals in changes:
        if measure.code_bits(old) != state:
            raise MeasureError(f"a change from {old:+d} follows code {state}")
        target = measure.code_bits(new)
        if {b for _, b in arrivals} != {b for b in range(7) if target[b] != state[b]}:
            raise MeasureError(f"the change {old:+d} -> {new:+d} does not move exactly its changing bits")
        for time, b in arrivals:
            points[b] += [(time - BIT_EDGE / 2, state[b] * vdd), (time + BIT_EDGE / 2, target[b] * vdd)]
        state = target
    lines = []
    for b, name in enumerate(names):
        if np.any(np.diff([t for t, _ in points[b]]) <= 0):
            raise MeasureError(f"the edges of bit {name} of slicer {index} overlap")
        text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points[b])
        lines.append(f"V{name}_{index} {name}_{index} 0 PWL({text})")
    return lines


def with_sources(deck, index, lines):
    """The deck with slicer index's seven code sources replaced by `lines`."""
    for line in lines:
        head = " ".join(line.split()[:3])
        if not head.split()[0].endswith(f"_{index}"):
            raise MeasureError(f"the source {head} is not slicer {index}'s")
        found = re.findall(rf"(?m)^{re.escape(head)} .*$", deck)
        if len(found) != 1:
            raise MeasureError(f"the deck holds {len(found)} sources {head}")
        deck = deck.replace(found[0], line)
    return deck


@dataclasses.dataclass
class DeckPlan:
    levels: np.ndarray         # [trial, slicer] V
    old: np.ndarray            # [trial, slicer] expected decision on the code held before the trial's round
    new: np.ndarray            # on the code after it
    changed: np.ndarray        # [trial, slicer] True where the slicer changes in the trial's round


def histories(plan=PLAN):
    """The decision forced before every probe of each slicer, the same through the run:
    0 for a slicer that changes, else alternating along the way, so that the quiet
    comparators are probed on both sides of their thresholds."""
    changing = {s.slicer for steps in plan for s in steps}
    return np.array([0 if i in changing else (i % NCMP) % 2 for i in range(NSLICE)])


def deck_plan(deck, steps, found, lsb, times, history):
    """Levels and expected decisions of one deck's slicers over the run; found[r] the
    thresholds (20,) after a decision of `history` before round r, found[-1] after the
    last. Odd trials probe and even ones force the decision of `history` FORCE past
    the probe, as the searches do, so that every probe follows a known decision."""
    levels = np.zeros((times.trials, NSLICE))
    old = np.zeros((times.trials, NSLICE), np.uint8)
    new = np.zeros((times.trials, NSLICE), np.uint8)
    changed = np.zeros((times.trials, NSLICE), bool)
    rounds = max(s.round for s in steps) + 1
    for c in range(times.trials):
        r = min(round_of(c, times.first[:rounds]), rounds - 1)
        moving = {s.slicer: s for s in steps if s.round == r}
        for i in DECKS[deck]:
            before, after = found[r][i], found[r + 1][i] if i in moving else found[r][i]
            side = -1 if history[i] else 1
            if i in moving:
                cycle = probe_levels(before, after, lsb)
                lowest = min(cycle)
                probe = cycle[((c - times.first[r]) // 2) % len(cycle)] if c >= times.first[r] else before - HALF * lsb
                if history[i]:
                    raise MeasureError(f"{blocks.slice_name(i)} changes and is forced to 1")
                levels[c, i] = probe if c % 2 else lowest - FORCE
                changed[c, i] = True
            else:
                probe = before + side * HALF * lsb
                levels[c, i] = probe if c % 2 else probe - side * FORCE
            old[c, i] = levels[c, i] > before
            new[c, i] = levels[c, i] > after
    return DeckPlan(levels, old, new, changed)


# the run

def load_points(times, rounds):
    """code_load's PWL points: high through the operating point and the first trial's
    precharge, then a word high each round."""
    points = [(0.0, 1), (0.05e-9, 0)]
    for r in range(rounds):
        points += [(times.rise[r], 1), (times.fall[r], 0)]
    return points


def ld_lines(groups, rounds, trials, vdd):
    """meas lines of each ld's edges and of its level in the middle of each precharge."""
    lines = []
    for g in groups:
        lines += [f"meas tran ldfall{g}_{k} when v(ld{g})={vdd / 2:.6g} fall={k + 1}" for k in range(rounds + 1)]
        lines += [f"meas tran ldrise{g}_{k} when v(ld{g})={vdd / 2:.6g} rise={k + 1}" for k in range(rounds)]
        lines += [f"meas tran ldp{c}_{g} find v(ld{g}) at={edge(c) + 0.75 * PERIOD:.6g}" for c in range(trials)]
    return lines


@dataclasses.dataclass
class Load:
    rise: list                 # ld's rising 50 % crossing of each round, s
    fall: list                 # its fall before the first round, then after each
    opened: list               # per round, the first trial that can decide on the new code
    precharges: list           # per round, the precharges in which the latches opened


def read_ld(text, group, rounds, trials, vdd, name):
    """ld's edges and its level in each precharge from a deck's log. A missing or
    garbled line, an edge out of order, ld in mid-rail in a precharge or high in a
    precharge that its edges do not account for is an error."""
    def value(label):
        found = re.findall(rf"(?m)^{label}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise MeasureError(f"{name}: {len(found)} lines {label} in the log")
        try:
            number = float(found[0])
        except ValueError:
            raise MeasureError(f"{name}: garbled line {label} = {found[0]}") from None
        if not np.isfinite(number):
            raise MeasureError(f"{name}: {label} is {found[0]}")
        return number

    falls = [value(f"ldfall{group}_{k}") for k in range(rounds + 1)]
    rises = [value(f"ldrise{group}_{k}") for k in range(rounds)]
    order = [falls[0]] + [t for k in range(rounds) for t in (rises[k], falls[k + 1])]
    if np.any(np.diff(order) <= 0):
        raise MeasureError(f"{name}: ld{group}'s edges are out of order")
    levels = np.array([value(f"ldp{c}_{group}") for c in range(trials)])
    high, unsettled = measure.to_bits(levels, vdd, band=0.2)
    if unsettled[WARMUP:].any():
        c = int(np.argmax(unsettled[WARMUP:])) + WARMUP
        raise MeasureError(f"{name}: ld{group} at {levels[c]:.3f} V in the precharge after trial {c}")

    def trial_of(t):
        return int(np.floor((t - CLOCK_START) / PERIOD))

    expected = np.zeros(trials, np.uint8)
    expected[:trial_of(falls[0])] = 1
    for k in range(rounds):
        expected[trial_of(rises[k]):trial_of(falls[k + 1])] = 1
    if np.any(high[WARMUP:] != expected[WARMUP:]):
        c = int(np.argmax(high[WARMUP:] != expected[WARMUP:])) + WARMUP
        raise MeasureError(f"{name}: ld{group} was {'high' if high[c] else 'low'} in the precharge after trial {c}, "
                           "against its edges")
    opened = [trial_of(t) + 1 for t in rises]
    precharges = [trial_of(falls[k + 1]) - trial_of(rises[k]) for k in range(rounds)]
    return Load(rises, falls, opened, precharges)


def build_deck(corner, deck, steps, plan, times, rng):
    """The bank deck of one pair of ways, with the changed slicers' bits as PWL sources
    and each way's code_load from the bench."""
    rounds = max(s.round for s in steps) + 1
    groups = sorted({i // NCMP for i in DECKS[deck]})
    codes = np.tile(from_signed(INITIAL), (times.trials, 1))
    loads = {g: load_points(times, rounds) for g in groups}
    name = f"update_{deck}"
    text = blocks._bank_deck(corner, name, codes, plan.levels, np.zeros((NSLICE, 2)), part=DECKS[deck],
                             control=ld_lines(groups, rounds, times.trials, corner.vdd), loads=loads)
    arrivals = {}
    for s in sorted(steps, key=lambda s: s.round):
        arrivals[s] = arrival_times(s.old, s.new, times.arrive[s.round], rng)
    for i in sorted({s.slicer for s in steps}):
        mine = [(s.old, s.new, arrivals[s]) for s in sorted(steps, key=lambda s: s.round) if s.slicer == i]
        text = with_sources(text, i, bit_sources(i, INITIAL[i], mine, corner.vdd))
    return name, text, arrivals


# judging

def changed_wrong(decided, old, new, opened):
    """(before, mixed) of a changed comparator's decisions [trial]: those off its old
    code before trial `opened`, and those on neither code from it."""
    decided, old, new = (np.asarray(a) for a in (decided, old, new))
    if decided.ndim != 1 or decided.shape != old.shape or decided.shape != new.shape or decided.size == 0:
        raise MeasureError("a changed comparator's decisions and expectations differ in shape")
    for a in (decided, old, new):
        if not np.all((a == 0) | (a == 1)):
            raise MeasureError("a decision is not 0 or 1")
    if not 0 <= opened <= decided.size:
        raise MeasureError(f"the load opens at trial {opened}, outside the {decided.size} trials")
    before = int(np.count_nonzero(decided[:opened] != old[:opened]))
    after = decided[opened:]
    mixed = int(np.count_nonzero((after != old[opened:]) & (after != new[opened:])))
    return before, mixed


def wrong(decided, expected):
    """Count of decisions that differ from the expected ones, arrays of one shape."""
    decided, expected = np.asarray(decided), np.asarray(expected)
    if decided.shape != expected.shape or decided.size == 0:
        raise MeasureError("decisions and expectations differ in shape")
    if not np.all((decided == 0) | (decided == 1)) or not np.all((expected == 0) | (expected == 1)):
        raise MeasureError("a decision is not 0 or 1")
    return int(np.count_nonzero(decided != expected))


def settle_time(edges, right, telling, opened, ld_fall):
    """From ld's fall to the edge of the first trial from which every trial of `right`
    holds to the end of the record, trials before `opened` not counted: negative where
    the new code held before ld fell. `telling` marks the trials whose decision tells
    the codes apart; a record whose last such trial, or whose last trial, is wrong has
    not settled."""
    edges, right, telling = np.asarray(edges, float), np.asarray(right), np.asarray(telling)
    if edges.ndim != 1 or edges.shape != right.shape or edges.shape != telling.shape or edges.size == 0 \
            or not np.all(np.isfinite(edges)):
        raise MeasureError("a settling record needs edges and flags of one length")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("a settling record's edges do not increase")
    if right.dtype != bool or telling.dtype != bool:
        raise MeasureError("a settling record's flags are not true or false")
    if not 0 <= opened < edges.size:
        raise MeasureError(f"the load opens at trial {opened}, outside the {edges.size} trials of the record")
    if not telling[opened:].any():
        raise MeasureError("no decision after the load tells the two codes apart")
    if not np.isfinite(ld_fall):
        raise MeasureError("no ld fall to count settling from")
    last = opened + int(np.nonzero(telling[opened:])[0][-1])
    if not right[-1] or not right[last]:
        raise MeasureError("the record ends off the new code: the change has not settled")
    j = edges.size
    while j > opened and right[j - 1]:
        j -= 1
    return float(edges[j] - ld_fall)


@dataclasses.dataclass
class StepResult:
    step: Step
    before: int                # decisions off the old code before the load opened
    mixed: int                 # decisions on neither code
    settle: float              # s from ld's fall, NaN where its thresholds lie too close
    opened_after: float        # s from the first opened precharge's start to the settled decision
    precharges: int
    skew: float                # first bit to last, s


def judge_round(decided, plan, load, times, steps, r, end, slots):
    """Each step of round r of one deck and the wrong decisions of its quiet
    neighbours among `slots`, over the trials from the round's first to `end`. A
    step that has not settled by `end` reads an infinite settling."""
    rows = np.arange(times.first[r], end)
    quiet = [i for i in slots if not plan.changed[rows[0], i]]
    neighbours = wrong(decided[np.ix_(rows, quiet)], plan.old[np.ix_(rows, quiet)])
    neighbours_right = np.all(decided[np.ix_(rows, quiet)] == plan.old[np.ix_(rows, quiet)], axis=1)
    results = []
    for s in steps:
        way_load = load[s.slicer // NCMP]
        opened = way_load.opened[r] - rows[0]
        got, old, new = decided[rows, s.slicer], plan.old[rows, s.slicer], plan.new[rows, s.slicer]
        before, mixed = changed_wrong(got, old, new, opened)
        edges = np.array([edge(c) for c in rows])
        if np.any(old != new):
            right = (got == new) & neighbours_right
            telling = old != new
            last = opened + int(np.nonzero(telling[opened:])[0][-1]) if telling[opened:].any() else -1
            if last >= 0 and right[-1] and right[last]:
                settle = settle_time(edges, right, telling, opened, way_load.fall[r + 1])
            else:
                settle = float("inf")
            start = edge(way_load.opened[r] - 1) + PERIOD / 2
            opened_after = settle + way_load.fall[r + 1] - start
        else:
            settle = opened_after = float("nan")
        results.append(StepResult(s, before, mixed, settle, opened_after, way_load.precharges[r], 0.0))
    return results, neighbours


@dataclasses.dataclass
class UpdateResult:
    lsb: float
    steps: list                # StepResult
    neighbours: int            # wrong decisions of quiet neighbours
    move: float                # largest neighbour threshold move between the contexts, V
    move_where: str
    detail: list

    @property
    def wrong(self):
        return sum(s.before + s.mixed for s in self.steps) + self.neighbours

    @property
    def settle(self):
        """The largest settling, infinite where a step never settled."""
        measured = [s.settle for s in self.steps if not np.isnan(s.settle)]
        if not measured:
            raise MeasureError("no step's thresholds lie far enough apart to show its settling")
        return max(measured)

    @property
    def unsettled(self):
        return [s.step.name for s in self.steps if s.settle == float("inf")]


def neighbour_move(found, plan=PLAN):
    """(largest |move| V, where) of a quiet slicer's threshold across a round's loads."""
    moves = []
    for deck, steps in enumerate(plan):
        rounds = max(s.round for s in steps) + 1
        for r in range(rounds):
            moving = {s.slicer for s in steps if s.round == r}
            for i in DECKS[deck]:
                if i not in moving:
                    moves.append((abs(found[deck][r + 1][i] - found[deck][r][i]), f"{blocks.slice_name(i)} in round {r}"))
    if not moves:
        raise MeasureError("no quiet neighbour to measure")
    return max(moves, key=lambda m: m[0])


def run_decks(corner, decks, minutes=40):
    """Logs of the decks run side by side. A code bit's edge on a way's clock edge can
    stop a deck at the bank's step with "Timestep too small"; such a deck runs once
    more at the retry step."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = [pool.submit(spicerun.run_line_deck, corner, name, text, blocks.TSTEP, blocks.TSTEP_RETRY, minutes)
                   for name, text in decks]
        return [future.result()[0] for future in futures]


def judge_deck(text, deck, steps, plan, own, times, arrivals, vdd):
    """(step results, wrong decisions of quiet comparators, detail lines) of one deck's log."""
    name = f"update_{deck}"
    decided = blocks.decisions([text], times.trials, NSLICE, vdd, name, part=DECKS[deck], warmup=WARMUP)
    load = {g: read_ld(text, g, own, times.trials, vdd, name) for g in sorted({i // NCMP for i in DECKS[deck]})}
    for s in steps:
        way = load[s.slicer // NCMP]
        moments = [t for t, _ in arrivals[s]]
        if min(moments) <= way.fall[s.round] or max(moments) >= way.rise[s.round]:
            raise MeasureError(f"{name}: a bit of {s.name} arrived while ld{s.slicer // NCMP} was high")

    slots = list(DECKS[deck])
    neighbours = wrong(decided[WARMUP:times.first[0], slots], plan.old[WARMUP:times.first[0], slots])
    results, detail = [], []
    for r in range(own):
        end = times.first[r + 1] if r + 1 < own else times.trials
        got, quiet = judge_round(decided, plan, load, times, [s for s in steps if s.round == r], r, end, slots)
        for result in got:
            moments = [t for t, _ in arrivals[result.step]]
            result.skew = max(moments) - min(moments)
        results += got
        neighbours += quiet
        detail.append(f"  deck {deck} round {r}: {quiet} wrong decisions of the quiet neighbours")
    return results, neighbours, detail


def describe(result):
    if np.isnan(result.settle):
        settled = f"settling not shown (thresholds closer than {SETTLE_GAP} LSB)"
    elif np.isinf(result.settle):
        settled = "not settled by the end of its round"
    else:
        settled = (f"settled {result.settle * 1e12:+.0f} ps from ld's fall, {result.opened_after * 1e12:.0f} ps after "
                   "the first opened precharge began")
    return (f"  {result.step.name:22s} bits over {result.skew * 1e12:5.0f} ps, latches open {result.precharges} "
            f"precharges; off the old code before the load {result.before}, on neither code {result.mixed}; {settled}")


def run_update(corner):
    check_plan()
    found = thresholds(corner)
    lsb = lsb_from(found[0][0], INITIAL)
    move, move_where = neighbour_move(found)
    detail = ["  thresholds (mV) before each round and after the last:"]
    for deck in range(len(DECKS)):
        for k, codes in enumerate(contexts(PLAN[deck])):
            detail.append(f"    deck {deck} context {k}: " + ", ".join(
                f"{blocks.slice_name(i)} {codes[i]:+d} {found[deck][k][i] * 1e3:+.2f}" for i in DECKS[deck]))

    rng = np.random.default_rng(SEED)
    times = schedule(max(max(s.round for s in steps) + 1 for steps in PLAN), rng)
    decks, shapes, arrivals = [], [], {}
    for deck, steps in enumerate(PLAN):
        own = max(s.round for s in steps) + 1
        trials = int(np.ceil((times.fall[own - 1] + TAIL * PERIOD - CLOCK_START) / PERIOD))
        deck_times = dataclasses.replace(times, trials=trials)
        plan = deck_plan(deck, steps, found[deck], lsb, deck_times, histories())
        name, text, got = build_deck(corner, deck, steps, plan, deck_times, rng)
        decks.append((name, text))
        shapes.append((plan, own, deck_times))
        arrivals.update(got)
    texts = run_decks(corner, decks)

    results, neighbours = [], 0
    for deck, steps in enumerate(PLAN):
        got, quiet, lines = judge_deck(texts[deck], deck, steps, *shapes[deck], arrivals, corner.vdd)
        results += got
        neighbours += quiet
        detail += lines
    detail += [describe(result) for result in results]
    return UpdateResult(lsb, results, neighbours, move, move_where, detail)


# printing

def commit():
    """The project's commit, marked where the worktree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spicerun.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spicerun.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with local changes" if dirty else "")


def figures(result):
    """The figures as `name = value`; settling only where every step settled."""
    lines = [f"wrong_decisions = {result.wrong}",
             f"wrong_before_load = {sum(s.before for s in result.steps)}",
             f"wrong_mixed = {sum(s.mixed for s in result.steps)}",
             f"wrong_neighbours = {result.neighbours}"]
    if not result.unsettled:
        lines.append(f"settle_ps = {result.settle * 1e12:.0f}")
    return lines + [f"neighbour_move_lsb = {result.move / result.lsb:.3f}", f"update_lsb_mv = {result.lsb * 1e3:.4f}"]


def bench():
    corner = spicerun.corner_from_env()
    print(f"code updates at corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C, on commit {commit()}", flush=True)
    result = run_update(corner)
    print(f"  step per code {result.lsb * 1e3:.4f} mV (error comparators at +25 and -25); each comparator decides "
          f"{HALF} LSB from its thresholds; both ways of a deck load together")
    print("\n".join(result.detail))
    print(f"  largest neighbour move {result.move * 1e3:.3f} mV ({result.move_where})")
    print("\n".join(figures(result)))
    if result.unsettled:
        raise MeasureError(f"not on the new code by the end of its round: {', '.join(result.unsettled)}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


DOC = """# Live code updates

The `update` bench runs the lane's bank with no mismatch as two decks, ways 0-1 and
2-3, each on its own rx_bias, through the code_load protocol. The new bits of a
changed comparator arrive at random instants within a word while its way's
code_load is low. code_load is then high for a word, and the codes hold for a word
after it falls. Both ways of a deck load together, one comparator each. The steps
are +15 to +16 and back, +31 to +32 and back, +62 to +63 and back, -8 to -4 and
back, +4 to -4, and +25 to -25 on an error comparator.

Each threshold is bisected beforehand on the same deck, with the deck's codes as
they stand before and after each round, loaded once and then held as between
loads. The comparator remembers its last decision by up to 2 mV at ss, more than
half an LSB, so every searched trial and every probe of the update run follows a
trial forced to the same decision, 60 mV past the probe. A quiet comparator is
probed half an LSB above or below its threshold. A changed comparator is probed
half an LSB outside both of its thresholds and between them, each probe after a
trial forced to 0 60 mV below the lowest probe, so that for the error comparator's
jump a probe at the upper threshold follows a force about 210 mV below it.

A wrong decision is a quiet comparator's wrong decision, a changed comparator's
decision off its old code before its latches open, or one on neither code after
they open. Settling runs from ld's fall at the DAC to the first trial from which
the changed comparator decides on its new code and every quiet comparator of its
deck is right, and is negative where that came before ld fell. The neighbour move is
the largest shift of a quiet comparator's threshold across a round, in LSB, taken
between two bisections and so including their own spread.

| corner | wrong decisions | settling (ps) | neighbour move (LSB) | LSB (mV) | CPU (min) | commit |
|---|---|---|---|---|---|---|
"""


def table(folders):
    """doc/update.md from the update bench's run folders, one row a corner; a run that
    failed shows the figures it printed, and its error follows the table."""
    lines, failures = [DOC.rstrip("\n")], []
    formats = {"wrong_decisions": "{:.0f}", "settle_ps": "{:.0f}", "neighbour_move_lsb": "{:.3f}",
               "update_lsb_mv": "{:.3f}", "cpu_min": "{:.2f}"}
    for folder in map(Path, folders):
        spec = folder / "spec" if (folder / "spec").is_dir() else folder
        runs = sorted(p for p in (spec / "update").glob("*") if p.is_dir())
        if not runs:
            raise MeasureError(f"{folder} holds no update run")
        for run in runs:
            values, failure = records.read_run(run)
            ran = re.findall(r"on commit (.+)$", (run / "command.log").read_text(errors="replace"), re.M)
            missing = [name for name in formats if name not in values]
            if missing and not failure:
                raise MeasureError(f"{run}: no {', '.join(missing)} in its log")
            cells = [form.format(values[name]) if name in values else "not printed" for name, form in formats.items()]
            lines.append(f"| {run.name} | " + " | ".join(cells) + f" | {ran[-1] if ran else 'not printed'} |")
            if failure:
                failures.append(f"- {run.name}: {failure}")
    if failures:
        lines += ["", "Runs that ended in an error:", ""] + failures
    lines += ["", "`make update` writes the rows from each corner's log, each on the commit that it names."]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) >= 3 and argv[1] == "table":
        sys.stdout.write(table(argv[2:]))
        return 0
    if len(argv) != 1:
        print("usage: python -m model.update [table FOLDER...]", file=sys.stderr)
        return 2
    return bench()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, RuntimeError) as error:
        print(f"update bench failed: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_seconds() / 60:.2f}")
        sys.exit(1)
