"""The offset bench's model of offset_cal's walk against the RTL under Icarus: the
same decisions, as counts of ones at each level, must give the same zero codes
and the same failure."""

from pathlib import Path

import numpy as np
import pytest

from model import codes, logic_sim
from model.measure import MeasureError
from model.offset import (BANK_INDEX, INPUT_NOT_QUIET, INPUT_NOT_QUIET_WAY, PAIR_WORDS, PLUS_ZERO, QUIET_STEP, STEPS,
                          TURNS, ZERO_OUT_OF_REACH, Search, SearchFailed, zero_codes)

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "logic" / name for name in ("offset_cal.sv", "ref_codes.sv", "tb/offset_search_tb.sv")]
NCOMP, NFIRE, LEVELS = 20, 8, 128


def write_table(path, table):
    path.write_text("\n".join(" ".join(f"{v:x}" for v in row) for row in table) + "\n")
    return path


def rtl(folder, table, search=None, wait=0):
    """(zero levels, fail, cause, index) of offset_cal under Icarus, with ones[i,
    level] of eight firings deciding every word, and search[i, level] the first six
    votes of each comparator. A comparator without a valid zero reads -1."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    args = [f"table={write_table(folder / 'table.hex', table)}", f"wait={wait}"]
    if search is not None:
        args.append(f"search={write_table(folder / 'search.hex', search)}")
    found = logic_sim.figures(logic_sim.simulate("offset_search_tb", SOURCES, folder, args))
    fail, cause, index, valid = (logic_sim.figure(found, name) for name in ("fail", "cause", "index", "valid"))
    zero = np.array([logic_sim.figure(found, f"zero{i}") if valid >> i & 1 else -1 for i in range(NCOMP)])
    return zero, fail, cause, index


def model(table, search=None, single=False):
    """(levels, failure) of the model on the same tables, at the end of its walk,
    the failure None or SearchFailed: a word of eight firings a step and
    PAIR_WORDS words at each level of the pair, or one decision a step where the
    tables hold only 0 and 8."""
    search = table if search is None else search
    walker = Search()
    taken = 0
    try:
        while not walker.done:
            levels = codes.level(walker.codes())
            ones = (search if taken < STEPS - 1 else table)[np.arange(NCOMP), levels]
            if single:
                walker.take(ones // NFIRE, 1)
            else:
                words = np.where(walker.counting(), PAIR_WORDS, 1)
                walker.take(ones * words, NFIRE * words)
            taken += 1
    except SearchFailed as failure:
        return codes.level(walker.codes()), failure
    return codes.level(walker.zero), None


def steps(crossings):
    """Every comparator decides 1 below its crossing level and 0 from it on."""
    line = np.arange(LEVELS)[None, :]
    return np.where(line < np.asarray(crossings)[:, None], NFIRE, 0)


def compare(folder, table, search=None, single=False, wait=0):
    """Run both. They must agree on the failure, and on the zero field of every
    comparator before the failing one in turn, the only ones valid in the RTL.
    Returns the RTL's (zero levels, fail, cause, index)."""
    zero, fail, cause, index = got = rtl(folder, table, search, wait)
    levels, failure = model(table, search, single)
    passed = np.ones(NCOMP, bool)
    if fail:
        assert failure is not None and (failure.cause, failure.index) == (cause, index), str(failure)
        if cause != INPUT_NOT_QUIET_WAY:
            passed[TURNS[TURNS.index(index):]] = False
    else:
        assert failure is None, str(failure)
    assert (zero >= 0).tolist() == passed.tolist()
    assert codes.from_level(levels[passed]).tolist() == codes.from_level(zero[passed]).tolist()
    return got


def test_clean_steps_match_the_rtl(tmp_path):
    rng = np.random.default_rng(3)
    crossings = rng.integers(PLUS_ZERO - 20, PLUS_ZERO + 21, NCOMP)
    crossings[:5] = [64, 65, 63, 123, 4]        # +0, +1, -0 and the ends kept
    table = steps(crossings)
    zero, fail, _, _ = compare(tmp_path, table, single=True)
    assert not fail and zero.tolist() == crossings.tolist()
    assert [codes.text(f) for f in codes.from_level(zero[:5])] == ["+0", "+1", "-0", "+59", "-59"]
    assert model(table)[0].tolist() == crossings.tolist()
    assert rtl(tmp_path / "wait", table, wait=3)[0].tolist() == zero.tolist()


def test_lo_hi_choice_and_a_tie(tmp_path):
    crossings = np.full(NCOMP, PLUS_ZERO + 3)
    table = steps(crossings)
    lo, hi = PLUS_ZERO + 2, PLUS_ZERO + 3
    # (ones at lo, ones at hi) of eight, each still a majority at lo and not at hi:
    # 5 + 2 keeps lo, 5 + 3 ties and keeps hi, 7 + 0 keeps lo, 8 + 4 keeps hi
    for i, (at_lo, at_hi) in enumerate([(5, 2), (5, 3), (7, 0), (8, 4)]):
        table[5 * i, lo], table[5 * i, hi] = at_lo, at_hi
    zero, fail, _, _ = compare(tmp_path, table)
    assert not fail and zero[[0, 5, 10, 15]].tolist() == [lo, hi, lo, hi]


