"""Short tests of the lane's measurements: known answers, both orders of a worst,
and inputs that must fail."""

import numpy as np
import pytest

from model import measure as m
from model.measure import MeasureError


def ramp():
    t = np.linspace(0, 100e-12, 101)
    return t, np.interp(t, [0, 40e-12, 60e-12, 100e-12], [0, 0, 0.7, 0.7])


def test_crossing_time_and_edge():
    t, v = ramp()
    rise = m.crossings(t, v, 0.35, "rise")
    assert rise == pytest.approx([50e-12], abs=1e-15)
    assert m.crossings(t, v, 0.35, "fall").size == 0          # a swapped edge finds nothing
    assert m.crossings(t, 0.7 - v, 0.35, "fall") == pytest.approx([50e-12], abs=1e-15)
    with pytest.raises(MeasureError):
        m.crossings(t, v, 0.35, "both")


def test_sample_inside_and_outside():
    t, v = ramp()
    assert m.sample(t, v, [45e-12, 55e-12]) == pytest.approx([0.175, 0.525])
    with pytest.raises(MeasureError):
        m.sample(t, v, [150e-12])
    with pytest.raises(MeasureError):
        m.sample(t, v, [])


def test_bits_and_unsettled():
    bits, bad = m.to_bits([0.02, 0.68, 0.36, 0.1], 0.7)
    assert list(bits) == [0, 1, 1, 0]
    assert list(bad) == [False, False, True, False]
    with pytest.raises(MeasureError):
        m.to_bits([np.nan], 0.7)


def test_capture_slack_picks_the_worst_either_order():
    for changes in ([100e-12, 290e-12], [290e-12, 100e-12]):
        setup, hold = m.capture_slack(changes, [200e-12])
        assert setup == pytest.approx(100e-12) and hold == pytest.approx(90e-12)
    for instants in ([200e-12, 700e-12], [700e-12, 200e-12]):
        setup, hold = m.capture_slack([100e-12, 650e-12, 900e-12], instants)
        assert setup == pytest.approx(50e-12) and hold == pytest.approx(200e-12)


def test_prbs7_period_and_balance():
    bits = m.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64                  # 64 ones and 63 zeros in a period
    with pytest.raises(MeasureError):
        m.prbs7(10, state=0)


def test_sync_and_errors():
    sent = m.prbs7(200)
    received = np.concatenate([np.zeros(9, np.uint8), sent])[:200]     # a lag of 9 bits
    lag = m.sync_lag(received, sent, start=30)
    assert lag == 9
    assert m.count_errors(received, sent, lag, 30) == (0, 170)
    flipped = received.copy()
    flipped[[50, 120]] ^= 1
    assert m.count_errors(flipped, sent, lag, 30) == (2, 170)
    with pytest.raises(MeasureError):
        m.sync_lag(np.zeros(200, np.uint8), sent, start=30)         # seven zeros never stand in PRBS7
    with pytest.raises(MeasureError):
        m.count_errors(received, sent, lag=40, start=30)


def test_margin_sign_and_worst_either_order():
    signal = np.array([0.08, -0.07, 0.05])
    thresholds = np.array([0.01, 0.00, 0.02])
    bits = np.array([1, 0, 1])
    worst, where = m.worst_margin(signal, thresholds, bits)
    assert worst == pytest.approx(0.03) and where == 2
    worst, where = m.worst_margin(signal[::-1], thresholds[::-1], bits[::-1])
    assert worst == pytest.approx(0.03) and where == 0
    # the wrong side of the threshold is a negative margin, not its size
    worst, _ = m.worst_margin(np.array([-0.02]), np.array([0.0]), np.array([1]))
    assert worst == pytest.approx(-0.02)
    with pytest.raises(MeasureError):
        m.worst_margin(signal, thresholds[:2], bits)
    with pytest.raises(MeasureError):
        m.worst_margin(signal, thresholds, np.array([1, 2, 0]))


def test_energy_known_answer_and_sign():
    t = np.linspace(0, 10e-9, 1001)
    i = np.full_like(t, -10e-3)                  # 10 mA delivered at 0.7 V: 7 mW
    e = m.energy_per_bit(t, i, 0.7, 1e-9, 9e-9, 16e9)
    assert e == pytest.approx(7e-3 / 16e9, rel=1e-6)
    with pytest.raises(MeasureError):            # a current of the wrong sign is no energy
        m.energy_per_bit(t, -i, 0.7, 1e-9, 9e-9, 16e9)
    with pytest.raises(MeasureError):
        m.energy_per_bit(t, i, 0.7, 1e-9, 11e-9, 16e9)


