"""Threshold search by bisection in one run: each slicer's input follows its own
successive-approximation loop in the netlist, one decision a trial.

The loop of slicer i is a state capacitor whose voltage is the input level, fed by a
behavioural current that the shared pulse source `push` gates in precharge and
scales by the step, its sign set by latch a (a 0 raises the input, a 1 lowers it).
The first step is half / (1 - 2**-(steps - 1)) / 2 and each one after it half the
one before, so that the last trial reaches an end of the bracket
[center - half, center + half] exactly: a threshold beyond an end is then seen as
such, not taken for one in the last step before it.

A slicer given a history searches on every second trial only, each of its searched
trials preceded by one whose input lies FORCE past its level, so that every counted
decision follows the same decision: its threshold after a 1 and after a 0 bound
the comparator's memory of its last decision.
"""

import dataclasses
import re

import numpy as np

from . import blocks, codes, measure, spicerun
from .blocks import CM, NSLICE
from .measure import MeasureError

STATE_C = 1e-12                # state capacitor, F; its voltage is the slicer's input level
STATE_R = 1e9                  # to the center, for the operating point; 1 ms, a few nV of drift in a run
WINDOW = 20e-12                # an update lasts this long, 5 ps ramps at each end
WINDOW_RAMP = 5e-12
# The update is centred this long before the next edge: it starts 200 ps after a
# trial's edge, late in precharge, since at ss with doubled wire loads a decision
# within a fraction of a millivolt of its threshold reaches latch a after 160 ps
# (notes/dac-search-late-decision.md). The inputs, 100 ohm into a few fF, settle in
# picoseconds, and the bank reads latch a at blocks.READ, 230 ps.
INPUT_SETTLE = 40e-12
SIGN_WIDTH = 0.025             # of vdd, the width of the smooth sign of latch a
SIGN_BAND = 4 * SIGN_WIDTH     # of vdd: latch a this far from mid-rail gives the loop 99.9 % of its step
SETTLED_BAND = 0.2             # of vdd: a line nearer mid-rail than this has not settled
LEVEL_TOLERANCE = 0.01         # of the step, a level's largest distance from its schedule
LEVEL_FLOOR = 2e-6             # V, and at least this
# V at the input past the loop's level in a trial forced to a decision: beyond a
# carry search's half-width and the memory band, so that no trial of a search
# starts from the wrong decision
FORCE = 25e-3


def window_start(c):
    """Start of the update that follows trial c (warm-up counted), in precharge,
    centred INPUT_SETTLE before the next edge and ending before the bank's read."""
    return blocks.edge(c + 1) - INPUT_SETTLE - WINDOW / 2


def fractions(steps):
    """The step after each of the trials 1..steps-1, as a fraction of `half`."""
    if steps < 2:
        raise MeasureError(f"a bisection needs two trials or more, not {steps}")
    j = np.arange(1, steps)
    return 2.0 ** -j / (1 - 2.0 ** -(steps - 1))


def resolution(half, steps):
    """Half the width of the last bracket: a threshold's uncertainty, V."""
    return np.asarray(half, float) * fractions(steps)[-1] / 2


def push_line(steps, warmup=1, spacing=1, name="push"):
    """A shared gate of the loops: a trapezoid after each searched trial but the last
    whose area is the step's fraction of half. The first searched trial is `warmup`
    and they come every `spacing` trials; nothing moves in the warm-up."""
    top = WINDOW - 2 * WINDOW_RAMP
    points = [(0.0, 0.0)]
    for j, fraction in enumerate(fractions(steps)):
        height = fraction / (top + WINDOW_RAMP)
        start = window_start(warmup + spacing * j)
        points += [(start, 0.0), (start + WINDOW_RAMP, height), (start + WINDOW_RAMP + top, height),
                   (start + WINDOW, 0.0)]
    return f"V{name} {name} 0 PWL(" + " ".join(f"{t:.6g} {v:.8g}" for t, v in points) + ")"


