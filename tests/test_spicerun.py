"""The deck runner: its retry at a finer step, its refusal of a deck whose step it can't
find, ngspice's statistics read from a log, and the cpu time of the ngspice process."""

import os
import shutil
from pathlib import Path

import pytest

from model import spicerun
from model.measure import MeasureError

DECK = "* t\n.tran 1.5e-12 1e-09 0 1.5e-12\n.end\n"


def test_retry_once_at_the_finer_step(monkeypatch):
    seen = []

    def fake_run(corner, name, deck, minutes=20):
        seen.append((name, deck))
        if len(seen) == 1:
            raise spicerun.DeckFailed("ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 6e-09", 4.0)
        return "ok", 1.0

    monkeypatch.setattr(spicerun, "run", fake_run)
    assert spicerun.run_line_deck(None, "lane", DECK, 1.5e-12, 1e-12) == ("ok", 5.0)
    assert seen[1][0] == "lane_retry"
    assert ".tran 1e-12 1e-09 0 1e-12\n" in seen[1][1]


def test_other_failures_are_not_retried(monkeypatch):
    def fake_run(corner, name, deck, minutes=20):
        raise MeasureError("ngspice reported: Error: no such vector")

    monkeypatch.setattr(spicerun, "run", fake_run)
    with pytest.raises(MeasureError, match="no such vector"):
        spicerun.run_line_deck(None, "lane", DECK, 1.5e-12, 1e-12)


KLU_DECK = "* t\n.options klu\n.tran 2e-12 1e-09 0 2e-12\n.end\n"


def test_an_operating_point_that_fails_on_klu_is_run_once_on_sparse(monkeypatch):
    seen = []

    def fake_run_once(corner, name, deck, minutes=20):
        seen.append((name, deck))
        if len(seen) == 1:
            raise spicerun.DeckFailed("ngspice reported: Error: Transient op failed, timestep too small", 3.0)
        return "ok", 2.0

    monkeypatch.setattr(spicerun, "run_once", fake_run_once)
    assert spicerun.run(None, "bank", KLU_DECK) == ("ok", 5.0)
    assert seen[1][0] == "bank_sparse" and ".options sparse\n" in seen[1][1] and "klu" not in seen[1][1]


@pytest.mark.parametrize("deck, message", [
    (KLU_DECK, "ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 6e-09"),
    (KLU_DECK.replace(".options klu\n", ""), "ngspice reported: Error: Transient op failed, timestep too small"),
])
def test_other_failures_and_decks_are_not_run_on_sparse(monkeypatch, deck, message):
    calls = []

    def fake_run_once(corner, name, deck, minutes=20):
        calls.append(name)
        raise spicerun.DeckFailed(message, 1.0)

    monkeypatch.setattr(spicerun, "run_once", fake_run_once)
    with pytest.raises(MeasureError):
        spicerun.run(None, "bank", deck)
    assert calls == ["bank"]


def test_a_deck_without_the_step_is_refused():
    with pytest.raises(MeasureError):
        spicerun.run_line_deck(None, "lane", DECK.replace("1.5e-12", "2e-12"), 1.5e-12, 1e-12)


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        spicerun.corner_from_env()


# ngspice's statistics

STATISTICS = """No. of Data Rows : 2029
Total elapsed time (seconds) = 9.190 
Total iterations = 4059
Transient iterations = 4056
Transient timepoints = 2029
Accepted timepoints = 2001
Rejected timepoints = 28
Total analysis time (seconds) = 2.5
Transient analysis time = 2.49
"""


def test_statistics_of_a_known_log():
    found = spicerun.statistics("op done\n" + STATISTICS.replace("2.5", "0.4").replace("4059", "12")
                                + "more\n" + STATISTICS)
    assert found.analysis == 2.5 and found.iterations == 4059
    assert found.points == 2029 and found.rejected == 28


@pytest.mark.parametrize("line", ["Total analysis time", "Total iterations", "Transient timepoints",
                                  "Rejected timepoints"])
def test_statistics_without_a_line_fail(line):
    text = "\n".join(row for row in STATISTICS.splitlines() if not row.startswith(line))
    with pytest.raises(MeasureError, match=line.split()[-1]):
        spicerun.statistics(text)


@pytest.mark.parametrize("value", ["2.5.1", "nan", "-3", "inf", "2.5s"])
def test_statistics_with_a_garbled_number_fail(value):
    with pytest.raises(MeasureError):
        spicerun.statistics(STATISTICS.replace("= 2.5\n", f"= {value}\n"))


# the runner on ngspice itself

BUSY = """* cpu-bound transient
V1 a 0 PULSE(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.tran 1p {stop} 0 1p
.control
run
{ending}
.endc
.end
"""


def corner_in(folder):
    Path(folder, ".spiceinit").write_text("set num_threads=1\n")
    return spicerun.Corner("tt", 0.7, 25.0, Path(folder, "h"), Path(folder, "n"), Path(folder), {})


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_cpu_of_the_process_not_the_clock(tmp_path, monkeypatch):
    corner = corner_in(tmp_path)
    ending = "\n".join(spicerun.ENDING)
    text, cpu = spicerun.run(corner, "busy", BUSY.format(stop="300n", ending=ending))
    assert spicerun.statistics(text).points > 250_000
    assert cpu > 0.1

    # a process that waits without working: its cpu stays near zero while the clock runs
    sleeper = tmp_path / "ngspice"
    sleeper.write_text(f"#!/bin/sh\nsleep 1.5\nexec {shutil.which('ngspice')} \"$@\"\n")
    sleeper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    _, idle = spicerun.run(corner, "short", BUSY.format(stop="1n", ending=ending))
    assert idle < 0.5


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_a_deck_without_rusage_fails(tmp_path):
    corner = corner_in(tmp_path)
    with pytest.raises(spicerun.DeckFailed, match="rusage") as caught:
        spicerun.run(corner, "bare", BUSY.format(stop="1n", ending=f"echo {spicerun.DONE}"))
    assert caught.value.cpu >= 0
