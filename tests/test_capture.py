"""The lane's capture of the 40 latch lines at the logic's instants, on synthetic
waveforms whose decisions are known: each line is made the way the bank makes it
(latch a takes even firings, latch b odd ones, each settling T_D after its way's edge)."""

import numpy as np
import pytest

from model import lane
from model.blocks import NCMP, NWAY, UI
from model.measure import MeasureError

VDD = 0.7
EDGE0 = 400e-12


def synthetic(decisions, t_d=lane.T_D, stop=None):
    """Waveforms of the lines and the logic clock for decisions[n, k] (UI n = 4j + w)."""
    plan = lane.clock_plan(EDGE0)
    n_ui = decisions.shape[0]
    stop = stop or EDGE0 + (n_ui // 4 + 3) * lane.PERIOD4
    t = np.arange(0, stop, 0.5e-12)
    vec = {}
    for w in range(NWAY):
        first = plan[f"ck4_{w}"][0]
        for k in range(NCMP):
            for side, parity in (("a", 0), ("b", 1)):
                level = np.zeros_like(t)
                for j in range(parity, n_ui // 4, 2):
                    n = 4 * j + w
                    change = first + j * lane.PERIOD4 + t_d
                    level = np.where(t >= change, decisions[n, k] * VDD, level)
                vec[f"q{w}{k}{side}"] = level
    capture, period = plan["clk_logic"]
    phase = np.mod(t - capture, period)
    vec["clk"] = np.where(phase < period / 2, VDD, 0.0)
    vec["clk"][t < capture - 1e-12] = 0.0
    return t, vec, plan


def test_capture_reads_each_ui_from_its_way_and_latch():
    rng = np.random.default_rng(3)
    decisions = rng.integers(0, 2, size=(64, NCMP)).astype(np.uint8)
    t, vec, plan = synthetic(decisions)
    s, unsettled, filled, slack = lane.capture(t, vec, VDD, plan)
    assert filled[:60].all()
    assert np.array_equal(s[:60], decisions[:60])
    assert not unsettled[:60].any()
    # the window: lines change T_D after their edge; captures sit mid-window
    assert slack["setup"] == pytest.approx((2 * lane.PERIOD4 - 3 * UI - lane.T_D) / 2, abs=2e-12)


def test_capture_sees_swapped_latches():
    rng = np.random.default_rng(4)
    decisions = rng.integers(0, 2, size=(64, NCMP)).astype(np.uint8)
    t, vec, plan = synthetic(decisions)
    for w in range(NWAY):
        for k in range(NCMP):
            vec[f"q{w}{k}a"], vec[f"q{w}{k}b"] = vec[f"q{w}{k}b"], vec[f"q{w}{k}a"]
    s, _, _, _ = lane.capture(t, vec, VDD, plan)
    assert not np.array_equal(s[:60], decisions[:60])


def test_late_lines_show_in_the_window():
    decisions = np.ones((64, NCMP), np.uint8)
    decisions[::3] = 0
    on_time = lane.capture(*synthetic(decisions)[:2], VDD, synthetic(decisions)[2])[3]
    t, vec, plan = synthetic(decisions, t_d=lane.T_D + 100e-12)
    late = lane.capture(t, vec, VDD, plan)[3]
    assert late["setup"] == pytest.approx(on_time["setup"] - 100e-12, abs=2e-12)


def test_capture_without_clock_fails():
    decisions = np.zeros((32, NCMP), np.uint8)
    t, vec, plan = synthetic(decisions)
    vec["clk"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        lane.capture(t, vec, VDD, plan)


def test_chosen_branch_follows_the_two_previous_bits():
    sent = np.array([1, 1, 0, 1, 0, 0, 1, 1], np.uint8)
    uis = np.arange(2, 8)
    # (a, b) = (d[n-1], d[n-2]): k = 2*(a == 0) + (b == 0), way n mod 4
    want = [2 * 5 + 0, 3 * 5 + 2, 0 * 5 + 1, 1 * 5 + 2, 2 * 5 + 3, 3 * 5 + 1]
    assert list(lane.chosen_slices(sent, 0, uis)) == want
    # a lag of one bit reads each branch one bit earlier
    assert list(lane.chosen_slices(sent, 1, uis[1:])) == [3 * 5 + 0, 0 * 5 + 2, 1 * 5 + 1, 2 * 5 + 2, 3 * 5 + 3]
