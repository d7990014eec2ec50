"""The deck runner's retry at a finer step, and its refusal of a deck whose step it can't find."""

import pytest

from model import spicerun
from model.measure import MeasureError

DECK = "* t\n.tran 1.5e-12 1e-09 0 1.5e-12\n.end\n"


def test_retry_once_at_the_finer_step(monkeypatch):
    seen = []

    def fake_run(corner, name, deck, minutes=20):
        seen.append((name, deck))
        if len(seen) == 1:
            raise MeasureError("ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 6e-09")
        return "ok", 1.0

    monkeypatch.setattr(spicerun, "run", fake_run)
    assert spicerun.run_line_deck(None, "lane", DECK, 1.5e-12, 1e-12) == ("ok", 1.0)
    assert seen[1][0] == "lane_retry"
    assert ".tran 1e-12 1e-09 0 1e-12\n" in seen[1][1]


def test_other_failures_are_not_retried(monkeypatch):
    def fake_run(corner, name, deck, minutes=20):
        raise MeasureError("ngspice reported: Error: no such vector")

    monkeypatch.setattr(spicerun, "run", fake_run)
    with pytest.raises(MeasureError, match="no such vector"):
        spicerun.run_line_deck(None, "lane", DECK, 1.5e-12, 1e-12)


def test_a_deck_without_the_step_is_refused():
    with pytest.raises(MeasureError):
        spicerun.run_line_deck(None, "lane", DECK.replace("1.5e-12", "2e-12"), 1.5e-12, 1e-12)


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        spicerun.corner_from_env()
