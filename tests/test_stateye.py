"""The statistical eye on pulse responses whose eye is known."""

import numpy as np
import pytest
from scipy.special import ndtri

from model import bench, codes, stateye
from model.measure import MeasureError
from model.params import FIRST_CURSOR, NCMP, NSLICE, NWAY, UI, ModelParams, ParamsError

A = 50e-3
LSB = 1e-3


def rectangle(t, width=UI):
    return np.where(np.abs(t) < width / 2, A, 0.0)


def triangle(t):
    return A * np.maximum(0.0, 1 - np.abs(t) / UI)


def model(shape, noise=0.0, offsets=None, instants=(0.0, 0.0, 0.0, 0.0), mid=0.0, zero_step=0.0):
    t = np.arange(-4 * UI, 12 * UI, 0.125e-12)
    v = shape(t)
    k = np.arange(FIRST_CURSOR, 9)
    table = np.array([np.interp(instant + k * UI, t, v) for instant in instants])
    offsets = np.zeros(NSLICE) if offsets is None else np.asarray(offsets, float)
    return ModelParams("test", table, mid, offsets, np.full(NSLICE, LSB), noise, pulse_t=t, pulse_v=v,
                       instants=np.array(instants), zero_step=zero_step)


def way_offsets(shifts):
    return np.repeat(np.asarray(shifts, float), NCMP)


def test_single_cursor_opens_to_the_ui_less_jitter():
    eye = stateye.statistical_eye(model(rectangle), np.zeros(NSLICE, int))
    # each edge moves in by the jitter that a 0.5 error rate outside the eye reaches 1e-12 with
    edge = -ndtri(stateye.TARGET / 0.5) * stateye.JITTER
    assert eye.opening == pytest.approx(np.full(NWAY, UI - 2 * edge), abs=0.3e-12)
    assert eye.h_open_ui == pytest.approx(1 - 2 * edge / UI, abs=0.005)


def test_noise_closes_each_half_by_seven_sigma():
    sigma = 2e-3
    quiet = stateye.statistical_eye(model(rectangle), np.zeros(NSLICE, int))
    noisy = stateye.statistical_eye(model(rectangle, noise=sigma), np.zeros(NSLICE, int))
    assert quiet.halves == pytest.approx(np.full((NWAY, 2), A), abs=0.01e-3)
    closure = -ndtri(stateye.TARGET) * sigma
    assert closure == pytest.approx(7.03 * sigma, abs=0.01 * sigma)
    assert noisy.halves == pytest.approx(np.full((NWAY, 2), A - closure), abs=0.05e-3)


def staircase(h1, h2=0.0):
    def shape(t):
        cursor = np.round(t / UI)
        return np.select([cursor == 0, cursor == 1, cursor == 2], [A, h1, h2], 0.0)
    return shape


def test_a_swapped_sign_of_h1_shows():
    h1 = 15e-3
    right = model(staircase(h1))
    ideal = stateye.ideal_codes(right).codes
    assert [codes.text(field) for field in ideal[:5]] == ["+15", "+15", "-15", "-15", "+50"]
    assert stateye.statistical_eye(right, ideal).halves == pytest.approx(np.full((NWAY, 2), A), abs=0.01e-3)

    wrong = stateye.ideal_codes(model(staircase(-h1))).codes
    assert codes.text(wrong[0]) == "-15"
    halves = stateye.statistical_eye(right, wrong).halves
    assert halves == pytest.approx(np.full((NWAY, 2), A - 2 * h1), abs=0.01e-3)


def test_eye_height_trained_against_exact():
    right = model(staircase(15e-3))
    ideal = stateye.ideal_codes(right)
    trained = stateye.statistical_eye(right, ideal.codes).height
    exact = stateye.eye_height(right, ideal.targets)
    assert trained == pytest.approx(A, abs=0.01e-3) and exact == pytest.approx(A, abs=0.01e-3)
    assert bench.height_ratio_pct(trained, exact) == pytest.approx(100.0, abs=0.01)

    # S(+1, +1) of way 2 four codes high: its ones lose 4 mV
    moved = ideal.codes.copy()
    moved[2 * NCMP] = codes.from_text("+19")
    eye = stateye.statistical_eye(right, moved)
    assert eye.height == pytest.approx(A - 4e-3, abs=0.01e-3)
    assert eye.halves[2] == pytest.approx([A - 4e-3, A], abs=0.01e-3)
    assert stateye.eye_height(right, stateye.thresholds(right, moved)) == pytest.approx(eye.height, abs=1e-9)
    assert bench.height_ratio_pct(eye.height, exact) == pytest.approx(92.0, abs=0.01)


