"""The logic bench: the Icarus reset test of rx_logic and its cocotb cases around
the bank model."""

import json
import os
import sys
import tempfile
from pathlib import Path

from model.logic_cells import REPORT, CellCountError, read_report, run_synth, synth_figures
from model.logic_sim import run_reset_test
from model.training import ROOT, TrainingError, build_bench, cpu_seconds, run_bench

CASE_TABLE = ROOT / "tests" / "cases" / "logic_cases.json"
CASE_MODULE = "test_rx_logic"


class BenchError(RuntimeError):
    """The bench could not run to its end."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder)
    return Path(tempfile.mkdtemp(prefix="logic_bench_"))


def reset_unknowns(folder):
    try:
        return run_reset_test(folder)
    except RuntimeError as error:
        raise BenchError(f"the reset test did not run: {error}") from None


def run_cases(folder):
    """Every case of the table, in one simulation; their records, in table order."""
    cases = json.loads(CASE_TABLE.read_text())
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)

    runner = build_bench(folder)
    log = run_bench(runner, folder, CASE_MODULE, {"LOGIC_RESULTS": str(results)})

    records = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            records[record["name"]] = record
    missing = [name for name in cases if name not in records]
    if missing:
        raise BenchError(f"cases that left no result (a crash): {', '.join(missing)}; see {log}")
    return [records[name] for name in cases]


def cell_count(folder):
    """(cells, area) of rx_logic by the stock flow's synthesis step in `folder`."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_synth(folder)
        return synth_figures(read_report(folder / REPORT))
    except CellCountError as error:
        raise BenchError(f"the cell count did not run: {error}") from None


def case_line(record):
    """One printed line a case. signoff reads "name = value" lines as figures, so
    the line carries no equals sign."""
    head = f"{record['name']:<28} seed {record['seed']:<5} {record['result']:<4}"
    return f"{head}  {record['checks']}  |  {record['detail']}".replace("=", ":")


def main():
    folder = run_folder()
    try:
        reset = reset_unknowns(folder / "reset")
        records = run_cases(folder / "cases")
        cells, area = cell_count(folder / "synth")
    except (BenchError, TrainingError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2

    for record in records:
        print(case_line(record))
    refusals = [record["refusals"] for record in records if "refusals" in record]
    if not refusals:
        print("logic bench could not run: no case counted refusals", file=sys.stderr)
        return 2

    print(f"reset test: {reset.misses} of its own checks missed")
    failures = sum(record['result'] != 'pass' for record in records) + (reset.misses > 0)
    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    print(f"unknown_outputs = {reset.unknown_outputs}")
    print(f"refusals = {sum(refusals)}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
