"""The model bench's printed figures, which sign-off reads as `name = number`."""

import re
from types import SimpleNamespace

import numpy as np
import pytest

from model import bench, characterise, codes, stateye
from model.params import NSLICE, NWAY, UI, ModelParams

NAMES = ["h_open_ui", "training_us", "h0_mv", "h1_mv", "h2_mv", "lsb_mv", "noise_mv", "aperture_ps", "t_d_ps",
         "code_error_max", "eye_height_trained_mv", "eye_height_exact_mv", "eye_height_ratio_pct"] \
        + [f"eye_w{w}_{side}_mv" for w in range(NWAY) for side in ("one", "zero")]


def result():
    cursors = {"t_peak": 2.64e-9, "mid": 0.0, "level": 0.07}
    for k in range(-1, 6):
        cursors.update({f"h{k}": 1e-3 * k, f"h{k}_pos": 1e-3 * k, f"h{k}_neg": 1e-3 * k})
    cursors["h0"] = cursors["h0_pos"] = cursors["h0_neg"] = 79e-3
    params = ModelParams("tt", np.zeros((NWAY, 10)), 0.0, np.zeros(NSLICE), np.full(NSLICE, 3.4e-3), 3e-3)
    # w2k0 trained at -0 against +0, w1k2 at -3 against -6, w2k2 at +2 against -2: 5 levels apart
    signed = np.arange(NSLICE) - 10
    trained = codes.from_signed(signed)
    trained[10] = codes.from_text("-0")
    ideal = codes.from_signed(signed + np.where(np.arange(NSLICE) == 7, -3, 0))
    ideal[12] = codes.from_text("-2")
    ideal = stateye.IdealCodes(np.zeros(NSLICE, int), ideal, np.zeros(NSLICE))
    halves = np.array([[51e-3, 48e-3], [52e-3, 44e-3], [47e-3, 52e-3], [48e-3, 50e-3]])
    eye = stateye.Eye(np.zeros(3), np.zeros((NWAY, 3)), np.array([41.9e-12, 41.0e-12, 42.4e-12, 43.3e-12]), halves, UI)
    found = characterise.Comparator(-0.1e-3, np.array([-1.0, 1.0]), 3.44e-3, 3.43e-3, 17.4e-12, 74e-12, 87e-12)
    zero = [0] * NSLICE
    zero[4] = codes.from_text("-0")
    training = SimpleNamespace(codes=trained.tolist(), zero=zero, state="TRAINED", training_us=2.736)
    return bench.ModelResult("tt", params, training, cursors, 2.64e-9, 17.4e-12, found, 2.6e-3,
                             params.threshold(np.arange(NSLICE), trained), ideal, eye, 50e-3, {"pulses": 13.7})


def test_every_figure_is_printed_once_as_a_number(capsys):
    bench.report(SimpleNamespace(name="tt", vdd=0.7, temp=25), result())
    bench.figures(result())
    found = re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)
    names = [name for name, _ in found]
    assert sorted(set(NAMES) - set(names)) == []
    assert len(names) == len(set(names))
    values = {name: float(value) for name, value in found}
    assert values["h_open_ui"] == pytest.approx(41.0e-12 / UI, abs=1e-4)
    assert values["eye_w1_zero_mv"] == pytest.approx(44.0)
    assert values["t_d_ps"] == pytest.approx(87.0)
    assert values["code_error_max"] == 5
    assert values["lsb_mv"] == pytest.approx(3.435)
    assert values["eye_height_trained_mv"] == pytest.approx(44.0)
    assert values["eye_height_exact_mv"] == pytest.approx(50.0)
    assert values["eye_height_ratio_pct"] == pytest.approx(88.0)


def test_codes_are_printed_with_their_sign(capsys):
    bench.report(SimpleNamespace(name="tt", vdd=0.7, temp=25), result())
    bench.figures(result())
    out = capsys.readouterr().out
    assert not re.search(r"(?m)^code_w", out)
    listed = re.findall(r"(?m)^trained codes: (.*)$", out)
    assert len(listed) == 1 and "w0k0 -10  w0k1 -9" in listed[0] and "w2k0 -0  w2k1 +1" in listed[0]
    row = next(line.split() for line in out.splitlines() if line.startswith("  w2k0 "))
    assert row[2:6] == ["+0", "+0", "-0", "+0"]        # zero and ideal zero, code and ideal code
    row = next(line.split() for line in out.splitlines() if line.startswith("  w0k4 "))
    assert row[2:4] == ["-0", "+0"]


def test_a_wrong_mode_is_refused(capsys):
    assert bench.main(["bench", "eye"]) == 2
    assert "usage" in capsys.readouterr().err


def test_a_closed_exact_eye_prints_heights_and_no_ratio(capsys):
    closed = result()
    closed.exact_height = -1.8e-3
    bench.figures(closed)
    out = capsys.readouterr().out
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    assert float(values["eye_height_exact_mv"]) == pytest.approx(-1.8)
    assert "eye_height_ratio_pct" not in values and "exact thresholds is closed" in out
    assert float(values["h_open_ui"]) > 0          # the other figures still print
