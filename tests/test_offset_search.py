"""The offset bench's model of offset_cal's search against the RTL under Icarus: the
same decisions, as counts of ones at each code, must give the same zero codes."""

from pathlib import Path

import numpy as np
import pytest

from model import logic_sim
from model.measure import MeasureError
from model.offset import OFFSET, Search, SearchFailed, zero_codes

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "logic" / "offset_cal.sv", ROOT / "logic" / "tb" / "offset_search_tb.sv"]
NCOMP, NFIRE, CODES = 20, 8, 128


def rtl(folder, table, wait=0):
    """Zero codes, fail, cause and index from offset_cal under Icarus with the table
    ones[i, code + 64] (of eight firings) deciding every word."""
    path = Path(folder) / "table.hex"
    path.write_text("\n".join(" ".join(f"{v:x}" for v in row) for row in table) + "\n")
    found = logic_sim.figures(logic_sim.simulate("offset_search_tb", SOURCES, folder, [f"table={path}", f"wait={wait}"]))
    zero = np.array([logic_sim.figure(found, f"zero{i}") for i in range(NCOMP)])
    return zero, logic_sim.figure(found, "fail"), logic_sim.figure(found, "cause"), logic_sim.figure(found, "index")


def model(table, single=False):
    """The model on the same table: a word of eight firings a search step and four
    words at each of lo and hi, or one decision a step where the table holds only
    0 and 8 (the noiseless bench)."""
    def decide(codes):
        counts = table[np.arange(NCOMP), codes + OFFSET]
        if single:
            return counts // NFIRE, 1
        return counts, NFIRE
    search = Search(NCOMP)
    while not search.done:
        counts, total = decide(search.codes())
        if search.phase in ("low", "high"):
            counts, total = counts * (1 if single else 4), total * (1 if single else 4)
        search.take(counts, total)
    return search.codes()


def steps(crossings):
    """Every comparator decides 1 below its crossing (code + 64) and 0 from it on."""
    t = np.arange(CODES)[None, :]
    return np.where(t < np.asarray(crossings)[:, None], NFIRE, 0)


def compare(folder, table, single=False):
    zero, fail, cause, index = rtl(folder, table)
    if fail and cause == 1:
        with pytest.raises(SearchFailed) as caught:
            model(table, single)
        assert caught.value.index == index
    else:
        assert model(table, single).tolist() == zero.tolist()
    return zero, fail, cause, index


def test_single_decisions_match_the_rtl(tmp_path):
    rng = np.random.default_rng(3)
    crossings = rng.integers(OFFSET - 20, OFFSET + 21, NCOMP)
    crossings[:5] = [OFFSET, OFFSET + 1, OFFSET - 1, OFFSET + 59, OFFSET - 59]     # the last two at the ends kept
    table = steps(crossings)
    zero, fail, _, _ = compare(tmp_path, table, single=True)
    # noiseless: lo and hi tie, the zero stays at hi, the crossing itself
    assert (zero + OFFSET).tolist() == crossings.tolist()
    assert model(table).tolist() == zero.tolist()


def test_lo_hi_choice_and_a_tie(tmp_path):
    crossings = np.full(NCOMP, OFFSET + 3)
    table = steps(crossings)
    lo, hi = OFFSET + 2, OFFSET + 3
    # (ones at lo, ones at hi) of eight, each still a majority at lo and not at hi:
    # 5 + 2 < 8 keeps lo, 5 + 3 ties and keeps hi, 6 + 3 keeps hi, 8 + 0 ties
    for i, (at_lo, at_hi) in enumerate([(5, 2), (5, 3), (6, 3), (8, 0)]):
        table[i, lo], table[i, hi] = at_lo, at_hi
    zero, fail, _, _ = compare(tmp_path, table)
    assert (zero[:4] + OFFSET).tolist() == [lo, hi, hi, hi]


def test_noisy_and_uneven_decisions(tmp_path):
    rng = np.random.default_rng(11)
    t = np.arange(CODES)[None, :]
    crossings = rng.uniform(OFFSET - 30, OFFSET + 30, NCOMP)[:, None]
    chance = 1 / (1 + np.exp((t - crossings) / 0.8))
    table = rng.binomial(NFIRE, chance)
    table[5, 40:70] = rng.integers(0, NFIRE + 1, 30)          # a comparator that turns more than once
    compare(tmp_path, table)


@pytest.mark.parametrize("index, crossing, why", [
    (7, CODES, "all ones"),                 # never turns: hi would be 128
    (12, 0, "all zeros"),                   # turns below code -63
    (3, OFFSET + 60, "hi within the quiet step"),
    (16, OFFSET - 60, "lo within the quiet step"),
])
def test_end_of_reach_names_the_comparator(tmp_path, index, crossing, why):
    crossings = np.full(NCOMP, OFFSET)
    crossings[index] = crossing
    crossings[index + 2] = crossing           # a later one refused too: the lowest is named
    _, fail, cause, got = compare(tmp_path, steps(crossings), single=True)
    assert (fail, cause, got) == (1, 1, index)


def test_the_model_refuses_bad_counts():
    search = Search(NCOMP)
    with pytest.raises(MeasureError):
        search.take(np.full(NCOMP, 2), 1)
    with pytest.raises(MeasureError):
        search.take(np.full(NCOMP - 1, 1), 1)
    with pytest.raises(MeasureError):
        search.take(np.full(NCOMP, 0.5), 1)


def test_zero_codes_known_answer():
    offsets = np.linspace(-40, 40, NCOMP).round().astype(int)
    # a comparator decides 1 while its code lies below its offset in steps
    got = zero_codes(lambda codes: ((codes < offsets).astype(int), 1))
    assert got.tolist() == offsets.tolist()


def test_a_missing_table_entry_fails(tmp_path):
    table = steps(np.full(NCOMP, OFFSET))
    path = tmp_path / "table.hex"
    path.write_text("\n".join(" ".join(f"{v:x}" for v in row) for row in table[:-1]) + "\n")
    with pytest.raises(RuntimeError):
        logic_sim.simulate("offset_search_tb", SOURCES, tmp_path, [f"table={path}"])
