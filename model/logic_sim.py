"""Run the receiver logic under Icarus Verilog: dfe_select against a plain-Python
reference of it, the logic's benches, and the reset test of rx_logic.

Word layout: words[w, u, k] is comparator k of UI u (u = 0 earliest) in word w,
k = 0..3 the speculative comparators S(+,+), S(+,-), S(-,+), S(-,-) indexed by
k = 2*(d[n-1] == -1) + (d[n-2] == -1), and k = 4 the error comparator.
Bits are 0/1; a 0 decision stands for -1.
"""

from __future__ import annotations

import dataclasses
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

NUI = 32
NCMP = 5

_ROOT = Path(__file__).resolve().parent.parent
RTL = _ROOT / "logic" / "dfe_select.sv"
TB = _ROOT / "logic" / "tb" / "dfe_select_file_tb.sv"

RTL_FILES = [_ROOT / "logic" / name for name in (
    "dfe_select.sv",
    "rx_deser.sv",
    "prbs7.sv",
    "ref_codes.sv",
    "offset_cal.sv",
    "ss_adapt.sv",
    "train_seq.sv",
    "rx_regs.sv",
    "rx_logic.sv",
)]
RESET_TB = _ROOT / "logic" / "tb" / "rx_logic_reset_tb.sv"
RESET_TOP = "rx_logic_reset_tb"
MIN_RESET_CYCLES = 2000

_OUT_LINE = re.compile(r"^([0-9a-fA-F]{8}) ([0-9a-fA-F]{8})$")
_WORDS_LINE = re.compile(r"^words = (\d+)$", re.MULTILINE)
_FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def _check_words(words) -> np.ndarray:
    w = np.asarray(words)
    if w.ndim != 3 or w.shape[1:] != (NUI, NCMP):
        raise ValueError(f"words must have shape (n_words, {NUI}, {NCMP}), got {w.shape}")
    if w.size and not np.isin(w, (0, 1)).all():
        raise ValueError("words must contain only 0/1")
    return w.astype(np.uint8)


def words_to_hex(words) -> list[str]:
    """One 40-digit hex string per word, bit 5*u + k = words[w, u, k]."""
    w = _check_words(words)
    weights = [1 << i for i in range(NUI * NCMP)]
    lines = []
    for word in w.reshape(len(w), NUI * NCMP):
        v = sum(wt for wt, b in zip(weights, word) if b)
        lines.append(f"{v:040x}")
    return lines


def _bits32(v: int) -> np.ndarray:
    return np.array([(v >> u) & 1 for u in range(NUI)], dtype=np.uint8)


def run_hex_file(in_path, out_path, timeout: float = 120.0) -> int:
    """Compile the harness and run it on a hex word file; return the word count it reports.

    Raises RuntimeError on a compile error, a non-zero simulator exit (missing
    or malformed input) or a missing "words = N" line.
    """
    with tempfile.TemporaryDirectory(prefix="dfe_select_") as tmp:
        vvp = Path(tmp) / "sim.vvp"
        cmd = ["iverilog", "-g2012", "-s", "dfe_select_file_tb", "-o", str(vvp), str(TB), str(RTL)]
        _run(cmd, timeout, "iverilog")
        res = _run(["vvp", "-n", str(vvp), f"+in={in_path}", f"+out={out_path}"], timeout, "vvp")
    m = _WORDS_LINE.findall(res.stdout)
    if not m:
        raise RuntimeError(f"vvp printed no 'words = N' line:\n{res.stdout}")
    return int(m[-1])


def select(words, timeout: float = 120.0) -> tuple[np.ndarray, np.ndarray]:
    """Clock words through dfe_select in Icarus; return (data, err), each (n_words, 32) uint8.

    The carried decisions start from reset (d[-1] = d[-2] = 0). Raises
    RuntimeError on a compile or simulation failure or malformed output.
    """
    w = _check_words(words)
    n = len(w)
    with tempfile.TemporaryDirectory(prefix="dfe_select_") as tmp:
        inp, out = Path(tmp) / "in.hex", Path(tmp) / "out.txt"
        inp.write_text("".join(line + "\n" for line in words_to_hex(w)))
        got = run_hex_file(inp, out, timeout)
        if got != n:
            raise RuntimeError(f"vvp reported {got} words, expected {n}")
        if not out.exists():
            raise RuntimeError("vvp wrote no output file")
        lines = out.read_text().splitlines()
    return parse_output(lines, n)


