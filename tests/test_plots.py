import json

import numpy as np
import pytest

from model import codes, plots
from model.params import NSLICE, NWAY, ModelParams



DEF = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86000 87000 ) ;
COMPONENTS 3 ;
    - cal.trial_q\\[3\\]$_DFF_ DFFASRHQNx1_ASAP7_75t_R + PLACED ( 1000 2160 ) N ;
    - way\\[1\\].adapt.x_1 AND2x2_ASAP7_75t_R + PLACED ( 54000 270 ) FS ;
    - TAP_1 TAPCELL_ASAP7_75t_R + SOURCE DIST + FIXED ( 0 0 ) N ;
END COMPONENTS
"""


def test_def_cells_reads_die_and_places():
    die, cells = plots.def_cells(DEF)
    assert die == (0.0, 0.0, 86.0, 87.0)
    assert ("cal.trial_q[3]$_DFF_", "DFFASRHQNx1_ASAP7_75t_R", 1.0, 2.16) in cells
    assert ("way[1].adapt.x_1", "AND2x2_ASAP7_75t_R", 54.0, 0.27) in cells
    assert len(cells) == 3
    assert ("TAP_1", "TAPCELL_ASAP7_75t_R", 0.0, 0.0) in cells


def test_def_cells_garbled_fails():
    with pytest.raises(plots.measure.MeasureError):
        plots.def_cells("VERSION 5.8 ;\n")
    with pytest.raises(plots.measure.MeasureError):
        plots.def_cells(DEF.replace("COMPONENTS 3 ;", "").replace("END COMPONENTS", ""))


def training_folder(tmp_path, trace, zero_step=1.0):
    params = ModelParams("tt", np.zeros((NWAY, 6)), 0.0, np.zeros(NSLICE), np.full(NSLICE, 2e-3), 3e-3,
                         zero_step=zero_step)
    params.to_json(tmp_path / "params.json")
    (tmp_path / "training").mkdir()
    (tmp_path / "training" / "result.json").write_text(json.dumps({"codes": trace[-1][1], "trace": trace}))
    return tmp_path


def test_training_trace_plots_each_threshold_from_the_offset(tmp_path, monkeypatch):
    first = [0] * NSLICE
    last = [codes.from_text("+7")] * NSLICE
    last[6] = codes.from_text("-0")
    folder = training_folder(tmp_path, [[0.0, first], [1.5, last]])
    drawn = {}
    monkeypatch.setattr(plots, "_save", lambda fig, ax, out: drawn.update(lines=ax.lines))
    plots.training(folder, tmp_path / "training.png")
    assert len(drawn["lines"]) == NSLICE
    assert list(drawn["lines"][6].get_ydata()) == [0.5, -0.5]
    assert list(drawn["lines"][5].get_ydata()) == [0.5, 7.5]


def test_training_trace_of_signed_codes_fails(tmp_path):
    folder = training_folder(tmp_path, [[0.0, [0] * NSLICE], [1.5, [-5] * NSLICE]])
    with pytest.raises(codes.CodeError):
        plots.training(folder, tmp_path / "training.png")
    (tmp_path / "short").mkdir()
    short = training_folder(tmp_path / "short", [[0.0, [0] * NSLICE], [1.5, [5] * (NSLICE - 1)]])
    with pytest.raises(plots.measure.MeasureError):
        plots.training(short, tmp_path / "training.png")
