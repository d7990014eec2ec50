"""Running ngspice decks for the lane and its block simulations.

A bench run by signoff gets the corner through its environment: SIGNOFF_HEADER
(models, .temp, .param vdd and the corner's parameters), SIGNOFF_NETLIST (the
leaf cells) and SIGNOFF_DIR (the run's own folder). Every deck written here
includes both, and the levels above the leaves from spice/.
"""

import dataclasses
import math
import os
import re
import subprocess
import time
from pathlib import Path

from .measure import MeasureError, check_log

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/ctle.sp", "spice/slicer.sp", "spice/way.sp", "spice/rx_slice.sp"]
DONE = "lane-run-complete"
ENDING = ("rusage all", f"echo {DONE}")     # the last lines of every deck's .control block
POLL = 0.2                                  # s between looks at a running ngspice


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    params: dict

    @property
    def rscale(self):
        return self.params.get("rscale", 1.0)

    @property
    def cscale(self):
        return self.params.get("cscale", 1.0)


def corner_from_env():
    """The corner that signoff gives a command bench. Anything missing is an error."""
    need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset (use 'signoff sim signoff/rx.toml lane --corner tt')")
    params = {}
    for name in ("RSCALE", "CSCALE", "CWIRE"):
        if os.environ.get(f"SIGNOFF_{name}"):
            params[name.lower()] = float(os.environ[f"SIGNOFF_{name}"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasureError(f"{name} names no file: {os.environ[name]}")
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                  Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), folder, params)


def preamble(corner, title, levels=LEVELS):
    """The first lines of every deck: title, the corner's header, the leaf cells and the levels above."""
    lines = [f"* {title} at corner {corner.name}",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / level}"' for level in levels]
    return "\n".join(lines) + "\n"


OP_FAILED = ("Transient op failed", "operating point could not be simulated")


def run(corner, name, deck, minutes=20):
    """run_once(); where a deck on KLU stops in its operating point, once more on
    ngspice's sparse solver (at ff with the rebuilt DAC some bank decks' operating
    points converged only there). The cpu seconds count both runs."""
    try:
        return run_once(corner, name, deck, minutes)
    except DeckFailed as error:
        if ".options klu\n" not in deck or not any(words in str(error) for words in OP_FAILED):
            raise
        spent = error.cpu
    text, cpu = run_once(corner, name + "_sparse", deck.replace(".options klu\n", ".options sparse\n"), minutes)
    return text, spent + cpu


def run_once(corner, name, deck, minutes=20):
    """Write and run one deck in the corner's folder. Returns (log text, cpu seconds).

    The deck's .control block must end with ENDING. A log without the end marker or
    ngspice's statistics, or with any error line, raises (ngspice can abort a run and
    still exit 0). The cpu seconds are the kernel's count for the ngspice process:
    ngspice's own analysis time is a wall-clock figure in this build.
    """
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=out,
                                   stderr=subprocess.STDOUT)
    status, cpu = _wait(process, name, minutes)
    text = log.read_text()
    try:
        check_log(text, DONE)
        statistics(text)
    except MeasureError as error:
        raise DeckFailed(f"{name}: {error}; see {log}", cpu) from None
    if status != 0:
        raise DeckFailed(f"{name}: ngspice exited {status}; see {log}", cpu)
    return text, cpu


class DeckFailed(MeasureError):
    """A deck whose run failed, with the cpu seconds it took."""

    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


def _wait(process, name, minutes):
    """Exit status and cpu seconds (user and system) of one ngspice process, killed past `minutes`.
    The process is reaped by wait4, the one call that gives a single child's own usage."""
    deadline = time.monotonic() + minutes * 60
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise MeasureError(f"ngspice deck {name} ran past {minutes} minutes")
        time.sleep(POLL)


def run_line_deck(corner, name, deck, step, retry, minutes=20):
    """Run a deck whose .tran uses `step` as its time step and largest step; where
    ngspice stops with "Timestep too small", run it once more with `retry`. The cpu
    seconds returned count both runs."""
    tran = f"{step:.3g} "
    if deck.count(f".tran {tran}") != 1:
        raise MeasureError(f"{name}: the deck's .tran does not use the step {step:.3g}")
    try:
        return run(corner, name, deck, minutes)
    except MeasureError as error:
        if "Timestep too small" not in str(error):
            raise
        spent = error.cpu
    again = deck.replace(f".tran {tran}", f".tran {retry:.3g} ").replace(f" 0 {step:.3g}\n", f" 0 {retry:.3g}\n")
    text, cpu = run(corner, name + "_retry", again, minutes)
    return text, spent + cpu


def run_many(corner, decks, minutes=20):
    """Run several (name, deck) side by side, one ngspice thread each. Results in order."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = [pool.submit(run, corner, name, deck, minutes) for name, deck in decks]
        return [future.result() for future in futures]


@dataclasses.dataclass
class Statistics:
    analysis: float             # ngspice's "Total analysis time", s (wall clock in this build)
    points: int                 # transient time points, accepted and rejected
    rejected: int
    iterations: int             # Newton iterations of the whole run


STATISTICS = {"analysis": "Total analysis time (seconds)", "points": "Transient timepoints",
              "rejected": "Rejected timepoints", "iterations": "Total iterations"}


def statistics(text):
    """ngspice's counts from the last `rusage all` of a log (they add up over the analyses of
    a run). A missing or garbled figure is an error."""
    values = {}
    for field, label in STATISTICS.items():
        found = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise MeasureError(f"the ngspice log has no '{label}' (rusage all)")
        try:
            value = float(found[-1])
        except ValueError:
            raise MeasureError(f"the ngspice log's '{label}' is garbled: {found[-1]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"the ngspice log's '{label}' is {found[-1]}")
        values[field] = value if field == "analysis" else int(value)
    return Statistics(**values)
