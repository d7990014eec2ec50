"""Tables of bench figures from signoff's run folders, for the datasheet's records.

    python -m model.records compare BASE... -- OTHER...   the margins of two sets of runs side by side
    python -m model.records runs FOLDER...          every run under each folder, one line each
    python -m model.records faults REPORT           each fault of a signoff run's report.json, one line each

A run folder is one bench at one corner (spec/BENCH/CORNER, with --at values in
its name) holding the bench's log, run.log for a deck or command.log for a
command. A run whose log holds no figure, or ends in an error, is recorded as
failed with its last error line; it is never left out.
"""

import re
import sys
from pathlib import Path

from .dac import DAC_SEEDS
from .measure import MeasureError

# the margins that the doubled wire loads are judged on, in the datasheet's order
MARGINS = [
    ("lane", "margin_mv", "lane margin, mV"),
    ("lane", "errors", "lane errors"),
    ("lane", "bits", "lane bits compared"),
    ("lane", "energy_pj_bit", "energy, pJ/bit"),
    ("lane", "eye_error_pct", "model against lane, %"),
    ("lane", "h_open_ui", "horizontal opening (model), UI"),
    ("ctle", "boost_db", "CTLE boost at 8 GHz, dB"),
    ("ctle", "leak_1010_mv", "leakage of a 1010 in calibration, mV"),
    ("dac", "range_mv", "reference reach, mV"),
    ("dac", "step_mv", "largest reference step, mV"),
    ("dac", "reversals", "reference reversals"),
    ("offset", "residual_mv", "offset after calibration, mV"),
    ("update", "wrong_decisions", "wrong decisions in code updates"),
    ("update", "settle_ps", "code update settling, ps"),
]

# the figures that a run's line shows, by bench
KEY_FIGURES = {
    "ctle_deck": ["boost_db", "boost1_db", "boost2_db", "flat_droop_db", "compression_db", "out_cm_v", "dc_gain_db",
                  "leak_static_mv", "leak_1010_mv", "noise_out_mv"],
    "ctle": ["boost_db", "boost1_db", "boost2_db", "flat_droop_db", "compression_db", "out_cm_v", "dc_gain_db",
             "leak_static_mv", "leak_1010_mv", "noise_out_mv"],
    "model": ["h_open_ui", "h0_mv", "h1_mv", "lsb_mv", "noise_mv", "t_d_ps", "training_us", "code_error_max"],
    "dac": ["range_mv", "reversals", "step_mv", "min_step_mv", "lsb_mv", "lsb_min_mv", "lsb_max_mv", "inl_lsb",
            "step_match_pct", "cpu_min"],
    "dac_ends": ["step_mv", "range_mv", "reversals", "cpu_min"],
    "dac_full": ["range_mv", "reversals", "step_mv", "min_step_mv", "lsb_mv", "inl_lsb", "step_match_pct",
                 *(f"{name}_seed{seed}" for seed in DAC_SEEDS
                   for name in ("reversals", "step_mv", "min_step_mv")), "cpu_min"],
    "offset": ["residual_mv", "residual_die20262_mv", "residual_die20263_mv", "residual_die20264_mv",
               "cal_input_die20264_mv", "cpu_min"],
    "update": ["wrong_decisions", "wrong_before_load", "wrong_mixed", "wrong_neighbours", "settle_ps",
               "neighbour_move_lsb", "update_lsb_mv", "cpu_min"],
    "lane": ["errors", "bits", "margin_mv", "energy_pj_bit", "eye_error_pct", "h_open_ui"],
    "lane_step": ["decision_differences", "data_differences", "margin_difference_mv", "half_difference_mv",
                  "reference_cpu_s_per_bit", "candidate_cpu_s_per_bit", "reference_iterations", "candidate_iterations"],
    "flow": ["violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
             "derate_pct", "setup_slack_slow_logic_ns", "hold_slack_slow_logic_ns", "setup_slack_fast_logic_ns",
             "hold_slack_fast_logic_ns", "setup_slack_slow_codes_ns", "hold_slack_fast_codes_ns",
             "limit_violations_slow", "limit_violations_fast", "cpu_min"],
}

