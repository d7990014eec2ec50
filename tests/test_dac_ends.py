"""The end-step bench of make dac-ends: its figures on known thresholds, its runs on a
stand-in bank, and the one deck of the whole bank that it searches in."""

import re

import numpy as np
import pytest

from model import dac, sar, spicerun
from model.blocks import NCMP, NSLICE
from model.measure import MeasureError

P62, P63, M62, M63 = dac.ENDS_CODES
RESOLUTION = 0.03e-3


def ends(p62, p63, m62, m63, resolution=RESOLUTION):
    return {code: dac.Threshold(v * 1e-3, resolution) for code, v in zip(dac.ENDS_CODES, (p62, p63, m62, m63))}


def test_known_ends():
    figure, worst = dac.end_figures(ends(200.0, 204.1, -199.0, -202.5))
    assert figure["step_mv"] == pytest.approx(4.1)
    assert worst["step_mv"] == "+62 to +63"
    assert figure["range_mv"] == pytest.approx(202.5)
    assert worst["range_mv"] == "at -63"
    assert figure["reversals"] == 0 and worst["reversals"] == "none"


@pytest.mark.parametrize("larger", ["positive", "negative"])
def test_the_larger_end_step_and_the_lesser_reach_in_either_order(larger):
    if larger == "positive":
        figure, worst = dac.end_figures(ends(150.0, 153.9, -151.0, -153.2))
        assert figure["step_mv"] == pytest.approx(3.9) and worst["step_mv"] == "+62 to +63"
        assert figure["range_mv"] == pytest.approx(153.2) and worst["range_mv"] == "at -63"
    else:
        figure, worst = dac.end_figures(ends(151.0, 153.2, -150.0, -153.9))
        assert figure["step_mv"] == pytest.approx(3.9) and worst["step_mv"] == "-63 to -62"
        assert figure["range_mv"] == pytest.approx(153.2) and worst["range_mv"] == "at +63"


def test_a_falling_end_is_a_reversal_and_not_a_step():
    figure, worst = dac.end_figures(ends(200.0, 199.0, -200.0, -203.0))
    assert figure["reversals"] == 1 and worst["reversals"] == "+62 to +63"
    assert figure["step_mv"] == pytest.approx(3.0) and worst["step_mv"] == "-63 to -62"
    within = dac.end_figures(ends(200.0, 199.95, -200.0, -203.0))[0]
    assert within["reversals"] == 0                  # inside the two resolutions


def test_missing_garbled_or_unbracketed_ends_fail():
    found = ends(200.0, 204.0, -200.0, -204.0)
    del found[M62]
    with pytest.raises(MeasureError, match="no threshold at -62"):
        dac.end_figures(found)
    found = ends(200.0, float("nan"), -200.0, -204.0)
    with pytest.raises(MeasureError, match="at \\+63"):
        dac.end_figures(found)
    found = ends(200.0, 204.0, -200.0, -204.0)
    found[P63] = dac.Threshold(0.203, RESOLUTION, end=1)
    with pytest.raises(MeasureError, match="beyond its bracket"):
        dac.end_figures(found)


class FakeBank:
    """sar.bank_search on ideal comparators: threshold lsb * magnitude (signed by the
    code's sign) less 0.85 mV for each other comparator at +-62 or +-63."""

    def __init__(self, lsb):
        self.lsb, self.calls = lsb, []

    def __call__(self, corner, name, fields, dvt, center, half, steps, part, warmup, history=None):
        history = np.full(NSLICE, -1) if history is None else history
        half = np.broadcast_to(half, NSLICE)
        self.calls.append((name, np.array(fields), list(part), np.array(history), steps))
        found, end = np.full(NSLICE, np.nan), np.zeros(NSLICE, np.int8)
        full = sum(1 for f in fields if f & 63 >= 62)
        for k in part:
            sign = -1 if fields[k] & 64 else 1
            vth = sign * self.lsb * (fields[k] & 63) - sign * 0.85e-3 * (full - 1)
            if abs(vth - center[k]) > half[k]:
                end[k], found[k] = np.sign(vth - center[k]), center[k] + np.sign(vth - center[k]) * half[k]
            else:
                found[k] = vth
        return sar.Search(found, end, None, None)


def run_ends(monkeypatch, capsys, lsb):
    bank = FakeBank(lsb)
    monkeypatch.setattr(dac.sar, "bank_search", bank)
    corner = type("Corner", (), {"name": "ss", "vdd": 0.735, "temp": -40.0})()
    assert dac.ends(corner) == 0
    out = capsys.readouterr().out
    return bank, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_ends_on_a_stand_in_bank(monkeypatch, capsys):
    bank, figure = run_ends(monkeypatch, capsys, 3.3e-3)
    place, *forced = bank.calls
    assert place[2] == [w * NCMP for w in range(4)] and list(place[1][place[2]]) == list(dac.ENDS_CODES)
    assert (place[3] < 0).all()                                     # placed plainly
    assert sorted(f[1][0] for f in forced) == sorted(dac.ENDS_CODES)
    for name, fields, part, history, steps in forced:
        assert part == [0] and history[0] == 1 and (history[1:] < 0).all()
        assert (fields[1:] == dac.PLUS_0).all()                     # the other 19 at +0
        assert steps == dac.ENDS_STEPS
    assert figure["step_mv"] == pytest.approx(3.3)
    assert figure["range_mv"] == pytest.approx(63 * 3.3)
    assert figure["reversals"] == 0


def test_ends_see_a_doubled_unit(monkeypatch, capsys):
    _, figure = run_ends(monkeypatch, capsys, 1.6e-3)
    assert figure["step_mv"] == pytest.approx(1.6) and figure["range_mv"] == pytest.approx(63 * 1.6)
    with pytest.raises(MeasureError, match="beyond"):
        run_ends(monkeypatch, capsys, 6.6e-3)                       # +-63 past the placing bracket


def test_the_whole_bank_on_one_bias_with_one_slicer_searched(tmp_path):
    corner = spicerun.Corner("ss", 0.735, -40.0, tmp_path / "header", tmp_path / "cells", tmp_path, {})
    fields = np.full(NSLICE, dac.PLUS_0)
    fields[0] = P63
    center = np.zeros(NSLICE)
    center[0] = 0.22
    history = np.full(NSLICE, -1)
    history[0] = 1
    deck = sar.search_deck(corner, "ends", fields, np.zeros((NSLICE, 2)), center, np.full(NSLICE, 8e-3), 16, [0],
                           2, history, members=range(NSLICE))
    assert len(re.findall(r"(?m)^Xs\d+ ", deck)) == NSLICE
    assert len(re.findall(r"(?m)^Xbias ", deck)) == 1
    assert re.search(r"(?m)^Bst0 ", deck) and not re.search(r"(?m)^Bst1 ", deck)
    assert not re.search(r"(?m)^Vip0 ", deck) and re.search(r"(?m)^Vip1 ip1s 0 PWL\(0 0\.5\)", deck)
    assert re.search(r"(?m)^meas tran lv0_0 ", deck) and not re.search(r"(?m)^meas tran lv0_1 ", deck)
    with pytest.raises(MeasureError, match="not in the deck"):
        sar.search_deck(corner, "ends", fields, np.zeros((NSLICE, 2)), center, np.full(NSLICE, 8e-3), 16, [0, 7],
                        2, history, members=range(5))
