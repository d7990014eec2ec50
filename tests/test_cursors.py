"""The cursors taken from the full-swing pulse responses, on a synthetic front end
whose pulse response, offset and delay are known."""

import numpy as np
import pytest

from model import blocks
from model.blocks import UI
from model.measure import MeasureError

DELAY = 2.0e-9
T0 = 100e-12
# A pulse response at the bank for a +1 bit against -1 (volts): h-1, h0, h1, h2, h3
SHAPE = {-1: 0.008, 0: 0.075, 1: 0.030, 2: 0.012, 3: 0.004}


def response(bits, offset=0.003, asym=0.0):
    """Bank voltage for a bit pattern: offset + sum of d_n * p(t - n UI), p a
    smooth pulse with the SHAPE cursors at its peak and whole UIs after it."""
    t = np.arange(0, T0 + len(bits) * UI + DELAY + 1e-9, 0.5e-12)
    # continuous: zero one UI before the first cursor and one after the last
    ks = np.array([-2, *sorted(SHAPE), 4])
    hs = np.array([0.0, *[SHAPE[k] for k in sorted(SHAPE)], 0.0])

    def p(tau):
        # a raised pulse through the cursors, interpolated in time
        x = (tau - DELAY - 0.5 * UI) / UI
        return np.interp(x, ks, hs, left=0.0, right=0.0)

    v = np.full_like(t, offset)
    d = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    # the transmitter holds its first level before the pattern and its last after it
    held = np.concatenate([np.full(60, d[0]), d, np.full(60, d[-1])])
    for n, dn in enumerate(held, start=-60):
        v += dn * p(t - T0 - n * UI)
    v += asym * (v - offset) ** 2          # an even-order bend: the two polarities part
    level = sum(SHAPE.values())
    return t, v, level


def pulses_for(v, t, bits, run, first, second):
    return {"t": t, "v": v, "pad": v, "t_pos": T0 + first * UI, "t_neg": T0 + second * UI, "run": run, "delay": DELAY}


def test_cursors_known_answer():
    bits, first, second = blocks.pulse_pattern(32)
    # pad the pattern on both sides with its end bits so that the settled levels exist
    padded = np.concatenate([np.zeros(40, np.uint8), bits, np.ones(40, np.uint8)])
    t, v, _ = response(padded)
    got = blocks.cursors(pulses_for(v, t - 40 * UI, padded, 32, first, second))
    assert got["h0"] == pytest.approx(SHAPE[0], abs=5e-4)
    assert got["h1"] == pytest.approx(SHAPE[1], abs=5e-4)
    assert got["h2"] == pytest.approx(SHAPE[2], abs=5e-4)
    assert got["h-1"] == pytest.approx(SHAPE[-1], abs=5e-4)
    assert got["mid"] == pytest.approx(0.003, abs=2e-4)
    assert got["t_peak"] == pytest.approx(DELAY + 0.5 * UI, abs=1e-12)


def test_cursors_of_both_polarities_differ_under_compression():
    bits, first, second = blocks.pulse_pattern(32)
    padded = np.concatenate([np.zeros(40, np.uint8), bits, np.ones(40, np.uint8)])
    t, v, _ = response(padded, asym=2.0)
    got = blocks.cursors(pulses_for(v, t - 40 * UI, padded, 32, first, second))
    assert got["h0_pos"] != pytest.approx(got["h0_neg"], abs=1e-3)


def test_cursors_without_signal_fail():
    bits, first, second = blocks.pulse_pattern(32)
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasureError):
        blocks.cursors(pulses_for(np.zeros_like(t), t, bits, 32, first, second))