_FIGURE = re.compile(r"(?m)^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_ERROR = re.compile(r"(?m)^(?:.*\b(?:failed|could not run):.*|.*\bended in FAIL\b.*|Traceback.*|\s*(?:Error|ERROR|Fatal)\b.*)$")


def read_run(folder):
    """(figures, failure) of one run folder; failure is None for a run that finished."""
    folder = Path(folder)
    logs = [folder / "run.log", folder / "command.log"]
    found = [log for log in logs if log.is_file()]
    if not found:
        raise MeasureError(f"{folder} holds no run.log or command.log")
    text = found[0].read_text(errors="replace")
    figures = {name: float(value) for name, value in _FIGURE.findall(text)}
    errors = _ERROR.findall(text)
    failure = None
    if errors:
        failure = errors[-1].strip()[:160]
    elif not figures:
        failure = "the log holds no figure"
    return figures, failure


def runs(*roots):
    """{(bench, corner folder name): (figures, failure)} under signoff outputs' spec folders."""
    found = {}
    for root in roots:
        found.update(_runs(Path(root)))
    return found


def _runs(root):
    spec = root / "spec" if (root / "spec").is_dir() else root
    if not spec.is_dir():
        raise MeasureError(f"{root} is not a signoff output folder")
    found = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for corner in sorted(p for p in bench.iterdir() if p.is_dir()):
            found[(bench.name, corner.name)] = read_run(corner)
    if not found:
        raise MeasureError(f"{root} holds no bench runs")
    return found


def corner_of(folder_name):
    """The corner's name from a run folder's name: 'ss_cwire_3e-16' is ss."""
    return folder_name.split("_", 1)[0]


def cell(runs_found, bench, corner, figure):
    for (name, folder), (figures, failure) in runs_found.items():
        if name == bench and corner_of(folder) == corner:
            if figure in figures:
                return f"{figures[figure]:.4g}"
            return "failed" if failure else "not printed"
    return "not run"


def compare(bases, others, corners=("tt", "ss", "ff")):
    first, second = runs(*bases), runs(*others)
    lines = ["| figure | " + " | ".join(f"{c} estimated | {c} doubled" for c in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for bench, figure, label in MARGINS:
        values = []
        for corner in corners:
            values += [cell(first, bench, corner, figure), cell(second, bench, corner, figure)]
        if all(v == "not run" for v in values):
            continue
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    failures = [f"- {bench} at {folder}: {failure}" for found in (first, second)
                for (bench, folder), (_, failure) in found.items() if failure]
    return "\n".join(lines + ([""] + ["Failed runs:"] + failures if failures else [])) + "\n"


def listing(folders):
    lines = ["| bench | run | result | figures |", "|---|---|---|---|"]
    for folder in folders:
        for (bench, corner), (figures, failure) in runs(folder).items():
            keys = KEY_FIGURES.get(bench, list(figures))
            shown = ", ".join(f"{name} {figures[name]:.4g}" for name in keys if name in figures)
            lines.append(f"| {bench} | {corner} | {'failed: ' + failure if failure else 'finished'} | {shown} |")
    return "\n".join(lines) + "\n"


def faults(report):
    """The fault items of a signoff report.json, one table line each."""
    import json
    path = Path(report)
    if not path.is_file():
        raise MeasureError(f"no report {path}")
    checks = json.loads(path.read_text()).get("checks", {})
    if "faults" not in checks:
        raise MeasureError(f"{path} has no faults check")
    items = checks["faults"].get("items", [])
    if not items:
        raise MeasureError(f"{path} lists no fault")
    lines = ["| fault | result | what signoff saw |", "|---|---|---|"]
    for item in items:
        lines.append(f"| {item['name']} | {item['status']} | {item.get('text', '')} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) >= 5 and argv[1] == "compare" and "--" in argv[3:-1]:
        split = argv.index("--", 3)
        sys.stdout.write(compare(argv[2:split], argv[split + 1:]))
        return 0
    if len(argv) >= 3 and argv[1] == "runs":
        sys.stdout.write(listing(argv[2:]))
        return 0
    if len(argv) == 3 and argv[1] == "faults":
        sys.stdout.write(faults(argv[2]))
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
