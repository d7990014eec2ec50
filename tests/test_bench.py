"""The model bench's printed figures, which sign-off reads as `name = number`."""

import re
from types import SimpleNamespace

import numpy as np
import pytest

from model import bench, characterise, stateye
from model.params import NSLICE, NWAY, UI, ModelParams

NAMES = ["h_open_ui", "training_us", "h0_mv", "h1_mv", "h2_mv", "lsb_mv", "noise_mv", "aperture_ps", "t_d_ps",
         "code_error_max"] + [f"eye_w{w}_{side}_mv" for w in range(NWAY) for side in ("one", "zero")] \
        + [f"code_w{w}k{k}" for w in range(NWAY) for k in range(5)]


def result():
    cursors = {"t_peak": 2.64e-9, "mid": 0.0, "level": 0.07}
    for k in range(-1, 6):
        cursors.update({f"h{k}": 1e-3 * k, f"h{k}_pos": 1e-3 * k, f"h{k}_neg": 1e-3 * k})
    cursors["h0"] = cursors["h0_pos"] = cursors["h0_neg"] = 79e-3
    params = ModelParams("tt", np.zeros((NWAY, 10)), 0.0, np.zeros(NSLICE), np.full(NSLICE, 3.4e-3), 3e-3)
    codes = np.arange(NSLICE) - 10
    ideal = stateye.IdealCodes(np.zeros(NSLICE, int), codes + np.where(np.arange(NSLICE) == 7, -3, 0), np.zeros(NSLICE))
    halves = np.array([[51e-3, 48e-3], [52e-3, 44e-3], [47e-3, 52e-3], [48e-3, 50e-3]])
    eye = stateye.Eye(np.zeros(3), np.zeros((NWAY, 3)), np.array([41.9e-12, 41.0e-12, 42.4e-12, 43.3e-12]), halves, UI)
    found = characterise.Comparator(-0.1e-3, np.array([-1.0, 1.0]), 3.44e-3, 3.43e-3, 17.4e-12, 74e-12, 87e-12)
    training = SimpleNamespace(codes=list(codes), zero=[0] * NSLICE, state="TRAINED", training_us=2.736)
    return bench.ModelResult("tt", params, training, cursors, 2.64e-9, 17.4e-12, found, 2.6e-3,
                             params.threshold(np.arange(NSLICE), codes), ideal, eye, {"pulses": 13.7})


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
    assert values["code_w1k2"] == 7 - 10
    assert values["code_error_max"] == 3
    assert values["lsb_mv"] == pytest.approx(3.435)


def test_a_wrong_mode_is_refused(capsys):
    assert bench.main(["bench", "eye"]) == 2
    assert "usage" in capsys.readouterr().err
