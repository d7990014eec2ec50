"""rx_logic trained on the bank model, under Icarus through cocotb."""

import dataclasses
import json
import resource
import shutil
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

from model.logic_sim import RTL_FILES
from model.params import ModelParams

ROOT = Path(__file__).resolve().parent.parent
TB_FOLDER = ROOT / "logic" / "tb"
BENCH_TOP = "rx_logic_bench"
WORD_US = 2e-3


class TrainingError(RuntimeError):
    """The harness could not build or run, or left no result."""


@dataclasses.dataclass
class TrainResult:
    codes: list                  # 20 code fields (s * 64 + m) driven at the end
    zero: list                   # 20 zero code fields found by calibration
    state: str                   # TRAINED or FAIL
    cause: str                   # cause name, NONE when trained
    index: int                   # comparator or way the cause names
    training_us: float           # TRAIN_CYCLES x 2 ns
    trace: list                  # (time from reset release in us, 20 code fields) at each change
    cpu_s: float


def cpu_seconds():
    """User and system time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def rtl_files():
    missing = [str(path) for path in RTL_FILES if not Path(path).is_file()]
    if missing:
        raise TrainingError(f"RTL files missing: {missing}")
    return [Path(path) for path in RTL_FILES]


def build_bench(folder):
    """Compile rx_logic in its bench into folder/build; the runner."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise TrainingError("Icarus Verilog (iverilog, vvp) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[TB_FOLDER / f"{BENCH_TOP}.sv", *rtl_files()], hdl_toplevel=BENCH_TOP,
                     build_dir=folder / "build", timescale=("1ps", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise TrainingError(f"the bench did not compile ({error}); see {folder / 'build.log'}") from None
    return runner


def run_bench(runner, folder, module, environment):
    """Run the cocotb test module `module` of logic/tb; its log is folder/module.log."""
    folder = Path(folder)
    for path in (str(ROOT), str(TB_FOLDER)):
        if path not in sys.path:
            sys.path.insert(0, path)
    log = folder / f"{module}.log"
    try:
        runner.test(test_module=module, hdl_toplevel=BENCH_TOP, build_dir=folder / "build",
                    test_dir=folder, extra_env=environment, log_file=log,
                    results_xml=str(folder / f"{module}.xml"))
    except (RuntimeError, SystemExit) as error:
        raise TrainingError(f"the simulation of {module} stopped ({error}); see {log}") from None
    return log


def train(params, folder, seed=1):
    """Train rx_logic from reset on the bank model at `params`: far end idle through
    calibration, PRBS7 from adaptation on, noise included. A FAIL is returned.
    The bench is built and run in folder/training."""
    if not isinstance(params, ModelParams):
        raise TrainingError("train needs a ModelParams")
    start = cpu_seconds()
    folder = Path(folder) / "training"
    folder.mkdir(parents=True, exist_ok=True)
    params_path, result_path = folder / "params.json", folder / "result.json"
    params.to_json(params_path)
    result_path.unlink(missing_ok=True)

    runner = build_bench(folder)
    log = run_bench(runner, folder, "train_rx_logic",
                    {"TRAIN_PARAMS": str(params_path), "TRAIN_SEED": str(int(seed)),
                     "TRAIN_RESULT": str(result_path)})
    if not result_path.is_file():
        raise TrainingError(f"the training run left no result; see {log}")
    result = json.loads(result_path.read_text())
    if "error" in result:
        raise TrainingError(f"the training harness failed: {result['error']}; see {log}")

    return TrainResult(codes=result["codes"], zero=result["zero"], state=result["state"],
                       cause=result["cause"], index=result["index"],
                       training_us=result["train_cycles"] * WORD_US,
                       trace=[(time, codes) for time, codes in result["trace"]],
                       cpu_s=cpu_seconds() - start)
