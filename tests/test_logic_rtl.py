"""The receiver logic's unit benches and reset test under Icarus, and a Yosys
synthesis check of rx_logic."""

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
    run_unit_bench,
)

LOGIC = ROOT / "logic"


def bench(folder, name, modules, *plusargs):
    """Run logic/tb/<name>.sv over the given logic modules; its pass and fail counts."""
    result = run_unit_bench(folder, name, modules, *plusargs)
    print("\n".join(result.misses))
    return result


# unit benches

def test_prbs7(tmp_path):
    result = bench(tmp_path, "prbs7_tb", ["prbs7"])
    assert (result.passes, result.fails) == (22, 0)


def test_ss_adapt(tmp_path):
    result = bench(tmp_path, "ss_adapt_tb", ["ss_adapt"])
    assert (result.passes, result.fails) == (107, 0)


def test_train_seq(tmp_path):
    result = bench(tmp_path, "train_seq_tb", ["train_seq"])
    assert (result.passes, result.fails) == (30, 0)


def test_rx_regs(tmp_path):
    result = bench(tmp_path, "rx_regs_tb", ["rx_regs"])
    assert (result.passes, result.fails) == (213, 0)


# reset test

def test_reset_test_clean_and_trains(tmp_path):
    result = run_reset_test(tmp_path)
    assert (result.unknown_outputs, result.misses) == (0, 0)
    found = figures((tmp_path / "rx_logic_reset_tb.log").read_text())
    assert figure(found, "reset_test_cycles") >= 2000
    assert figure(found, "reset_test_misses") == 0
    assert figure(found, "bank_trained") == 1


UNKNOWN_TOP = """
module rx_logic (
  input  logic clk2g, clk500, rst_n,
  input  logic [39:0] din,
  output logic [139:0] dac_code,
  output logic [3:0] code_load,
  output logic cal_en,
  output logic [31:0] data,
  input  logic psel, penable, pwrite,
  input  logic [7:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic pready, pslverr, trained, fail
);
  assign dac_code = {139'd0, 1'bx};
  assign {code_load, cal_en, data, prdata, pready, pslverr, trained} = '0;
  assign fail = 1'b1;
endmodule
"""


def test_reset_test_counts_unknown_outputs(tmp_path):
    # one output bit held unknown is counted on every edge after reset release
    top = tmp_path / "rx_logic_unknown.sv"
    top.write_text(UNKNOWN_TOP)
    result = run_reset_test(tmp_path, sources=[top])
    found = figures((tmp_path / "rx_logic_reset_tb.log").read_text())
    assert result.unknown_outputs == figure(found, "reset_test_edges") > 0


IDLE_TOP = UNKNOWN_TOP.replace(
    "  assign dac_code = {139'd0, 1'bx};\n"
    "  assign {code_load, cal_en, data, prdata, pready, pslverr, trained} = '0;\n"
    "  assign fail = 1'b1;\n",
    "  assign {dac_code, code_load, cal_en, data, prdata, pslverr, trained, fail} = '0;\n"
    "  assign pready = 1'b1;\n")


def test_reset_test_fails_on_its_own_checks(tmp_path):
    # every output known and at its reset value, but the logic never trains
    top = tmp_path / "rx_logic_idle.sv"
    top.write_text(IDLE_TOP)
    result = run_reset_test(tmp_path, sources=[top])
    assert result.unknown_outputs == 0 and result.misses > 0
    assert "miss: random lines" in (tmp_path / "rx_logic_reset_tb.log").read_text()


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
    '$display("reset_test_cycles = 2500"); $display("unknown_outputs = 0");',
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
    assert cells and flops > 500