def forced_steps(steps):
    """Searched trials of a slicer with a history, in a run of `steps` searched trials."""
    return (steps + 1) // 2


def force_line(i, history, warmup, steps, force=FORCE):
    """The offset on slicer i's input: `force` towards `history` (1 up, 0 down) through
    trials warmup - 1, warmup + 1, .., and none through its searched trials between them."""
    level = force if history else -force
    points = [(0.0, 0.0)]
    for j in range(forced_steps(steps)):
        for c, value in ((warmup - 1 + 2 * j, level), (warmup + 2 * j, 0.0)):
            t = blocks.edge(c) - blocks.SETTLE
            points += [(t - 5e-12, points[-1][1]), (t + 5e-12, value)]
    return f"Vfo{i} fo{i} 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def loop_lines(i, center, half, vdd, push="push", force=False):
    """Slicer i's loop and its input sources, nets ip{i}s and in{i}s about CM; with
    `force` the input adds v(fo{i})."""
    sign = f"tanh(({vdd / 2:.6g} - v(qa{i})) / {SIGN_WIDTH * vdd:.6g})"
    level = f"(v(st{i}) + v(fo{i}))" if force else f"v(st{i})"
    return [f"Vctr{i} ctr{i} 0 {center:.9g}",
            f"Rst{i} st{i} ctr{i} {STATE_R:.3g}",
            f"Cst{i} st{i} 0 {STATE_C:.3g}",
            # held at the center for the operating point, against the decks' node shunts
            f".ic v(st{i})={center:.9g}",
            f"Bst{i} 0 st{i} I = {STATE_C * half:.9g} * v({push}) * {sign}",
            f"Bip{i} ip{i}s 0 V = {CM} + {level} / 2",
            f"Bin{i} in{i}s 0 V = {CM} - {level} / 2"]


def measure_lines(trials, part):
    """Each trial's level at its edge and latch a at the start and the end of the
    update after it (the warm-up's included, then dropped)."""
    lines = []
    for c in range(trials):
        start = window_start(c)
        for i in part:
            lines.append(f"meas tran lv{c}_{i} find v(st{i}) at={blocks.edge(c):.6g}")
            lines.append(f"meas tran qs{c}_{i} find v(qa{i}) at={start:.6g}")
            lines.append(f"meas tran qe{c}_{i} find v(qa{i}) at={start + WINDOW:.6g}")
    return lines


def lose(lost, slicer, message):
    """Raise `message`, or where a dict `lost` is given keep the first one of each slicer in it."""
    if lost is None:
        raise MeasureError(message)
    lost.setdefault(slicer, message)


def read_log(texts, trials, part, vdd, name, warmup=1, lost=None):
    """(levels, decisions) [trial, slicer] from the logs, the warm-up dropped. A missing
    or garbled line is an error naming the slicer, and so is a decision that is not the
    same at the update's start, its end and bank_run's read, or that has not settled
    by the update's end and bank_run's read; given a dict `lost`, the last two are kept
    there for each slicer instead. At the update's start latch a need only be far
    enough from mid-rail to give the loop its whole step: a decision within a fraction
    of a millivolt of the threshold may still be resolving there at ss."""
    part = list(part)
    values = {kind: np.full((trials, NSLICE), np.nan) for kind in ("lv", "qs", "qe", "dq")}
    for text in texts:
        for kind, c, i, value in re.findall(r"(?m)^(lv|qs|qe|dq)(\d+)_(\d+)\s*=\s*(\S+)", text):
            try:
                values[kind][int(c), int(i)] = float(value)
            except (ValueError, IndexError):
                raise MeasureError(f"{name}: garbled line {kind}{c}_{i} = {value}") from None
    for kind, table in values.items():
        missing = np.isnan(table[:, part])
        if missing.any():
            c, k = np.argwhere(missing)[0]
            raise MeasureError(f"{name}: {blocks.slice_name(part[k])} has no {kind} for trial {c} in the log")
    bits = {}
    for kind in ("qs", "qe", "dq"):
        band = SIGN_BAND if kind == "qs" else SETTLED_BAND
        got, unsettled = measure.to_bits(values[kind][warmup:, part], vdd, band=band)
        for c, k in np.argwhere(unsettled):
            lose(lost, part[k], f"{name}: {blocks.slice_name(part[k])} had not settled its decision of trial "
                                f"{c + warmup} ({kind} {values[kind][c + warmup, part[k]]:.3f} V)")
        bits[kind] = got
    changed = (bits["qs"] != bits["qe"]) | (bits["qs"] != bits["dq"])
    for c, k in np.argwhere(changed):
        lose(lost, part[k], f"{name}: {blocks.slice_name(part[k])} changed its decision of trial {c + warmup} "
                            "during the update after it")
    levels = np.full((trials - warmup, NSLICE), np.nan)
    decided = np.zeros((trials - warmup, NSLICE), np.uint8)
    levels[:, part] = values["lv"][warmup:, part]
    decided[:, part] = bits["qs"]
    return levels, decided