def test_eye_height_refuses_garbled_thresholds():
    good = model(rectangle)
    with pytest.raises(ParamsError):
        stateye.eye_height(good, np.zeros(NSLICE - 1))
    with pytest.raises(ParamsError):
        stateye.eye_height(good, np.full(NSLICE, np.nan))
    with pytest.raises(MeasureError):
        bench.height_ratio_pct(20e-3, 0.0)
    with pytest.raises(MeasureError):
        bench.height_ratio_pct(20e-3, -5e-3)


def test_minus_zero_lies_half_a_step_under_plus_zero():
    params = model(rectangle, zero_step=1.0)
    plus, minus = codes.from_text("+0"), codes.from_text("-0")
    assert params.threshold(3, plus) == pytest.approx(0.5 * LSB)
    assert params.threshold(3, minus) == pytest.approx(-0.5 * LSB)
    assert model(rectangle).threshold(3, minus) == pytest.approx(0.0, abs=1e-15)
    fields = np.full(NSLICE, plus)
    fields[7] = minus
    assert stateye.thresholds(params, fields)[[6, 7]] == pytest.approx([0.5 * LSB, -0.5 * LSB])


def test_levels_follow_the_bits_and_the_sign_of_h1():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    d = 2.0 * bits - 1
    for h1 in (15e-3, -15e-3):
        got = stateye.levels(model(staircase(h1), mid=2e-3), bits, 1, 7)
        assert got == pytest.approx(2e-3 + A * d[1:7] + h1 * d[0:6], abs=1e-9)


def test_levels_hold_the_end_bits_and_use_each_way():
    bits = np.array([1, 0, 1, 1])
    params = model(rectangle)
    params.cursors[2, 0 - FIRST_CURSOR] = 2 * A
    got = stateye.levels(params, bits, 0, 4)
    assert got == pytest.approx([A, -A, 2 * A, A])
    params.cursors[:, -1] = 1e-3          # the last cursor reaches before bit 0: bit 0 held
    assert stateye.levels(params, bits, 0, 1)[0] == pytest.approx(A + 1e-3)


@pytest.mark.parametrize("worse, better", [(2, 1), (1, 2)])
def test_the_worst_way_is_found_whichever_it_is(worse, better):
    shifts = np.zeros(NWAY)
    shifts[worse], shifts[better] = 8e-3, -4e-3
    eye = stateye.statistical_eye(model(triangle, noise=1e-3, offsets=way_offsets(shifts)), np.zeros(NSLICE, int))
    assert eye.worst_way == worse
    assert eye.h_open_ui == pytest.approx(eye.opening[worse] / UI)
    assert eye.opening[worse] < eye.opening[better] < eye.opening[0] - 0.5e-12
    # a threshold raised by 8 mV takes 8 mV from the ones and gives it to the zeros
    assert eye.halves[worse, 1] - eye.halves[worse, 0] == pytest.approx(16e-3, abs=0.1e-3)
    assert eye.height == pytest.approx(eye.halves[worse, 0])


def test_a_late_way_shifts_its_bathtub():
    late = model(triangle, noise=1e-3, instants=(0.0, 2e-12, 0.0, 0.0))
    eye = stateye.statistical_eye(late, np.zeros(NSLICE, int))
    shift = np.round(2e-12 / stateye.PHASE_STEP).astype(int)
    assert eye.bathtub[1][:-shift] == pytest.approx(eye.bathtub[0][shift:], rel=1e-6, abs=1e-300)


def test_isi_distribution_of_two_cursors():
    values, p = stateye.isi_distribution(np.array([1e-3, -0.5e-3]))
    mass = {round(v * 1e4): q for v, q in zip(values, p) if q > 0}
    assert mass == pytest.approx({-15: 0.25, -5: 0.25, 5: 0.25, 15: 0.25})


