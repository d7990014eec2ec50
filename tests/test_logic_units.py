"""Unit benches of the calibration engine, the code store and the deserialiser
under Icarus."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.logic_sim import run_unit_bench  # noqa: E402



def bench(folder, name, modules, *plusargs):
    """Run logic/tb/<name>.sv over the given logic modules; its pass and fail counts."""
    result = run_unit_bench(folder, name, modules, *plusargs)
    print("\n".join(result.misses))
    return result


def test_offset_cal(tmp_path):
    result = bench(tmp_path, "offset_cal_tb", ["offset_cal"])
    assert (result.passes, result.fails) == (91, 0)


def test_ref_codes(tmp_path):
    result = bench(tmp_path, "ref_codes_tb", ["ref_codes"])
    assert (result.passes, result.fails) == (30, 0)


@pytest.mark.parametrize("late, skew", [(3, 0), (6, 0), (9, 0), (3, -50), (6, 50), (9, -50), (9, 50)])
def test_rx_deser_word_order(tmp_path, late, skew):
    # clk500 started 3, 6 or 9 clk2g cycles in, at either end of its +-50 ps budget
    result = bench(tmp_path, "rx_deser_tb", ["rx_deser"], f"late={late}", f"skew={skew}")
    assert (result.passes, result.fails) == (40, 0)


@pytest.mark.parametrize("mistake", ["swap_lines", "wrong_edge"])
@pytest.mark.parametrize("skew", [-50, 0, 50])
def test_rx_deser_bench_sees_swapped_lines_and_edges(tmp_path, mistake, skew):
    result = bench(tmp_path, "rx_deser_tb", ["rx_deser"], mistake, f"skew={skew}")
    assert (result.passes, result.fails) == (0, 40)


@pytest.mark.parametrize("skew", [-300, 300])
def test_rx_deser_bench_sees_a_word_a_period_off(tmp_path, skew):
    # clk500 past a rising edge of clk2g takes the slots a shift early or late
    result = bench(tmp_path, "rx_deser_tb", ["rx_deser"], f"skew={skew}")
    assert (result.passes, result.fails) == (0, 40)