def settle(levels, decided, center, half, steps, part, name="search", lost=None):
    """Each slicer's threshold from its levels and decisions [trial, slicer] (warm-up
    dropped), the middle of its last bracket, and the end of the bracket it reached
    (-1 or +1, else 0), where the threshold reads as that end. A level off its
    schedule is an error naming the slicer, or kept in a dict `lost`."""
    levels, decided = np.asarray(levels, float), np.asarray(decided)
    center, half = np.broadcast_to(center, NSLICE), np.broadcast_to(half, NSLICE)
    fraction = fractions(steps)
    if levels.shape != (steps, NSLICE) or decided.shape != (steps, NSLICE):
        raise MeasureError(f"{name}: {levels.shape[0]} trials read where the search has {steps}")
    found = np.full(NSLICE, np.nan)
    end = np.zeros(NSLICE, np.int8)
    for i in part:
        want = center[i]
        for c in range(steps):
            step = half[i] * fraction[c - 1] if c else 0.0
            if not abs(levels[c, i] - want) <= max(LEVEL_TOLERANCE * step, LEVEL_FLOOR):
                lose(lost, i, f"{name}: {blocks.slice_name(i)} saw {levels[c, i] * 1e3:.4f} mV in trial {c + 1} "
                              f"where its schedule had {want * 1e3:.4f} mV")
                break
            if c < steps - 1:
                want = levels[c, i] + (-1 if decided[c, i] else 1) * half[i] * fraction[c]
        else:
            ones, zeros = levels[decided[:, i] == 1, i], levels[decided[:, i] == 0, i]
            if not len(zeros):
                end[i], found[i] = -1, center[i] - half[i]
            elif not len(ones):
                end[i], found[i] = 1, center[i] + half[i]
            else:
                found[i] = (zeros.max() + ones.min()) / 2
    return found, end


def check_ends(found, end, name="search"):
    """Raise where a search reached an end of its bracket, naming the slicers."""
    beyond = [f"{blocks.slice_name(i)} {'below' if end[i] < 0 else 'above'} {found[i] * 1e3:+.2f} mV"
              for i in np.nonzero(end)[0]]
    if beyond:
        raise MeasureError(f"{name}: threshold beyond the end of the bracket: {', '.join(beyond)}")


