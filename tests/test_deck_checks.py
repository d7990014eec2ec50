"""The comparisons of the lane's cheaper decks with their fuller forms: known
differences, the worst found in either order, and inputs that must be refused."""

from types import SimpleNamespace

import numpy as np
import pytest

from model import deck_checks, measure
from model.blocks import NCMP, NWAY, UI
from model.characterise import PulseResponses
from model.measure import MeasureError

DELAY = 2555e-12
BITS = measure.prbs7(192)


def pulse(offsets, peak=50e-12, height=0.08):
    return height * np.exp(-((offsets - peak) / 30e-12) ** 2)


def responses(delay=DELAY, shift=0.0, plus_bump=0.0, minus_bump=0.0, low=-0.07):
    offsets = np.arange(-3 * UI, 48 * UI, 0.25e-12)
    plus, minus = pulse(offsets - shift), pulse(offsets - shift)
    plus[1000] += plus_bump
    minus[2000] += minus_bump
    return PulseResponses(offsets + delay, plus, minus, low, -low, delay)


def test_the_same_pulse_tau_earlier_is_unchanged():
    found = deck_checks.compare_pulses(responses(), responses(delay=0.0), BITS)
    assert found.pulse < 1e-12 and found.levels == 0 and np.max(np.abs(found.differences)) < 1e-12
    assert found.lane < 1e-12
    assert found.peak == pytest.approx(0, abs=1e-15)


def test_the_larger_difference_of_either_polarity():
    for plus, minus in ((0.3e-3, -0.2e-3), (0.2e-3, -0.3e-3)):
        found = deck_checks.compare_pulses(responses(), responses(0.0, plus_bump=plus, minus_bump=minus), BITS)
        assert found.pulse == pytest.approx(0.3e-3, rel=1e-6)
    found = deck_checks.compare_pulses(responses(), responses(0.0, low=-0.0702), BITS)
    assert found.levels == pytest.approx(0.2e-3, rel=1e-6)


def test_a_later_pulse_shows_as_a_later_peak():
    found = deck_checks.compare_pulses(responses(), responses(0.0, shift=1e-12), BITS)
    assert found.peak == pytest.approx(1e-12, abs=0.3e-12)
    assert found.pulse > 1e-3


def test_pulses_on_different_grids_are_refused():
    with pytest.raises(MeasureError):
        deck_checks.compare_pulses(responses(), responses(delay=DELAY), BITS)
    for cut, refused in ((1, False), (2, True)):
        short = responses(0.0)
        short.tau, short.plus, short.minus = short.tau[:-cut], short.plus[:-cut], short.minus[:-cut]
        if refused:
            with pytest.raises(MeasureError):
                deck_checks.compare_pulses(responses(), short, BITS)
        else:
            assert deck_checks.compare_pulses(responses(), short, BITS).pulse < 1e-12


def test_cursor_differences_summed_over_the_bits():
    cursors = np.arange(-1, 41)
    differences = np.zeros(len(cursors))
    differences[cursors == 1] = 0.1e-3
    signs = np.array([1, -1, -1, 1, 1, 1, -1])
    change = deck_checks.superposed(differences, cursors, signs, np.arange(1, 7))
    assert change == pytest.approx(0.1e-3 * signs[:6])           # each UI moves by the bit before it
    differences[cursors == 2] = -0.05e-3
    change = deck_checks.superposed(differences, cursors, signs, np.arange(2, 7))
    assert change == pytest.approx(0.1e-3 * signs[1:6] - 0.05e-3 * signs[:5])
    assert np.max(np.abs(change)) == pytest.approx(0.15e-3)


def test_a_changed_cursor_moves_the_lane():
    whole = responses()
    bare = responses(0.0)
    peak = 50e-12
    bump = (np.abs(bare.tau - (peak + 2 * UI)) < 10e-12)
    bare.plus[bump] += 0.2e-3
    bare.minus[bump] += 0.2e-3
    found = deck_checks.compare_pulses(whole, bare, BITS)
    assert np.max(np.abs(found.differences)) == pytest.approx(0.2e-3, rel=1e-6)
    assert found.lane == pytest.approx(0.2e-3, rel=1e-6)


def lane_run(margin=0.050, halves=0.040, flip=None, lag=3):
    uis = np.arange(8, 136)
    captured = (np.arange(140 * NCMP).reshape(140, NCMP) % 3 == 0).astype(np.uint8)
    received = captured[:, 0].copy()
    if flip is not None:
        captured[flip] ^= 1
        received[flip[0]] = captured[flip[0], 0]
    return SimpleNamespace(lag=lag, uis=uis, decisions=SimpleNamespace(captured=captured, received=received),
                           margin=margin, lane_halves=np.full((NWAY, 2), halves))


def test_the_same_lane_at_two_steps():
    found = deck_checks.compare_steps(lane_run(), lane_run())
    assert found.same and found.decisions == 0 and found.margin == 0 and found.halves == 0


def test_one_decision_of_one_comparator_differs():
    found = deck_checks.compare_steps(lane_run(), lane_run(flip=(20, 3)))
    assert found.decisions == 1 and found.received == 0 and not found.same
    found = deck_checks.compare_steps(lane_run(), lane_run(flip=(20, 0)))
    assert found.decisions == 1 and found.received == 1 and not found.same
    # a decision outside the compared bits does not count
    assert deck_checks.compare_steps(lane_run(), lane_run(flip=(137, 3))).same


def test_levels_against_the_tolerance_in_both_orders():
    for first, second in ((0.050, 0.0502), (0.0502, 0.050)):
        found = deck_checks.compare_steps(lane_run(margin=first), lane_run(margin=second))
        assert found.margin == pytest.approx(0.2e-3) and not found.same
    near = deck_checks.compare_steps(lane_run(halves=0.040), lane_run(halves=0.04005))
    assert near.halves == pytest.approx(0.05e-3) and near.same
    one = lane_run()
    one.lane_halves[2, 1] -= 0.15e-3
    for pair in ((one, lane_run()), (lane_run(), one)):
        found = deck_checks.compare_steps(*pair)
        assert found.halves == pytest.approx(0.15e-3) and not found.same


def test_lanes_that_compared_different_bits_are_refused():
    with pytest.raises(MeasureError):
        deck_checks.compare_steps(lane_run(lag=3), lane_run(lag=4))


def test_usage():
    assert deck_checks.main(["deck_checks"]) == 2
    assert deck_checks.main(["deck_checks", "step"]) == 2
    assert deck_checks.main(["deck_checks", "step", "1.5e-12"]) == 2
    assert deck_checks.main(["deck_checks", "step", "2e-12", "2e-12"]) == 2
    assert deck_checks.main(["deck_checks", "delay", "x"]) == 2
