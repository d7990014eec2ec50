"""The receiver logic's unit benches and reset test under Icarus, and a Yosys
synthesis check of rx_logic."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.logic_sim import (  # noqa: E402
    RTL_FILES,
    figure,
    figures,
    run_reset_test,
    simulate,
)

LOGIC = ROOT / "logic"
TB = LOGIC / "tb"


@dataclasses.dataclass
class BenchResult:
    passes: int
    fails: int
    misses: list


def bench(folder, name, modules, *plusargs):
    """Run logic/tb/<name>.sv over the given logic modules; its pass and fail counts."""
    sources = [LOGIC / f"{module}.sv" for module in modules] + [TB / f"{name}.sv"]
    output = simulate(name, sources, folder, plusargs)
    found = figures(output)
    misses = [line for line in output.splitlines() if line.startswith("miss:")]
    print("\n".join(misses))
    return BenchResult(figure(found, "pass"), figure(found, "fail"), misses)


# unit benches

def test_prbs7(tmp_path):
    result = bench(tmp_path, "prbs7_tb", ["prbs7"])
    assert (result.passes, result.fails) == (22, 0)


@pytest.mark.parametrize("late", [3, 6, 9])
def test_rx_deser_word_order(tmp_path, late):
    # clk500 started 3, 6 or 9 clk2g cycles in
    result = bench(tmp_path, "rx_deser_tb", ["rx_deser"], f"late={late}")
    assert (result.passes, result.fails) == (40, 0)


@pytest.mark.parametrize("mistake", ["swap_lines", "wrong_edge"])
def test_rx_deser_bench_sees_swapped_lines_and_edges(tmp_path, mistake):
    result = bench(tmp_path, "rx_deser_tb", ["rx_deser"], mistake)
    assert (result.passes, result.fails) == (0, 40)


def test_offset_cal(tmp_path):
    result = bench(tmp_path, "offset_cal_tb", ["offset_cal"])
    assert (result.passes, result.fails) == (15, 0)


def test_ss_adapt(tmp_path):
    result = bench(tmp_path, "ss_adapt_tb", ["ss_adapt"])
    assert (result.passes, result.fails) == (26, 0)


def test_train_seq(tmp_path):
    result = bench(tmp_path, "train_seq_tb", ["train_seq"])
    assert (result.passes, result.fails) == (29, 0)


def test_rx_regs(tmp_path):
    result = bench(tmp_path, "rx_regs_tb", ["rx_regs"])
    assert (result.passes, result.fails) == (189, 0)


# reset test

def test_reset_test_clean_and_trains(tmp_path):
    assert run_reset_test(tmp_path) == 0
    found = figures((tmp_path / "rx_logic_reset_tb.log").read_text())
    assert figure(found, "reset_test_cycles") >= 2000
    # all-zero decisions end in FAIL, ZERO_OUT_OF_REACH of comparator 0
    assert figure(found, "silent_cause") == 0x001
    assert figure(found, "silent_status") & 0x7 == 5
    assert figure(found, "bank_trained") == 1
    assert float(found["speculative_error_lsb"]) <= 2.5
    assert float(found["error_comparator_error_lsb"]) <= 2.5
    assert figure(found, "background_prbs_errors") == 0
    assert figure(found, "background_prbs_words") > 1000
    assert figure(found, "unmapped_pslverr") == 1


UNKNOWN_TOP = """
module rx_logic (
  input  logic clk2g, clk500, rst_n,
  input  logic [39:0] din,
  output logic [139:0] dac_code,
  output logic cal_en,
  output logic [31:0] data,
  input  logic psel, penable, pwrite,
  input  logic [7:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic pready, pslverr, trained, fail
);
  assign dac_code = {139'd0, 1'bx};
  assign {cal_en, data, prdata, pready, pslverr, trained} = '0;
  assign fail = 1'b1;
endmodule
"""


def test_reset_test_counts_unknown_outputs(tmp_path):
    # one output bit held unknown is counted on every edge after reset release
    top = tmp_path / "rx_logic_unknown.sv"
    top.write_text(UNKNOWN_TOP)
    unknown = run_reset_test(tmp_path, sources=[top])
    found = figures((tmp_path / "rx_logic_reset_tb.log").read_text())
    assert unknown == figure(found, "reset_test_edges") > 0


def test_reset_test_raises_on_compile_error(tmp_path):
    top = tmp_path / "rx_logic_broken.sv"
    top.write_text(UNKNOWN_TOP.replace("endmodule", ""))
    with pytest.raises(RuntimeError):
        run_reset_test(tmp_path, sources=[top])


@pytest.mark.parametrize("body", [
    '$display("reset_test_cycles = 2500");',
    '$display("unknown_outputs = 0");',
    '$display("reset_test_cycles = 1999"); $display("unknown_outputs = 0");',
    '$display("reset_test_cycles = 2500"); $display("unknown_outputs = x");',
    '$fatal(1, "stopped");',
])
def test_reset_test_raises_on_missing_or_short_result(tmp_path, body):
    testbench = tmp_path / "short_tb.sv"
    testbench.write_text(f"module rx_logic_reset_tb; initial begin {body} $finish(0); end endmodule\n")
    with pytest.raises(RuntimeError):
        run_reset_test(tmp_path, sources=[], testbench=testbench)


def test_rtl_files_in_compile_order():
    names = [path.name for path in RTL_FILES]
    assert names[-1] == "rx_logic.sv"
    assert all(path.is_file() for path in RTL_FILES)
    assert {path.name for path in LOGIC.glob("*.sv")} == set(names)


# synthesis

def test_yosys_synthesises_rx_logic(tmp_path):
    # check -assert refuses logic loops, multiple drivers and used undriven wires.
    # Undriven outputs show as unknown in the reset test.
    sources = " ".join(str(path) for path in RTL_FILES)
    script = (
        f"read_slang {sources}; synth -top rx_logic; check -assert; "
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
        "tee -o stat.txt stat"
    )
    env = dict(os.environ, TMPDIR="/tmp")
    res = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=600)
    assert res.returncode == 0, res.stdout[-4000:] + res.stderr[-4000:]
    stat = (tmp_path / "stat.txt").read_text()
    cells = re.search(r"^\s*(\d+) cells$", stat, re.MULTILINE)
    flops = sum(int(count) for count in re.findall(r"^\s*(\d+)\s+\$_DFF\w*$", stat, re.MULTILINE))
    print(f"rx_logic: {cells.group(1)} cells, {flops} flops")
    assert cells and flops > 1000