def search_deck(corner, name, fields, dvt, center, half, steps, part, warmup=1, history=None,
                slicers=None, library=(), force=FORCE, loads=None, members=None):
    """A bank deck of the slicers `members` (by default `part`) at their code fields,
    those of `part` with inputs that follow their loops and the rest held at their
    centers; history[i] (0 or 1, else -1) marks the slicers searched after forced
    trials, slicers[i] a subcircuit that stands in for the slicer (its definition
    among the `library` lines)."""
    trials = warmup + steps
    history = np.full(NSLICE, -1) if history is None else np.asarray(history)
    forced = [i for i in part if history[i] >= 0]
    sources = [push_line(steps, warmup)]
    if forced:
        sources.append(push_line(forced_steps(steps), warmup, 2, "pushf"))
        sources += [force_line(i, history[i], warmup, steps, force) for i in forced]
    waves = [[(0.0, float(center[i]))] for i in range(NSLICE)]
    loops = [line for i in part for line in loop_lines(i, center[i], half[i], corner.vdd,
                                                       "pushf" if i in forced else "push", i in forced)]
    members = part if members is None else members
    if any(i not in members for i in part):
        raise MeasureError(f"{name}: a searched slicer is not in the deck")
    deck = blocks._bank_deck(corner, name, np.repeat(fields[None, :], trials, 0), None, dvt, waves, members,
                             extra=sources + loops + list(library), control=measure_lines(trials, part), loads=loads)
    for i in part:
        deck, count = re.subn(rf"(?m)^Vi(?P<side>[pn]){i} i(?P=side){i}s 0 PWL\(.*\)\n", "", deck)
        if count != 2:
            raise MeasureError(f"{name}: the bank deck holds {count} input sources of {blocks.slice_name(i)}, not 2")
        if slicers is not None and slicers[i]:
            deck, count = re.subn(rf"(?m)^(Xs{i} .*) slicer (dvtp=)", rf"\1 {slicers[i]} \2", deck)
            if count != 1:
                raise MeasureError(f"{name}: no slicer instance of {blocks.slice_name(i)} to replace")
    return deck


@dataclasses.dataclass
class Search:
    found: np.ndarray           # (20,) V, NaN outside the part searched
    end: np.ndarray             # (20,) -1 or +1 where the bracket's end was reached (found then reads that end), else 0
    levels: np.ndarray          # [trial, slicer] V, warm-up dropped
    decided: np.ndarray         # [trial, slicer] 0 or 1


def search_inputs(name, fields, center, half, history, part, warmup):
    """(fields, center, half, history, part) of a search as arrays, or an error naming it."""
    try:
        fields = codes.check(fields)
    except codes.CodeError as error:
        raise MeasureError(f"{name}: {error}") from None
    center = np.array(np.broadcast_to(center, NSLICE), float)
    half = np.array(np.broadcast_to(half, NSLICE), float)
    history = np.full(NSLICE, -1) if history is None else np.asarray(history, int)
    part = list(part)
    if fields.shape != (NSLICE,) or not part or np.any(half[part] <= 0) or not np.all(np.isfinite(center[part])):
        raise MeasureError(f"{name}: a search needs 20 code fields, a center and a positive half-width for each slicer")
    if history.shape != (NSLICE,) or np.any(history[part] > 1):
        raise MeasureError(f"{name}: a history is 0 or 1 for each slicer that has one")
    if any(history[i] >= 0 for i in part) and warmup < 1:
        raise MeasureError(f"{name}: a forced search needs a warm-up trial to force")
    return fields, center, half, history, part


