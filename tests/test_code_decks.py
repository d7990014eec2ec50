"""Codes from the logic to the DAC pins of the decks: -0 stays -0, and the decks
written from signed codes read as they did when the benches wrote them."""

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import blocks, codes, lane, sar, spicerun
from model.blocks import NSLICE, NWAY
from model.params import ModelParams
from model.training import TrainResult

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
PINS = ["s", "m5", "m4", "m3", "m2", "m1", "m0"]


def corner(tmp_path):
    return spicerun.Corner("tt", VDD, 25.0, Path("header.sp"), Path("cells.sp"), tmp_path, {})


def signed_bits(code):
    """(s, m5..m0) of a signed code as the benches encoded it before fields."""
    return [int(code < 0)] + [(abs(code) >> b) & 1 for b in range(5, -1, -1)]


def instance_pins(deck):
    """rx_slice's ports against the nodes of the deck's Xrx instance."""
    header = re.search(r"(?ms)^\.subckt rx_slice (.*?)\n(?!\+)", (ROOT / "spice" / "rx_slice.sp").read_text())
    ports = [port for port in header.group(1).replace("\n+", " ").split() if "=" not in port]
    instance = re.search(r"(?ms)^Xrx (.*?)\n\+ rx_slice ", deck)
    nodes = instance.group(1).replace("\n+", " ").split()
    assert len(nodes) == len(ports)
    return dict(zip(ports, nodes))


def trained_model(fields, zero_step):
    params = ModelParams("tt", np.zeros((NWAY, 6)), 0.0, np.zeros(NSLICE), np.full(NSLICE, 2e-3), 3e-3,
                         zero_step=zero_step)
    training = TrainResult(codes=list(fields), zero=[0] * NSLICE, state="TRAINED", cause="NONE", index=0,
                           training_us=2.0, trace=[(0.0, list(fields))], cpu_s=1.0)
    return SimpleNamespace(training=training, params=params)


def test_minus_zero_from_the_logic_reaches_the_lane_deck(tmp_path, monkeypatch):
    fields = [codes.from_text(text) for text in
              ["+12", "+5", "-5", "-12", "+40", "+9", "+3", "-3", "-0", "+38",
               "+11", "+0", "-4", "-11", "+41", "+10", "+4", "-4", "-10", "+39"]]
    model = trained_model(fields, zero_step=1.0)
    found, dvt, predicted = lane.trained(model)
    assert predicted[8] == pytest.approx(-1e-3) and predicted[11] == pytest.approx(1e-3)

    monkeypatch.setattr(lane.channel, "write_spice", lambda *args, **kwargs: None)
    deck, _ = lane.lane_deck(corner(tmp_path), found, dvt, np.array([1, 0, 1, 1] * 8), lane.clock_plan(300e-12),
                             2e-9, 1.5e-12)
    pins = instance_pins(deck)
    assert [pins[f"c13{pin}"] for pin in PINS] == ["chi"] + ["clo"] * 6          # w1k3 at -0
    assert [pins[f"c21{pin}"] for pin in PINS] == ["clo"] * 7                    # w2k1 at +0
    assert [pins[f"c02{pin}"] for pin in PINS] == ["chi", "clo", "clo", "clo", "chi", "clo", "chi"]   # -5
    assert [pins[f"c04{pin}"] for pin in PINS] == ["clo", "chi", "clo", "chi", "clo", "clo", "clo"]   # +40


def test_signed_codes_reach_the_pins_as_before():
    signed = list(range(-63, 64))
    for start in range(0, len(signed), NSLICE):
        chunk = (signed[start:start + NSLICE] + [0] * NSLICE)[:NSLICE]
        text = blocks._rx_instance(codes.from_signed(chunk), np.zeros((NSLICE, 2)), [f"ck{n}" for n in range(12)])
        pins = instance_pins(text + "\n")
        for i, code in enumerate(chunk):
            w, k = divmod(i, 5)
            got = [int(pins[f"c{w}{k}{pin}"] == "chi") for pin in PINS]
            assert got == signed_bits(code), code


def test_bank_deck_sources_as_before(tmp_path):
    signed = np.array([[63, -63, 0, 1, -1, 32, -32, 31, -31, 5, -5, 17, -17, 48, -48, 62, -62, 2, -2, 0],
                       [-7, 7, 4, -4, 0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14]])
    deck = blocks._bank_deck(corner(tmp_path), "t", codes.from_signed(signed), np.zeros(signed.shape),
                             np.zeros((NSLICE, 2)))
    for i in range(NSLICE):
        for b, pin in enumerate(PINS):
            values = [signed_bits(int(code))[b] * VDD for code in signed[:, i]]
            line = re.search(rf"(?m)^V{pin}_{i} {pin}_{i} 0 (.*)$", deck).group(1)
            if values[0] == values[1]:
                assert line == f"DC {values[0]:.6g}"
            else:
                assert line.startswith(f"PWL(0 {values[0]:.6g} ") and line.endswith(f" {values[1]:.6g})")


def test_minus_zero_search_deck_as_the_sign_source_was_set(tmp_path):
    """The searches once wrote -0 as +0 and then set its sign source high: the deck
    written from the field of -0 is the same text."""
    plus = codes.from_signed(np.arange(NSLICE) - 10)
    minus = plus.copy()
    minus[[3, 10, 17]] = codes.from_text("-0")
    plus[[3, 10, 17]] = codes.from_text("+0")
    center, half = np.linspace(-0.05, 0.05, NSLICE), np.full(NSLICE, 0.01)
    for part in (range(0, 10), range(10, 20)):
        before = sar.search_deck(corner(tmp_path), "s", plus, blocks.mismatch(), center, half, 4, list(part))
        for i in (3, 10, 17):
            if i in part:
                before, count = re.subn(rf"(?m)^Vs_{i} s_{i} 0 DC 0$", f"Vs_{i} s_{i} 0 DC {VDD:.6g}", before)
                assert count == 1
        after = sar.search_deck(corner(tmp_path), "s", minus, blocks.mismatch(), center, half, 4, list(part))
        assert after == before


def test_searches_refuse_signed_codes(tmp_path):
    with pytest.raises(sar.MeasureError):
        sar.run_search(corner(tmp_path), "s", np.arange(NSLICE) - 10, blocks.mismatch(), np.zeros(NSLICE),
                       np.full(NSLICE, 0.01), 4)
