"""Reference codes as 7-bit sign-magnitude fields, and the model's thresholds at them."""

import json
from pathlib import Path

import numpy as np
import pytest

from model import codes
from model.codes import CodeError
from model.params import NSLICE, NWAY, ModelParams, ParamsError

ROOT = Path(__file__).resolve().parent.parent


def test_minus_zero_known_answers():
    assert codes.from_text("-0") == 64 and codes.from_text("+0") == 0
    assert codes.level(64) == 63 and codes.level(0) == 64
    assert codes.level(codes.from_text("-63")) == 0 and codes.level(codes.from_text("+63")) == 127
    assert codes.position(64, 1.0) == -0.5 and codes.position(0, 1.0) == 0.5
    assert codes.position(64, 0.0) == 0 and codes.position(0, 0.0) == 0
    assert codes.position(codes.from_text("-5"), 1.0) == -5.5
    assert codes.position(codes.from_text("+5"), 0.0) == 5.0
    assert codes.bits(64) == [1, 0, 0, 0, 0, 0, 0] and codes.bits(0) == [0] * 7
    assert codes.bits(codes.from_text("-37")) == [1, 1, 0, 0, 1, 0, 1]
    assert codes.bits(codes.from_text("+5")) == [0, 0, 0, 0, 1, 0, 1]
    assert codes.text(64) == "-0" and codes.text(127) == "-63" and codes.text(5) == "+5"


def test_round_trips_over_all_fields():
    fields = np.arange(codes.FIELDS)
    assert np.array_equal(codes.from_level(codes.level(fields)), fields)
    assert sorted(codes.level(fields).tolist()) == list(range(codes.FIELDS))
    for field in fields:
        assert codes.from_text(codes.text(field)) == field
        s, *m = codes.bits(field)
        assert codes.field(s, int("".join(map(str, m)), 2)) == field
    for zero_step in (0.0, 0.5, 1.0):
        assert np.array_equal(codes.nearest(codes.position(fields, zero_step), zero_step), fields)


def test_positions_rise_along_the_levels():
    ordered = codes.from_level(np.arange(codes.FIELDS))
    assert np.all(np.diff(codes.position(ordered, 1.0)) == 1.0)
    steps = np.diff(codes.position(ordered, 0.0))
    assert steps[63] == 0 and np.all(np.delete(steps, 63) == 1.0)


@pytest.mark.parametrize("zero_step", [0.0, 1.0])
def test_nearest_takes_either_sign_and_a_tie_away_from_the_offset(zero_step):
    half = zero_step / 2
    assert codes.text(codes.nearest(5.2 + half, zero_step)) == "+5"
    assert codes.text(codes.nearest(-5.2 - half, zero_step)) == "-5"
    assert codes.text(codes.nearest(4.8 + half, zero_step)) == "+5"
    assert codes.text(codes.nearest(-4.8 - half, zero_step)) == "-5"
    assert codes.text(codes.nearest(5.5 + half, zero_step)) == "+6"
    assert codes.text(codes.nearest(-5.5 - half, zero_step)) == "-6"
    assert codes.text(codes.nearest(63.4 + half, zero_step)) == "+63"
    with pytest.raises(CodeError):
        codes.nearest(63.6 + half, zero_step)
    with pytest.raises(CodeError):
        codes.nearest(-63.6 - half, zero_step)


def test_nearest_about_the_offset():
    assert codes.text(codes.nearest(-0.3, 1.0)) == "-0"
    assert codes.text(codes.nearest(0.3, 1.0)) == "+0"
    assert codes.text(codes.nearest(-0.7, 0.0)) == "-1"
    assert codes.text(codes.nearest(-1.2, 1.0)) == "-1"
    assert codes.text(codes.nearest(-0.9, 1.0)) == "-0"
    with pytest.raises(CodeError):
        codes.nearest(np.nan, 0.0)


@pytest.mark.parametrize("garbled", [128, -1, 2.5, np.nan, "5", "+x", [3, 200], True])
def test_garbled_fields_raise(garbled):
    for use in (codes.check, codes.level, codes.bits, codes.text, lambda f: codes.position(f, 1.0)):
        with pytest.raises(CodeError):
            use(garbled)


@pytest.mark.parametrize("garbled", ["5", "+x", "", "-", "+5.0", "5-", 5, "+64"])
def test_garbled_text_raises(garbled):
    with pytest.raises(CodeError):
        codes.from_text(garbled)


def test_signed_codes_keep_the_float_minus_zero():
    assert codes.from_signed([-0.0, 0.0, 0, -5, 63, -63.0]).tolist() == [64, 0, 0, 69, 63, 127]
    for garbled in (64, -64, 2.5, np.nan, "5", [1, 70]):
        with pytest.raises(CodeError):
            codes.from_signed(garbled)


def params(zero_step=0.0, **extra):
    offsets = np.linspace(-10e-3, 9e-3, NSLICE)
    lsb = np.full(NSLICE, 2e-3)
    return ModelParams("tt", np.zeros((NWAY, 6)), 0.0, offsets, lsb, 3e-3, zero_step=zero_step, **extra)


def test_thresholds_about_the_offset():
    half = params(1.0)
    assert half.threshold(4, codes.from_text("-0")) == pytest.approx(half.offsets[4] - 1e-3)
    assert half.threshold(4, codes.from_text("+0")) == pytest.approx(half.offsets[4] + 1e-3)
    assert half.threshold(4, codes.from_text("+7")) == pytest.approx(half.offsets[4] + 15e-3)
    swapped = params(0.0)
    assert swapped.threshold(4, codes.from_text("-0")) == pytest.approx(swapped.offsets[4])
    assert swapped.threshold(4, codes.from_text("-7")) == pytest.approx(swapped.offsets[4] - 14e-3)
    with pytest.raises(CodeError):
        swapped.threshold(4, -7)


def test_zero_step_round_trip_and_old_files(tmp_path):
    path = tmp_path / "params.json"
    params(1.0).to_json(path)
    assert ModelParams.from_json(path).zero_step == 1.0
    params(0.25).to_json(path)
    assert ModelParams.from_json(path).zero_step == 0.25
    old = json.loads((ROOT / "tests" / "cases" / "bank_tt.json").read_text())
    assert "zero_step" not in old
    path.write_text(json.dumps(old))
    assert ModelParams.from_json(path).zero_step == 0.0


@pytest.mark.parametrize("garbled", [-0.1, 1.5, np.nan, np.inf, "1", None])
def test_zero_step_out_of_range_raises(garbled, tmp_path):
    with pytest.raises(ParamsError):
        params(garbled)
    path = tmp_path / "params.json"
    data = json.loads((ROOT / "tests" / "cases" / "bank_tt.json").read_text())
    data["zero_step"] = garbled if isinstance(garbled, (str, type(None))) else float(garbled)
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        ModelParams.from_json(path)
