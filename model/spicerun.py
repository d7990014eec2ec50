"""Running ngspice decks for the lane and its block simulations.

A bench run by signoff gets the corner through its environment: SIGNOFF_HEADER
(models, .temp, .param vdd and the corner's parameters), SIGNOFF_NETLIST (the
leaf cells) and SIGNOFF_DIR (the run's own folder). Every deck written here
includes both, and the levels above the leaves from spice/.
"""

import dataclasses
import os
import re
import subprocess
import time
from pathlib import Path

from .measure import MeasureError, check_log

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/ctle.sp", "spice/slicer.sp", "spice/way.sp", "spice/rx_slice.sp"]
DONE = "lane-run-complete"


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


def run(corner, name, deck, minutes=20):
    """Write and run one deck in the corner's folder. Returns (log text, cpu seconds).

    The deck's .control block must echo DONE as its last act; a log without it, or
    with any error line, raises (ngspice can abort a run and still exit 0).
    """
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    begin = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice deck {name} ran past {minutes} minutes") from None
    text = done.stdout + "\n" + done.stderr
    log.write_text(text)
    try:
        check_log(text, DONE)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}; see {log}") from None
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited {done.returncode}; see {log}")
    cpu = _cpu_seconds(text)
    return text, cpu if cpu is not None else time.time() - begin


def run_line_deck(corner, name, deck, step, retry, minutes=20):
    """Run a deck whose .tran uses `step` as its time step and largest step; where
    ngspice stops with "Timestep too small", run it once more with `retry`."""
    tran = f"{step:.3g} "
    if deck.count(f".tran {tran}") != 1:
        raise MeasureError(f"{name}: the deck's .tran does not use the step {step:.3g}")
    try:
        return run(corner, name, deck, minutes)
    except MeasureError as error:
        if "Timestep too small" not in str(error):
            raise
    again = deck.replace(f".tran {tran}", f".tran {retry:.3g} ").replace(f" 0 {step:.3g}\n", f" 0 {retry:.3g}\n")
    return run(corner, name + "_retry", again, minutes)


def run_many(corner, decks, minutes=20):
    """Run several (name, deck) side by side, one ngspice thread each. Results in order."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = [pool.submit(run, corner, name, deck, minutes) for name, deck in decks]
        return [future.result() for future in futures]


def _cpu_seconds(text):
    """ngspice's own count of the analysis time, where it prints one."""
    found = re.findall(r"(?:Total analysis time|Total elapsed time)\s*\(seconds\)\s*=\s*([\d.eE+-]+)", text)
    return float(found[-1]) if found else None
