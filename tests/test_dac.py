"""The dac bench's figures on known reference curves, its reading of the current sweep
and its model of the thresholds between the codes it searches."""

import numpy as np
import pytest

from model import dac, sar
from model.blocks import NSLICE
from model.measure import MeasureError

LSB = 3.35e-3
CODES = dac.VALUES.astype(float)


def straight(offsets=None, lsb=None):
    offsets = np.zeros(NSLICE) if offsets is None else np.asarray(offsets, float)
    lsb = np.full(NSLICE, LSB) if lsb is None else np.asarray(lsb, float)
    return offsets[:, None] + lsb[:, None] * CODES[None, :]


def no_tolerance():
    return np.zeros((NSLICE, 127))


def check(vth, tolerance=None):
    """The figures of a curve whose steps are its own differences."""
    return dac.figures(vth, np.diff(vth, axis=1), no_tolerance() if tolerance is None else tolerance)


def test_monotonic_curve():
    offsets = np.linspace(-0.02, 0.025, NSLICE)
    lsb = np.full(NSLICE, LSB)
    lsb[7] = 3.5e-3
    figure, worst = check(straight(offsets, lsb))
    assert figure["range_mv"] == pytest.approx((63 * LSB - 0.025) * 1e3)
    assert worst["range_mv"] == "w3k4 at -63"
    assert figure["reversals"] == 0 and worst["reversals"] == "none"
    assert figure["step_mv"] == pytest.approx(3.5)
    assert worst["step_mv"].startswith("w1k2")
    assert figure["lsb_mv"] == pytest.approx((19 * 3.35 + 3.5) / 20)
    assert figure["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figure["step_match_pct"] == pytest.approx((3.35 / 3.5 - 1) * -100)
    assert worst["step_match_pct"] == "way 1: E w1k4 against w1k2"


def test_reversal_across_zero_and_its_tolerance():
    vth = straight()
    vth[4, dac.MINUS_0] += 0.3e-3          # -0 above +0
    figure, worst = check(vth, no_tolerance())
    assert figure["reversals"] == 1
    assert worst["reversals"] == "w0k4 -0 to +0"
    tolerance = no_tolerance()
    tolerance[4, dac.MINUS_0] = 0.4e-3     # within what the two searches can tell apart
    assert check(vth, tolerance)[0]["reversals"] == 0
    falling = straight()
    falling[9, dac.PLUS_1] = falling[9, dac.PLUS_0] - 0.1e-3
    figure, worst = check(falling, no_tolerance())
    assert figure["reversals"] == 1 and worst["reversals"] == "w1k4 +0 to +1"
    assert figure["step_mv"] == pytest.approx((2 * LSB + 0.1e-3) * 1e3)


def test_big_step_at_31_32():
    vth = straight()
    vth[13, dac.PLUS_0 + 32:] += 1.5 * LSB
    figure, worst = check(vth, no_tolerance())
    assert figure["step_mv"] == pytest.approx(2.5 * LSB * 1e3)
    assert worst["step_mv"] == "w2k3 +31 to +32"
    lsb = (126 + 1.5) * LSB / 126
    line = -63 * LSB + lsb * (31 + 63)
    assert figure["inl_lsb"] == pytest.approx(abs(31 * LSB - line) / lsb)
    assert worst["inl_lsb"] == "w2k3 at +31"


@pytest.mark.parametrize("first, second", [(3, 17), (17, 3)])
def test_worst_in_both_orders(first, second):
    offsets = np.zeros(NSLICE)
    offsets[first], offsets[second] = 0.030, 0.020       # first has the shorter reach below zero
    lsb = np.full(NSLICE, LSB)
    lsb[first], lsb[second] = 3.30e-3, 3.45e-3
    figure, worst = check(straight(offsets, lsb))
    assert figure["range_mv"] == pytest.approx((63 * 3.30e-3 - 0.030) * 1e3)
    assert worst["range_mv"] == f"w{first // 5}k{first % 5} at -63"
    assert figure["step_mv"] == pytest.approx(3.45)
    assert worst["step_mv"].startswith(f"w{second // 5}k{second % 5}")


@pytest.mark.parametrize("e_lsb, s_lsb", [(3.45e-3, 3.30e-3), (3.30e-3, 3.45e-3)])
def test_step_match_either_side(e_lsb, s_lsb):
    lsb = np.full(NSLICE, 3.35e-3)
    lsb[14], lsb[11] = e_lsb, s_lsb
    figure, worst = check(straight(lsb=lsb), no_tolerance())
    assert figure["step_match_pct"] == pytest.approx(abs(e_lsb / s_lsb - 1) * 100)
    assert worst["step_match_pct"] == "way 2: E w2k4 against w2k1"


def test_a_falling_reference_prints_a_failing_figure():
    lsb = np.full(NSLICE, LSB)
    lsb[6] = -LSB
    figure, worst = check(straight(lsb=lsb), no_tolerance())
    assert figure["inl_lsb"] == dac.FAILING and figure["step_match_pct"] == dac.FAILING
    assert figure["reversals"] == 126
    assert figure["range_mv"] < 0


def test_missing_or_garbled_thresholds_fail():
    vth = straight()
    with pytest.raises(MeasureError):
        dac.figures(vth[:, :127], np.diff(vth, axis=1), no_tolerance())
    with pytest.raises(MeasureError):
        dac.figures(vth, np.diff(vth, axis=1)[:, :126], no_tolerance()[:, :126])
    vth[2, 40] = np.nan
    with pytest.raises(MeasureError):
        check(vth, no_tolerance())
    with pytest.raises(MeasureError):
        check(straight(), -no_tolerance() - 1e-6)


# the current sweep

def sweep_file(path, vdd=0.7, unit=1.1e-6, drop=None, bad_bit=False):
    """A wrdata file of the clocked sweep with a DAC whose differential current is
    unit * code through each code period."""
    t = np.round(np.arange(0, 128 * dac.CODE_PERIOD + 1e-15, 0.05e-9), 15)
    rows = []
    for time in t:
        k = min(int(time // dac.CODE_PERIOD), 127)
        word = dac.gray(k)
        code = -(word & 63) if word & 64 else word & 63
        drawn = unit * code
        bits = [vdd * (word >> b & 1) for b in range(6, -1, -1)]
        if bad_bit and k == 40:
            bits[3] = vdd / 2
        currents = [drawn / 2 - 20e-6, -drawn / 2 - 20e-6] * 2
        values = currents + bits
        if drop is not None and time > drop:
            break
        rows.append(" ".join(f"{time:.9g} {v:.9e}" for v in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_sweep_known_answer(tmp_path):
    current, low = dac.read_sweep(sweep_file(tmp_path / "s.txt"), 0.7)
    assert current == pytest.approx(1.1e-6 * dac.VALUES, abs=1e-15)
    assert current[dac.PLUS_63] > 0 > current[dac.MINUS_63]         # drawn from dn raises the threshold
    assert low == pytest.approx(current)


def test_read_sweep_failures(tmp_path):
    with pytest.raises(MeasureError, match="not over every code"):
        dac.read_sweep(sweep_file(tmp_path / "a.txt", drop=64 * dac.CODE_PERIOD), 0.7)
    with pytest.raises(MeasureError, match="not at a rail"):
        dac.read_sweep(sweep_file(tmp_path / "b.txt", bad_bit=True), 0.7)
    with pytest.raises(MeasureError):
        dac.read_sweep(tmp_path / "none.txt", 0.7)
    (tmp_path / "c.txt").write_text("0 1 2\n0.05 x 3\n")
    with pytest.raises(MeasureError):
        dac.read_sweep(tmp_path / "c.txt", 0.7)


def test_bit_waves_walk_every_word_once():
    words = []
    for when in dac.sample_times():
        word = 0
        for bit in range(7):
            numbers = [float(v) for v in dac.bit_wave(bit, 0.7).split()]
            x, y = numbers[0::2], numbers[1::2]
            word |= int(round(np.interp(when, x, y) / 0.7)) << bit
        words.append(word)
    assert sorted(words) == list(range(128))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(words, words[1:]))


# thresholds between the searched codes

SEARCHED = (dac.MINUS_63, dac.MINUS_0 - 32, dac.MINUS_1, dac.MINUS_0, dac.PLUS_0, dac.PLUS_1, dac.PLUS_0 + 32,
            dac.PLUS_63)


def found_on(curve, searched=SEARCHED, uncertainty=0.05e-3):
    found = dac.Found()
    for index in searched:
        found.put(index, curve[:, index], np.full(NSLICE, uncertainty), np.zeros(NSLICE, np.int8))
    return found


def test_curves_follow_the_current():
    current = 1.1e-6 * dac.VALUES.astype(float)
    current[dac.PLUS_0 + 32:] += 0.4e-6                 # a step of 1.36 units at 31/32
    gain = 3.0e3                                        # V/A
    offsets = np.linspace(-0.02, 0.02, NSLICE)
    truth = offsets[:, None] + gain * current[None, :]
    vth, steps, tolerance = dac.curves(found_on(truth), current)
    assert vth == pytest.approx(truth)
    assert steps == pytest.approx(np.diff(truth, axis=1))
    assert tolerance[:, 40] == pytest.approx(0)
    assert tolerance[:, dac.MINUS_0] == pytest.approx(0.1e-3)
    assert dac.figures(vth, steps, tolerance)[0]["step_mv"] == pytest.approx(gain * 1.5e-6 * 1e3)
    flat = current.copy()
    flat[dac.PLUS_63] = flat[dac.PLUS_0 + 32] = flat[dac.PLUS_0]
    with pytest.raises(MeasureError):
        dac.curves(found_on(truth), flat)


def test_steps_beside_a_searched_code_follow_the_curve():
    current = 1.1e-6 * dac.VALUES.astype(float)
    truth = np.repeat((3.0e3 * current)[None, :], NSLICE, 0)
    measured = truth.copy()
    measured[:, dac.PLUS_1] += 0.3e-3                   # +1 found 0.3 mV above the curve
    vth, steps, tolerance = dac.curves(found_on(measured), current)
    assert vth[0, dac.PLUS_1] == pytest.approx(measured[0, dac.PLUS_1])
    assert steps[0, dac.PLUS_0] == pytest.approx(3.3e-3 + 0.3e-3)       # +0 to +1: both searched
    assert steps[0, dac.PLUS_1] == pytest.approx(3.3e-3)                # +1 to +2: the curve's
    assert tolerance[0, dac.PLUS_1] == 0 and tolerance[0, dac.PLUS_0] == pytest.approx(0.1e-3)


def test_an_expansive_comparator_is_followed_between_the_anchors():
    current = 1.12e-6 * dac.VALUES.astype(float)
    x = current / current[dac.PLUS_63]
    truth = 0.004 + 0.21 * (0.96 * x + 0.04 * x ** 3)    # 4 % more threshold per ampere at 63
    truth = np.repeat(truth[None, :], NSLICE, 0)
    vth, steps, _ = dac.curves(found_on(truth), current)
    assert np.max(np.abs(vth - truth)) < 1e-9
    assert np.max(np.abs(steps - np.diff(truth, axis=1))) < 1e-9
    line, _, _ = dac.curves(found_on(truth, (dac.MINUS_63, dac.MINUS_0, dac.PLUS_0, dac.PLUS_63)), current)
    assert np.max(np.abs(line - truth)) > 1e-3          # a gain from +-63 alone misses by over 1 mV


# the searches, on a stand-in bank whose thresholds are known

def fake_bank(truth, calls):
    """A sar.run_search that finds truth[i, index] exactly inside the bracket and
    reports the end it reached outside it."""

    def run(corner, name, codes, dvt, center, half, steps, part=range(NSLICE), warmup=1):
        codes = np.asarray(codes, float)
        if codes[0] == 0:
            index = dac.MINUS_0 if np.signbit(codes[0]) else dac.PLUS_0
        else:
            index = int(np.nonzero(dac.VALUES == codes[0])[0][0])
        calls.append((name, index, list(part), half))
        center = np.broadcast_to(center, NSLICE)
        found, end = np.full(NSLICE, np.nan), np.zeros(NSLICE, np.int8)
        for i in part:
            value = truth[i, index]
            end[i] = -1 if value < center[i] - half else 1 if value > center[i] + half else 0
            found[i] = center[i] + end[i] * half if end[i] else value
        return sar.Search(found, end, None, None)
    return run


def expansive_truth(offsets):
    current = 1.12e-6 * dac.VALUES.astype(float)
    x = current / current[dac.PLUS_63]
    return current, offsets[:, None] + (0.21 * (0.96 * x + 0.04 * x ** 3))[None, :]


def test_searches_follow_their_predictions_and_fall_back_to_the_whole_bracket(monkeypatch):
    dvt = np.zeros((NSLICE, 2))
    dvt[:, 1] = np.linspace(-0.02, 0.02, NSLICE)
    offsets = dvt[:, 1].copy()
    offsets[12] += 0.015                                # w2k2 far from its prediction
    current, truth = expansive_truth(offsets)
    calls = []
    monkeypatch.setattr(dac.sar, "run_search", fake_bank(truth, calls))
    found = dac.measure_thresholds(None, current, dvt)
    for index, value in found.value.items():
        assert value == pytest.approx(truth[:, index]), dac.label(index)
    wide = [(name, part) for name, _, part, half in calls if half == dac.WIDE_SEARCH[0]]
    assert wide == [("c+0w", list(range(10, 15))), ("c-0w", list(range(10, 15)))]
    assert [(name, index) for name, index, _, _ in calls[:4]] == [("c+0", dac.PLUS_0), ("c+0w", dac.PLUS_0),
                                                                   ("c-0", dac.MINUS_0), ("c-0w", dac.MINUS_0)]
    vth, steps, tolerance = dac.curves(found, current)
    assert np.max(np.abs(vth - truth)) < 1e-9


def test_an_end_beyond_the_whole_bracket_is_counted_at_the_edge(monkeypatch):
    dvt = np.zeros((NSLICE, 2))
    current, truth = expansive_truth(np.zeros(NSLICE))
    truth[3, dac.PLUS_0:] = 0.35 * dac.VALUES[dac.PLUS_0:] / 63     # w0k3 reaches past the bracket at +63
    monkeypatch.setattr(dac.sar, "run_search", fake_bank(truth, []))
    found = dac.measure_thresholds(None, current, dvt)
    assert found.end[dac.PLUS_63][3] == 1
    assert found.value[dac.PLUS_63][3] == pytest.approx(dac.VTH_BRACKET)
    vth, steps, tolerance = dac.curves(found, current)
    figure, worst = dac.figures(vth, steps, tolerance)
    assert figure["range_mv"] == pytest.approx(210, abs=0.01)
    assert figure["step_mv"] > 4


def test_a_falling_current_is_found_before_any_search():
    current = np.array(dac.VALUES, float) * 1.6e-6
    assert dac.current_reversals(current) == []
    slipped = current.copy()
    slipped[dac.PLUS_0 + 16] = 8 * 1.6e-6
    slipped[dac.MINUS_0 - 16] = -8 * 1.6e-6
    assert dac.current_reversals(slipped) == [dac.MINUS_0 - 16, dac.PLUS_0 + 15]
    zero = current.copy()
    zero[dac.PLUS_0] = 2e-6
    assert dac.current_reversals(zero) == [dac.PLUS_0]
    zero = current.copy()
    zero[dac.MINUS_0] = 2e-6
    assert dac.current_reversals(zero) == [dac.MINUS_0]
    with pytest.raises(MeasureError):
        dac.current_reversals(current[:100])
    with pytest.raises(MeasureError):
        dac.current_reversals(np.where(current > 0, np.nan, current))