def test_noisy_and_uneven_decisions(tmp_path):
    rng = np.random.default_rng(11)
    line = np.arange(LEVELS)[None, :]
    crossings = rng.uniform(PLUS_ZERO - 12, PLUS_ZERO + 12, NCOMP)[:, None]
    chance = 1 / (1 + np.exp((line - crossings) / 0.8))
    table = rng.binomial(NFIRE, chance)
    table[5, 40:70] = rng.integers(0, NFIRE + 1, 30)          # a comparator that turns more than once
    search = rng.binomial(NFIRE, chance)
    compare(tmp_path, table, search)


def test_a_misled_search_moves_its_pair(tmp_path):
    # a search table that reads the other way at one level: the pair moves
    # down once, down twice, up once, up twice, and a third move is not taken
    crossings = np.full(NCOMP, PLUS_ZERO)
    cases = {0: (70, 70, 70), 5: (70, 72, 70), 10: (69, 68, 69), 15: (70, 68, 70), 1: (69, 72, 70), 6: (71, 68, 70)}
    for i, (crossing, _, _) in cases.items():
        crossings[i] = crossing
    table = steps(crossings)
    search = table.copy()
    for i, (_, misled, _) in cases.items():
        search[i, misled] = NFIRE - search[i, misled]
    zero, fail, _, _ = compare(tmp_path, table, search)
    assert not fail and {i: zero[i] for i in cases} == {i: want for i, (_, _, want) in cases.items()}


# each with a comparator of lower index, later in turn, out of reach the same way
@pytest.mark.parametrize("index, crossing, later", [
    (13, LEVELS, 4),            # never turns
    (15, 0, 1),                 # always 0
    (6, 3, 2),                  # the zero within the quiet step of -63
    (17, 124, 8),               # and of +63
])
def test_end_of_reach_names_the_comparator_first_in_turn(tmp_path, index, crossing, later):
    crossings = np.full(NCOMP, PLUS_ZERO)
    crossings[[index, later]] = crossing
    _, fail, cause, got = compare(tmp_path, steps(crossings), single=True)
    assert (fail, cause, got) == (1, ZERO_OUT_OF_REACH, index)


@pytest.mark.parametrize("above, index", [(True, 7), (False, 16)])
def test_a_loud_comparator_is_named(tmp_path, above, index):
    crossings = np.full(NCOMP, PLUS_ZERO)
    table = steps(crossings)
    side = QUIET_STEP if above else -QUIET_STEP
    table[index, PLUS_ZERO + side] = 2 if above else NFIRE - 2
    table[8, PLUS_ZERO + side] = 2 if above else NFIRE - 2           # w1k3, later in turn
    _, fail, cause, got = compare(tmp_path, table)
    assert (fail, cause, got) == (1, INPUT_NOT_QUIET, index)
    table[[index, 8], PLUS_ZERO + side] = 1 if above else NFIRE - 1  # one dissent passes
    assert compare(tmp_path / "one", table)[1] == 0


@pytest.mark.parametrize("sums, index", [
    ((305, 305, 365, 305), 2),                  # way 2 nine levels above the bank
    ((307, 307, 360, 306), None),               # eight
    ((320, 275, 320, 365), 1),                  # ways 1 and 3 nine off: the first is named
    ((352, 353, 352, 353), BANK_INDEX),         # the bank seven levels above 63.5
    ((287, 288, 287, 288), None),               # six below
])
def test_way_and_bank_means(tmp_path, sums, index):
    crossings = np.concatenate([s // 5 + np.arange(5) - 2 + np.array([0, 0, s % 5, 0, 0]) for s in sums])
    zero, fail, cause, got = compare(tmp_path, steps(crossings))
    assert zero.tolist() == crossings.tolist()
    assert (fail, cause, got) == ((0, 0, 0) if index is None else (1, INPUT_NOT_QUIET_WAY, index))


def test_the_model_refuses_bad_counts():
    search = Search()
    with pytest.raises(MeasureError):
        search.take(np.full(NCOMP, 2), 1)
    with pytest.raises(MeasureError):
        search.take(np.full(NCOMP - 1, 1), 1)
    with pytest.raises(MeasureError):
        search.take(np.full(NCOMP, 0.5), 1)
    with pytest.raises(MeasureError):
        search.take(np.full(NCOMP, 1), np.ones(NCOMP - 1, int))
    with pytest.raises(MeasureError):
        search.take(np.zeros(NCOMP, int), 0)


def test_the_model_refuses_unequal_pair_counts():
    search = Search()
    for _ in range(STEPS):
        search.take((codes.level(search.codes()) < 70).astype(int), 1)
    assert search.counting().all()
    search.take(np.full(NCOMP, 8), 8)
    with pytest.raises(MeasureError):
        search.take(np.full(NCOMP, 4), 32)


def test_zero_codes_known_answer():
    crossings = np.tile([44, 54, 64, 74, 84], 4)
    crossings[[3, 8]] = [63, 64]

    def decide(fields, counting):
        return (codes.level(fields) < crossings).astype(int), 1
    got = zero_codes(decide)
    assert codes.level(got).tolist() == crossings.tolist()
    assert codes.text(got[3]) == "-0" and codes.text(got[8]) == "+0"


def test_a_missing_table_entry_fails(tmp_path):
    table = steps(np.full(NCOMP, PLUS_ZERO))
    path = write_table(tmp_path / "table.hex", table[:-1])
    with pytest.raises(RuntimeError):
        logic_sim.simulate("offset_search_tb", SOURCES, tmp_path, [f"table={path}"])
    with pytest.raises(RuntimeError):
        logic_sim.simulate("offset_search_tb", SOURCES, tmp_path,
                           [f"table={write_table(tmp_path / 'full.hex', table)}", f"search={path}"])