def run_search(corner, name, fields, dvt, center, half, steps, part=range(NSLICE), warmup=1, history=None,
               slicers=None, library=(), lost=None, force=FORCE, loads=None):
    """The bisection of input_search, returning the ends reached instead of raising.
    A slicer with history[i] 0 or 1 takes forced_steps(steps) searched trials, each
    after a trial forced to that decision, `force` past its level; its rows of the
    result's levels and decisions hold its searched trials first, then NaN and 0.
    loads[group] is a way's code_load as blocks._bank_deck takes it."""
    fields, center, half, history, part = search_inputs(name, fields, center, half, history, part, warmup)
    groups = [[i for i in part if i < NSLICE // 2], [i for i in part if i >= NSLICE // 2]]
    decks = [(f"{name}_{k}", search_deck(corner, f"{name}_{k}", fields, dvt, center, half, steps, group,
                                         warmup, history, slicers, library, force, loads))
             for k, group in enumerate(groups) if group]
    texts = [text for text, _ in spicerun.run_many(corner, decks, minutes=20)]
    return read_search(texts, corner.vdd, name, center, half, steps, part, warmup, history, lost, force)


def bank_search(corner, name, fields, dvt, center, half, steps, part, warmup=1, history=None, force=FORCE):
    """run_search on one deck of the whole bank on one bias: the slicers of `part`
    searched, the others at their codes with their inputs held at their centers."""
    fields, center, half, history, part = search_inputs(name, fields, center, half, history, part, warmup)
    if not np.all(np.isfinite(center)):
        raise MeasureError(f"{name}: a slicer held at its center needs a finite one")
    deck = search_deck(corner, name, fields, dvt, center, half, steps, part, warmup, history, force=force,
                       members=range(NSLICE))
    text, _ = spicerun.run(corner, name, deck, minutes=30)
    return read_search([text], corner.vdd, name, center, half, steps, part, warmup, history, None, force)


def read_search(texts, vdd, name, center, half, steps, part, warmup=1, history=None, lost=None, force=FORCE):
    """The thresholds of run_search from its logs. A forced trial that decided against
    its force is an error naming the slicer. Given a dict `lost`, a slicer whose
    search lost its schedule (a decision still turning in the update after it, or a
    trial off its level) reads NaN and its reason is kept there."""
    history = np.full(NSLICE, -1) if history is None else np.asarray(history, int)
    plain = [i for i in part if history[i] < 0]
    forced = [i for i in part if history[i] >= 0]
    trials = warmup + steps
    found, end = np.full(NSLICE, np.nan), np.zeros(NSLICE, np.int8)
    levels, decided = np.full((steps, NSLICE), np.nan), np.zeros((steps, NSLICE), np.uint8)
    if plain:
        got_levels, got_decided = read_log(texts, trials, plain, vdd, name, warmup, lost)
        got = settle(got_levels, got_decided, center, half, steps, [i for i in plain if i not in (lost or {})], name,
                     lost)
        found[plain], end[plain] = got[0][plain], got[1][plain]
        levels[:, plain], decided[:, plain] = got_levels[:, plain], got_decided[:, plain]
    if forced:
        # rows from the last warm-up trial, the first forced one: forced and searched in turn
        count = forced_steps(steps)
        got_levels, got_decided = read_log(texts, trials, forced, vdd, name, warmup - 1, lost)
        forced = [i for i in forced if i not in (lost or {})]
        for i in forced:
            wrong = np.nonzero(got_decided[0:2 * count:2, i] != history[i])[0]
            if len(wrong):
                raise MeasureError(f"{name}: {blocks.slice_name(i)} decided {1 - history[i]} in trial "
                                   f"{warmup - 1 + 2 * wrong[0]}, forced to {history[i]} ({force * 1e3:.0f} mV past its level)")
        searched_levels, searched_decided = got_levels[1:2 * count:2], got_decided[1:2 * count:2]
        got = settle(searched_levels, searched_decided, center, half, count, forced, name, lost)
        found[forced], end[forced] = got[0][forced], got[1][forced]
        levels[:count, forced], decided[:count, forced] = searched_levels[:, forced], searched_decided[:, forced]
    return Search(found, end, levels, decided)


def input_search(corner, name, fields, dvt, center, half, steps, part=range(NSLICE), warmup=1):
    """Each slicer's threshold (V, differential at its input) at its fixed code field,
    found by `steps` bisection trials in [center - half, center + half] after a
    warm-up, to resolution(half, steps). Slicers outside `part` read NaN. Ways 0-1
    and 2-3 run as two decks side by side. A threshold beyond an end of its bracket
    is an error. The first evaluation after the operating point leans to 1, so
    `warmup` trials at the center go first and their decisions are dropped."""
    got = run_search(corner, name, fields, dvt, center, half, steps, part, warmup)
    check_ends(got.found, got.end, name)
    return got.found
