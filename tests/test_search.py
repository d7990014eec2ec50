"""The bank's threshold and sampling-instant searches, on a stand-in bank whose
thresholds are known (no simulation)."""

import numpy as np
import pytest

from model import blocks
from model.blocks import NSLICE
from model.measure import MeasureError


def fake_bank(truth, memory=0.0, noise=0.0):
    """A bank_run that decides 1 where the level exceeds truth[i]; `memory` (V) pulls
    each decision towards the one before, as an incompletely reset comparator would;
    `noise` (V rms, fixed seed) blurs each decision."""
    rng = np.random.default_rng(5)

    def run(corner, name, codes, levels, dvt, waves=None):
        levels = np.asarray(levels, float)
        out = np.zeros(levels.shape, np.uint8)
        last = np.zeros(NSLICE)
        for c in range(levels.shape[0]):
            lean = np.where(last == 1, -memory, memory)
            out[c] = (levels[c] > truth + lean + noise * rng.standard_normal(NSLICE)).astype(np.uint8)
            last = out[c]
        return out
    return run


@pytest.fixture
def truth():
    return np.linspace(-0.07, 0.09, NSLICE) + 0.0013


def test_threshold_known_answer(monkeypatch, truth):
    monkeypatch.setattr(blocks, "bank_run", fake_bank(truth))
    got = blocks.thresholds(None, np.zeros(NSLICE, int), None, "t", center=np.zeros(NSLICE), half=0.1)
    assert np.max(np.abs(got - truth)) < 0.35e-3


def test_threshold_outside_the_first_grid_falls_back_to_the_whole_bracket(monkeypatch, truth):
    monkeypatch.setattr(blocks, "bank_run", fake_bank(truth + 0.15))
    got = blocks.thresholds(None, np.zeros(NSLICE, int), None, "t", center=np.zeros(NSLICE), half=0.024)
    assert np.max(np.abs(got - truth - 0.15)) < 0.35e-3


def test_threshold_past_the_bracket_fails(monkeypatch, truth):
    monkeypatch.setattr(blocks, "bank_run", fake_bank(truth + 0.4))
    with pytest.raises(MeasureError):
        blocks.thresholds(None, np.zeros(NSLICE, int), None, "t")


def test_threshold_with_a_little_memory(monkeypatch, truth):
    monkeypatch.setattr(blocks, "bank_run", fake_bank(truth, memory=0.2e-3))
    got = blocks.thresholds(None, np.zeros(NSLICE, int), None, "t", center=np.zeros(NSLICE), half=0.1)
    assert np.max(np.abs(got - truth)) < 0.5e-3


def test_threshold_with_much_noise_fails(monkeypatch, truth):
    monkeypatch.setattr(blocks, "bank_run", fake_bank(truth, noise=3e-3))
    with pytest.raises(MeasureError):
        blocks.thresholds(None, np.zeros(NSLICE, int), None, "t", center=np.zeros(NSLICE), half=0.1)


def test_crossing_direction_and_monotonic():
    grid = np.arange(5)[:, None] * np.ones((1, NSLICE))
    rising = np.zeros((5, NSLICE), np.uint8)
    rising[3:] = 1
    assert list(blocks.crossing(grid, rising)) == [2] * NSLICE
    assert list(blocks.crossing(grid, 1 - rising, rising=False)) == [2] * NSLICE
    with pytest.raises(MeasureError):
        blocks.crossing(grid, rising, rising=False)      # a swapped sense is caught
    bumpy = rising.copy()
    bumpy[1] = 1
    with pytest.raises(MeasureError):
        blocks.crossing(grid, bumpy)


def test_decisions_read_from_the_bank_logs():
    texts = ["dq0_0 = 0.69\ndq0_1 = 0.01\ndq1_0 = 0.02\n", "dq1_1 = 0.70\n"]
    got = blocks.decisions(texts, 2, 2, 0.7, "run")
    assert got.tolist() == [[1, 0], [0, 1]]
    with pytest.raises(MeasureError):
        blocks.decisions(texts[:1], 2, 2, 0.7, "run")
    # a line near mid-rail after the warm-up trial is an error; in the warm-up it is dropped later
    assert blocks.decisions(["dq0_0 = 0.35\ndq1_0 = 0.7\n"], 2, 1, 0.7, "run").shape == (2, 1)
    with pytest.raises(MeasureError):
        blocks.decisions(["dq0_0 = 0.7\ndq1_0 = 0.35\n"], 2, 1, 0.7, "run")