def test_isi_distribution_off_the_grid_keeps_mean_and_spread():
    rest = np.array([0.073e-3, 0.31e-3, 1.234e-3])
    values, p = stateye.isi_distribution(rest)
    assert p.sum() == pytest.approx(1)
    assert values @ p == pytest.approx(0, abs=1e-12)
    assert np.sqrt((values ** 2) @ p) == pytest.approx(np.sqrt(np.sum(rest ** 2)), rel=0.01)


def test_opening_in_both_orders():
    phases = np.arange(-10, 11) * 1e-12
    errors = np.where((phases > -4e-12) & (phases < 7e-12), 1e-20, 1e-3)
    assert stateye.opening(phases, errors) == pytest.approx(10e-12, abs=1.01e-12)
    assert stateye.opening(-phases[::-1], errors[::-1]) == pytest.approx(10e-12, abs=1.01e-12)
    assert stateye.opening(phases, np.full(phases.size, 1e-3)) == 0.0


@pytest.mark.parametrize("zero_step, code_w2k1, zero_w2k1", [(0.0, "-18", "-1"), (1.0, "-17", "-0")])
def test_ideal_codes_known_answer(zero_step, code_w2k1, zero_w2k1):
    offsets = np.linspace(-9.3e-3, 9.7e-3, NSLICE)
    params = model(staircase(-12e-3, 5e-3), mid=1e-3, offsets=offsets, zero_step=zero_step)
    ideal = stateye.ideal_codes(params)
    i = 5 * 2 + 1                         # way 2, S(+1, -1): mid + h1 - h2
    assert ideal.targets[i] == pytest.approx(1e-3 - 12e-3 - 5e-3)
    assert ideal.targets[5 * 2 + 2] == pytest.approx(1e-3 + 12e-3 + 5e-3)
    # offsets of w2k1, w2k2, w2k4 and w1k0: +1.7, +2.7, +4.7 and -4.3 mV
    assert codes.text(ideal.codes[i]) == code_w2k1         # -17.7 LSB: -17 lies at -17.5 with a step of 1
    assert codes.text(ideal.codes[12]) == "+15"            # +15.3
    assert codes.text(ideal.codes[14]) == "+46"            # +46.3
    assert codes.text(ideal.zero[i]) == zero_w2k1          # -0.7: -1 at 0 LSB from -0 to +0, -0 at 1
    assert codes.text(ideal.zero[5]) == "+5"               # +5.3


def test_garbled_input_raises():
    good = model(rectangle)
    codes = np.zeros(NSLICE, int)
    bare = model(rectangle)
    bare.pulse_t = bare.pulse_v = None
    with pytest.raises(ParamsError):
        stateye.statistical_eye(bare, codes)
    with pytest.raises(ParamsError):
        stateye.statistical_eye(good, codes[:19])
    with pytest.raises(ParamsError):
        stateye.statistical_eye(good, np.full(NSLICE, 128))
    with pytest.raises(ParamsError):
        stateye.statistical_eye(good, np.full(NSLICE, -5))
    with pytest.raises(ParamsError):
        stateye.statistical_eye({"cursors": good.cursors}, codes)
    backwards = model(rectangle)
    backwards.pulse_t = backwards.pulse_t[::-1].copy()
    with pytest.raises(ParamsError):
        stateye.statistical_eye(backwards, codes)
    short = model(rectangle)
    short.pulse_t, short.pulse_v = short.pulse_t[:100], short.pulse_v[:100]
    with pytest.raises(ParamsError):
        stateye.statistical_eye(short, codes)
    with pytest.raises(ParamsError):
        stateye.levels(good, np.array([1, 0, 2]), 0, 3)
    with pytest.raises(ParamsError):
        stateye.levels(good, np.array([1, 0, 1]), 2, 4)
    nan = model(rectangle)
    nan.cursors[1, 1] = np.nan
    with pytest.raises(ParamsError):
        stateye.levels(nan, np.array([1, 0, 1]), 0, 3)
