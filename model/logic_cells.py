"""rx_logic's asap7 cell count and area by the stock flow's own synthesis step
(flow/Makefile, target synth): `python -m model.logic_cells [FOLDER]`.

The figures come from the statistics that the flow's synthesis writes
(synth_stat.txt, Yosys's `stat` against the slow Liberty). A run that fails, or a
report that is missing or that this reader can't parse, fails the count.
"""

import math
import re
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "rx_logic"
REPORT = Path("reports/asap7/rx_logic/base/synth_stat.txt")
SYNTH_THREADS = 2
SYNTH_MINUTES = 60               # wall time before the count gives up
AREA_TOLERANCE = 0.01            # the cell line's short area against the chip area


class CellCountError(RuntimeError):
    """The synthesis step or its report failed."""


def children_cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise CellCountError(f"no synthesis report {path}")
    return path.read_text(errors="replace")


def synth_figures(text, design=DESIGN):
    """(cells, area in um2) of `design` from Yosys's statistics of a flat netlist:
    the one line 'N AREA cells' and the one 'Chip area for module' line."""
    counts = re.findall(r"(?m)^\s*(\d+)(?:\s+(\S+))?\s+cells\s*$", text)
    if len(counts) != 1:
        raise CellCountError(f"the report has {len(counts)} cell count lines, not one")
    areas = re.findall(r"(?m)^\s*Chip area for (?:top )?module '\\?([^']*)':\s*(\S+)\s*$", text)
    if len(areas) != 1:
        raise CellCountError(f"the report has {len(areas)} chip area lines, not one")

    module, area_text = areas[0]
    if module != design:
        raise CellCountError(f"the report's chip area is of module {module!r}, not {design!r}")
    try:
        area = float(area_text)
    except ValueError:
        raise CellCountError(f"unreadable chip area {area_text!r}") from None
    if not math.isfinite(area) or area <= 0:
        raise CellCountError(f"chip area {area_text} is no area")
    cells = int(counts[0][0])
    if cells <= 0:
        raise CellCountError("the report counts no cells")

    # the count line's own short area must be the same design's
    short = counts[0][1]
    if short and short != "-":
        try:
            short_area = float(short)
        except ValueError:
            raise CellCountError(f"unreadable area {short!r} on the cell count line") from None
        if abs(short_area - area) > AREA_TOLERANCE * area:
            raise CellCountError(f"the cell count line's area {short} is not the chip area {area_text}")
    return cells, area


def synth_command(out):
    return ["make", "--no-print-directory", "-f", str(ROOT / "flow" / "Makefile"), f"OUT={out}",
            f"NUM_CORES={SYNTH_THREADS}", "synth"]


def run_synth(out):
    """The flow's synthesis step into `out`, its log in out/synth.log; the CPU
    seconds of its processes."""
    log = out / "synth.log"
    before = children_cpu_seconds()
    with open(log, "w") as handle:
        try:
            done = subprocess.run(synth_command(out), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=SYNTH_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise CellCountError(f"synthesis ran past {SYNTH_MINUTES} minutes; see {log}") from None
    cpu = children_cpu_seconds() - before
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise CellCountError(f"synthesis stopped (exit {done.returncode}); see {log}: " + " | ".join(tail))
    return cpu


def count(out):
    """Run the synthesis step in the empty or new folder `out`; print its figures."""
    out = Path(out).resolve()
    if out.exists() and any(out.iterdir()):
        raise CellCountError(f"{out} is not empty: a report left there could be read as this run's")
    out.mkdir(parents=True, exist_ok=True)

    start = time.time()
    cpu = run_synth(out)
    wall = time.time() - start
    cells, area = synth_figures(read_report(out / REPORT))

    print(f"  {out / REPORT}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.3f}")
    print(f"cpu_min = {cpu / 60:.2f}")
    print(f"wall_min = {wall / 60:.2f}")


def main(argv):
    if len(argv) > 2:
        print("usage: python -m model.logic_cells [FOLDER]", file=sys.stderr)
        return 2
    out = argv[1] if len(argv) == 2 else tempfile.mkdtemp(prefix="logic_cells_")
    try:
        count(out)
    except CellCountError as error:
        print(f"cell count failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
