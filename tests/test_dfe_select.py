"""dfe_select: Icarus simulation against the Python reference, harness error
handling, and a Yosys synthesis check."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.logic_sim import (  # noqa: E402
    NUI,
    parse_output,
    reference_select,
    run_hex_file,
    select,
    words_to_hex,
)



def swapped_select(words, d1=0, d2=0):
    """Reference with the a/b roles swapped: k = (a == -1) + 2*(b == -1)."""
    w = np.asarray(words)
    data = np.zeros((len(w), NUI), dtype=np.uint8)
    a, b = d1, d2
    for i in range(len(w)):
        for u in range(NUI):
            d = int(w[i, u, (a == 0) + 2 * (b == 0)])
            data[i, u] = d
            a, b = d, a
    return data


def hand_word():
    """Every UI: S(+,+)=0, S(+,-)=1, S(-,+)=0, S(-,-)=1, E = 1 on odd UIs.

    From reset (d[-1] = d[-2] = -1) the decisions run 1,1,0,0,... :
      (-,-) -> k3 = 1; (+,-) -> k1 = 1; (+,+) -> k0 = 0; (-,+) -> k2 = 0; repeat.
    With a and b swapped, (+,-) reads k2 = 0 and (-,+) reads k1 = 1, giving
    1,0,1,0,...
    """
    w = np.zeros((1, NUI, 5), dtype=np.uint8)
    w[0, :, 1] = 1
    w[0, :, 3] = 1
    w[0, 1::2, 4] = 1
    return w


def bits_to_int(bits):
    return sum(int(b) << u for u, b in enumerate(bits))


def random_words(n, seed=20240611):
    return np.random.default_rng(seed).integers(0, 2, size=(n, NUI, 5), dtype=np.uint8)


# --- reference model -------------------------------------------------------

def test_reference_hand_case():
    data, err = reference_select(hand_word())
    assert bits_to_int(data[0]) == 0x33333333
    assert bits_to_int(err[0]) == 0xAAAAAAAA


def test_swapped_index_disagrees_on_hand_case():
    data, _ = reference_select(hand_word())
    swapped = swapped_select(hand_word())
    assert bits_to_int(swapped[0]) == 0x55555555
    assert not np.array_equal(data, swapped)


def test_reference_carry_matches_split_run():
    w = random_words(6, seed=7)
    data, err = reference_select(w)
    d2, e2 = reference_select(w[3:], d1=data[2, 31], d2=data[2, 30])
    assert np.array_equal(data[3:], d2)
    assert np.array_equal(err[3:], e2)


def test_words_to_hex_layout():
    w = np.zeros((1, NUI, 5), dtype=np.uint8)
    w[0, 0, 0] = 1      # bit 0
    w[0, 31, 4] = 1     # bit 159
    w[0, 2, 3] = 1      # bit 13
    assert words_to_hex(w) == [f"{(1 << 159) | (1 << 13) | 1:040x}"]


# --- Icarus ----------------------------------------------------------------

def test_rtl_hand_case():
    data, err = select(hand_word())
    assert bits_to_int(data[0]) == 0x33333333
    assert bits_to_int(err[0]) == 0xAAAAAAAA
    assert not np.array_equal(data, swapped_select(hand_word()))


def test_rtl_matches_reference_random():
    w = random_words(200)
    data, err = select(w)
    ref_data, ref_err = reference_select(w)
    assert np.array_equal(data, ref_data)
    assert np.array_equal(err, ref_err)
    # The carry between words matters for this data set: restarting every
    # word from the reset state gives a different answer.
    restarted = np.concatenate([reference_select(w[i:i + 1])[0] for i in range(len(w))])
    assert not np.array_equal(data, restarted)


def test_rtl_carry_forced_patterns():
    # Word 0 ends with each (d[31], d[30]) combination; word 1 reads it back.
    cases = []
    for last, prev in ((1, 1), (1, 0), (0, 1), (0, 0)):
        w = np.zeros((2, NUI, 5), dtype=np.uint8)
        w[0, 30, :4] = prev
        w[0, 31, :4] = last
        w[1, 0, :4] = (0, 1, 0, 1)      # UI 0 reads k from the carried bits
        cases.append(w)
    w = np.concatenate(cases)
    data, _ = select(w)
    ref_data, _ = reference_select(w)
    assert np.array_equal(data, ref_data)
    # UI 0 of each second word: k = 2*(~d[31]) + (~d[30]) indexes (0,1,0,1).
    for i, (last, prev) in enumerate(((1, 1), (1, 0), (0, 1), (0, 0))):
        k = 2 * (1 - last) + (1 - prev)
        assert data[2 * i + 1, 0] == (0, 1, 0, 1)[k]


def test_rtl_empty_input(tmp_path):
    inp = tmp_path / "in.hex"
    inp.write_text("")
    assert run_hex_file(inp, tmp_path / "out.txt") == 0


@pytest.mark.parametrize("bad", ["0" * 39, "0" * 41, "g" + "0" * 39, "", "0" * 20 + " " + "0" * 19])
def test_harness_rejects_garbled_line(tmp_path, bad):
    inp = tmp_path / "in.hex"
    inp.write_text("0" * 40 + "\n" + bad + "\n" + "0" * 40 + "\n")
    with pytest.raises(RuntimeError):
        run_hex_file(inp, tmp_path / "out.txt")


def test_harness_rejects_missing_input(tmp_path):
    with pytest.raises(RuntimeError):
        run_hex_file(tmp_path / "does_not_exist.hex", tmp_path / "out.txt")


def test_parse_output_rejects_short_or_garbled():
    good = "0000000f 000000f0"
    data, err = parse_output([good], 1)
    assert bits_to_int(data[0]) == 0xF and bits_to_int(err[0]) == 0xF0
    with pytest.raises(RuntimeError):
        parse_output([good], 2)
    with pytest.raises(RuntimeError):
        parse_output(["0000000f"], 1)
    with pytest.raises(RuntimeError):
        parse_output(["0000000z 000000f0"], 1)


def test_select_rejects_bad_shape():
    with pytest.raises(ValueError):
        select(np.zeros((1, 31, 5), dtype=np.uint8))


# --- synthesis -------------------------------------------------------------

def test_yosys_synth_clean():
    # check -assert: logic loops, multiple drivers, used-but-undriven wires.
    # No latch cells. setundef marks undriven bits (including output ports)
    # with $anyseq cells, of which there must be none.
    script = (
        "read_slang logic/dfe_select.sv; synth -top dfe_select; check -assert; "
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
        "stat; setundef -undriven -anyseq; select -assert-none t:$anyseq"
    )
    env = dict(os.environ, TMPDIR="/tmp")
    res = subprocess.run(["yosys", "-p", script], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, res.stdout[-4000:] + res.stderr[-4000:]
    # 32 data flops with reset (the carried decisions equal data[31:30]) and 32 err
    # flops without
    dffs = re.findall(r"^\s*(\d+)\s+\$_DFF_PN0_\s*$", res.stdout, re.MULTILINE)
    plain = re.findall(r"^\s*(\d+)\s+\$_DFF_P_\s*$", res.stdout, re.MULTILINE)
    assert dffs and int(dffs[-1]) == 32
    assert plain and int(plain[-1]) == 32