def test_code_bits_of_signed_codes():
    assert m.code_bits(-37) == [1, 1, 0, 0, 1, 0, 1]
    assert m.code_bits(5) == [0, 0, 0, 0, 1, 0, 1]
    with pytest.raises(MeasureError):
        m.code_bits(64)


def test_log_that_aborted_but_exited_zero(tmp_path):
    good = "Doing analysis at TEMP = 25\nlane-run-complete\n"
    assert m.check_log(good)
    for bad in ("", "Doing analysis\nTimestep too small; trouble\nlane-run-complete\n",
                "Error: no such vector v(x)\nlane-run-complete\n",
                "Doing analysis at TEMP = 25\n"):
        with pytest.raises(MeasureError):
            m.check_log(bad)


def test_wrdata_reading(tmp_path):
    path = tmp_path / "w.txt"
    t = np.array([0.0, 1e-12, 2e-12])
    np.savetxt(path, np.column_stack([t, [0, 1, 2], t, [3, 4, 5]]))
    times, vectors = m.read_wrdata(path, ["a", "b"])
    assert list(vectors["b"]) == [3, 4, 5]
    with pytest.raises(MeasureError):
        m.read_wrdata(path, ["a"])                 # column count does not fit
    with pytest.raises(MeasureError):
        m.read_wrdata(tmp_path / "missing.txt", ["a"])
    path.write_text("0 1 0 x\n")
    with pytest.raises(MeasureError):
        m.read_wrdata(path, ["a", "b"])


def test_eye_halves_known_answer_and_worst_either_order():
    ways = np.array([0, 0, 1, 1, 0, 1, 0, 1])
    bits = np.array([1, 0, 1, 0, 1, 0, 0, 1])
    thresholds = np.full(8, 0.010)
    signal = np.array([0.070, -0.050, 0.060, -0.040, 0.050, -0.030, -0.060, 0.080])
    halves = m.eye_halves(signal, thresholds, bits, ways, nway=2)
    assert halves == pytest.approx(np.array([[0.040, 0.060], [0.050, 0.040]]))
    order = np.arange(8)[::-1]
    again = m.eye_halves(signal[order], thresholds[order], bits[order], ways[order], nway=2)
    assert again == pytest.approx(halves)
    # a threshold moved up by 20 mV opens the 0s by as much as it closes the 1s
    moved = m.eye_halves(signal, thresholds + 0.020, bits, ways, nway=2)
    assert moved[:, 0] == pytest.approx(halves[:, 0] - 0.020)
    assert moved[:, 1] == pytest.approx(halves[:, 1] + 0.020)


def test_eye_halves_fail_without_a_bit_of_each_kind():
    with pytest.raises(MeasureError):
        m.eye_halves([0.05, 0.06], [0.0, 0.0], [1, 1], [0, 0], nway=1)
    with pytest.raises(MeasureError):
        m.eye_halves([0.05, np.nan], [0.0, 0.0], [1, 0], [0, 0], nway=1)
    with pytest.raises(MeasureError):
        m.eye_halves([0.05], [0.0, 0.0], [1, 0], [0, 0], nway=1)


def test_eye_error_takes_the_worst_half_either_order():
    lane = np.array([[0.060, 0.050], [0.040, 0.080]])
    model = np.array([[0.066, 0.050], [0.030, 0.080]])
    assert m.eye_error_pct(model, lane) == pytest.approx(25.0)
    assert m.eye_error_pct(model[::-1], lane[::-1]) == pytest.approx(25.0)
    # a common threshold error moves the halves apart though their sum holds
    shifted = lane + np.array([[0.020, -0.020]])
    assert m.eye_error_pct(shifted, lane) == pytest.approx(50.0)


def test_eye_error_refuses_closed_or_garbled_halves():
    with pytest.raises(MeasureError):
        m.eye_error_pct([[0.01, 0.02]], [[0.0, 0.02]])
    with pytest.raises(MeasureError):
        m.eye_error_pct([[0.01, 0.02]], [[0.01, 0.02], [0.01, 0.02]])
    with pytest.raises(MeasureError):
        m.eye_error_pct([[np.nan, 0.02]], [[0.01, 0.02]])