def parse_output(lines: list[str], n: int) -> tuple[np.ndarray, np.ndarray]:
    """Decode harness output lines into (data, err); RuntimeError if short or malformed."""
    if len(lines) != n:
        raise RuntimeError(f"output has {len(lines)} lines, expected {n}")
    data = np.zeros((n, NUI), dtype=np.uint8)
    err = np.zeros((n, NUI), dtype=np.uint8)
    for i, line in enumerate(lines):
        mm = _OUT_LINE.match(line)
        if not mm:
            raise RuntimeError(f"output line {i + 1} malformed: {line!r}")
        data[i] = _bits32(int(mm.group(1), 16))
        err[i] = _bits32(int(mm.group(2), 16))
    return data, err


def _run(cmd, timeout, what) -> subprocess.CompletedProcess:
    try:
        res = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise RuntimeError(f"{what} failed: {e}") from e
    if res.returncode != 0:
        raise RuntimeError(f"{what} exited with {res.returncode}:\n{res.stdout}{res.stderr}")
    return res


def reference_select(words, d1: int = 0, d2: int = 0) -> tuple[np.ndarray, np.ndarray]:
    """Plain-Python model of dfe_select; d1, d2 are d[-1], d[-2] before the first word (0/1)."""
    w = _check_words(words)
    n = len(w)
    data = np.zeros((n, NUI), dtype=np.uint8)
    err = np.zeros((n, NUI), dtype=np.uint8)
    a, b = int(d1), int(d2)  # d[n-1], d[n-2] as bits
    for i in range(n):
        for u in range(NUI):
            k = 2 * (a == 0) + (b == 0)
            d = int(w[i, u, k])
            data[i, u] = d
            err[i, u] = w[i, u, 4]
            a, b = d, a
    return data, err


def simulate(top, sources, folder, plusargs=(), timeout: float = 600.0) -> str:
    """Compile sources with top as the root under Icarus in folder, run it, return its output.

    The output is also kept in folder/<top>.log. Raises RuntimeError on a compile
    error or a non-zero exit of the simulator ($fatal, a crash).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{top}.vvp"
    _run(["iverilog", "-g2012", "-s", top, "-o", str(vvp), *map(str, sources)], timeout, "iverilog")
    res = _run(["vvp", "-n", str(vvp), *(f"+{arg}" for arg in plusargs)], timeout, "vvp")
    (folder / f"{top}.log").write_text(res.stdout + res.stderr)
    return res.stdout


def figures(text: str) -> dict[str, str]:
    """The "name = value" lines of a bench's output, the last one of each name."""
    return dict(_FIGURE_LINE.findall(text))


def figure(found: dict[str, str], name: str) -> int:
    """An integer figure (decimal or 0x hex); RuntimeError if missing or garbled."""
    if name not in found:
        raise RuntimeError(f"the bench printed no '{name} = N' line")
    try:
        return int(found[name], 0)
    except ValueError:
        raise RuntimeError(f"'{name} = {found[name]}' is not an integer") from None


@dataclasses.dataclass
class ResetTest:
    unknown_outputs: int        # output bits seen unknown, summed over every edge after reset release
    misses: int                 # the test's own checks that failed


def run_reset_test(folder, sources=RTL_FILES, testbench=RESET_TB, timeout: float = 600.0) -> ResetTest:
    """Run rx_logic from power up through reset and training in Icarus; the unknown
    output bits and the test's own failed checks.

    Raises RuntimeError on a compile error, a crash, a missing or garbled
    unknown_outputs, reset_test_misses or reset_test_cycles line, or fewer than
    2000 clk500 cycles checked.
    """
    found = figures(simulate(RESET_TOP, [*sources, testbench], folder, timeout=timeout))
    cycles = figure(found, "reset_test_cycles")
    if cycles < MIN_RESET_CYCLES:
        raise RuntimeError(f"the reset test checked {cycles} clk500 cycles, fewer than {MIN_RESET_CYCLES}")
    return ResetTest(figure(found, "unknown_outputs"), figure(found, "reset_test_misses"))


@dataclasses.dataclass
class UnitBench:
    passes: int
    fails: int
    misses: list                # the bench's "miss:" lines


def run_unit_bench(folder, name, modules, *plusargs) -> UnitBench:
    """Run logic/tb/<name>.sv over the given logic modules; its pass and fail counts.

    Raises RuntimeError as simulate does, or on a missing pass or fail line.
    """
    sources = [_ROOT / "logic" / f"{module}.sv" for module in modules] + [_ROOT / "logic" / "tb" / f"{name}.sv"]
    output = simulate(name, sources, folder, plusargs)
    found = figures(output)
    misses = [line for line in output.splitlines() if line.startswith("miss:")]
    return UnitBench(figure(found, "pass"), figure(found, "fail"), misses)

