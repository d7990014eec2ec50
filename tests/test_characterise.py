"""The model's block measurements on signals with a known answer."""

import numpy as np
import pytest

from model import characterise as ch
from model.blocks import NSLICE, UI
from model.measure import MeasureError
from model.params import FIRST_CURSOR

CELL = """* a cell
.subckt pair inp inn out vdd vss dvt=0
Nin_p out inp vss vss nmos_slvt l=20n nfin=3 delvtrand={dvt} asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Cw_out out vss {cwire}
Rtie out vss {10k*rscale}
.ends pair
"""


def test_scaled_cell_multiplies_devices_junctions_and_wires():
    lines = ch.scaled_cell(CELL, "pair", 20, "pair_x20")
    assert lines[0].startswith(".subckt pair_x20 inp inn out vdd vss")
    assert "nfin=60" in lines[1] and "asej={20*(3*1.458e-15)}" in lines[1]
    assert "pdej={20*(2*(3*27e-9+54e-9))}" in lines[1] and "delvtrand={dvt}" in lines[1]
    assert lines[2] == "Cw_out out vss {20*(cwire)}"
    assert lines[3] == "Rtie out vss {(10k*rscale)/20}"
    assert lines[-1] == ".ends pair_x20"


def test_scaled_cell_keeps_a_junction_function_and_scales_its_uses():
    cell = CELL.replace("dvt=0\n", "dvt=0\n.func aj(n) {n*1.458e-15}\n").replace(
        "asej={3*1.458e-15}", "asej={aj(3)}")
    lines = ch.scaled_cell(cell, "pair", 20, "pair_x20")
    assert lines[1] == ".func aj(n) {n*1.458e-15}"
    assert "nfin=60" in lines[2] and "asej={20*(aj(3))}" in lines[2]


def test_scaled_cell_refuses_what_it_cannot_scale():
    with pytest.raises(MeasureError):
        ch.scaled_cell(CELL, "nocell", 20, "x")
    with pytest.raises(MeasureError):
        ch.scaled_cell(CELL.replace("Cw_out", "Lw_out"), "pair", 20, "x")
    with pytest.raises(MeasureError):
        ch.scaled_cell(CELL.replace(" nfin=3", ""), "pair", 20, "x")


def test_integrated_noise_of_a_flat_density(tmp_path):
    f = np.logspace(6, 11, 201)
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([f, np.full(f.size, 10e-9)]))
    assert ch.integrated_noise(path) == pytest.approx(10e-9 * np.sqrt(1e11 - 1e6), rel=1e-6)
    assert ch.integrated_noise(path, (1e6, 1e9)) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e6), rel=1e-3)


def test_integrated_noise_refuses_a_short_or_garbled_spectrum(tmp_path):
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([np.logspace(6, 10, 50), np.full(50, 1e-8)]))
    with pytest.raises(MeasureError):
        ch.integrated_noise(path)
    path.write_text("1e6 1e-8\n2e6 nonsense\n")
    with pytest.raises(MeasureError):
        ch.integrated_noise(path)
    with pytest.raises(MeasureError):
        ch.integrated_noise(tmp_path / "missing.txt")


SHAPE = {-1: 2e-3, 0: 80e-3, 1: -16e-3, 2: -4e-3, 3: 1.5e-3}
DELAY = 2.5e-9
PEAK = DELAY + 0.4 * UI


def pulse(tau, scale=1.0):
    k = np.array([-3, *sorted(SHAPE), 5])
    h = np.array([0.0, *[SHAPE[j] for j in sorted(SHAPE)], 0.0])
    return scale * np.interp((tau - PEAK) / UI, k, h)


def responses(minus_scale=1.0):
    tau = np.arange(DELAY - 3 * UI, DELAY + 48 * UI, 0.25e-12)
    return ch.PulseResponses(tau, pulse(tau), pulse(tau, minus_scale), -0.07, 0.068, DELAY)


def test_cursors_known_answer():
    got = ch.cursors(responses(minus_scale=0.9))
    assert got["t_peak"] == pytest.approx(PEAK, abs=0.25e-12)
    assert got["mid"] == pytest.approx(-1e-3)
    assert got["level"] == pytest.approx(0.069)
    for k, h in SHAPE.items():
        assert got[f"h{k}_pos"] == pytest.approx(h, abs=0.05e-3)
        assert got[f"h{k}_neg"] == pytest.approx(0.9 * h, abs=0.05e-3)
        assert got[f"h{k}"] == pytest.approx(0.95 * h, abs=0.05e-3)


def test_cursors_refuse_a_short_response():
    short = responses()
    keep = short.tau < DELAY + 20 * UI
    short.tau, short.plus, short.minus = short.tau[keep], short.plus[keep], short.minus[keep]
    with pytest.raises(MeasureError):
        ch.cursors(short)


def test_model_params_known_answer():
    found = ch.Comparator(-1e-3, np.array([-1.0, 0.9]), 3.4e-3, 3.3e-3, aperture=15e-12,
                          t_d_rise=70e-12, t_d_fall=80e-12)
    dvt = np.zeros((NSLICE, 2))
    dvt[3] = [10e-3, 0]
    dvt[7] = [0, 10e-3]

    class Corner:
        name = "test"

    params = ch.model_params(Corner, responses(), found, 2e-3, dvt)
    assert params.h(0, 0) == pytest.approx(SHAPE[0], abs=0.05e-3)
    assert params.h(2, 1) == pytest.approx(SHAPE[1], abs=0.05e-3)
    # way 1 samples 1 ps late, on the falling slope after the peak
    late = pulse(PEAK + ch.SKEW + np.array([0, UI]))
    assert params.h(1, 0) == pytest.approx(late[0], abs=0.01e-3)
    assert params.h(1, 1) == pytest.approx(late[1], abs=0.01e-3)
    assert params.cursors.shape == (4, ch.LAST_CURSOR - FIRST_CURSOR + 1)
    assert params.offsets[3] == pytest.approx(-11e-3) and params.offsets[7] == pytest.approx(8e-3)
    assert params.offsets[0] == pytest.approx(-1e-3)
    assert params.lsb == pytest.approx(np.full(NSLICE, 3.35e-3))
    assert params.noise_rms == pytest.approx(2.5e-3)
    assert params.instants == pytest.approx([0, 1e-12, 0, 0])


def test_readout_at_the_common_mode_crossing():
    t = np.linspace(0, 200e-12, 2001)
    common = 0.7 - 0.4 * np.clip((t - 50e-12) / 50e-12, 0, 1)       # 0.49 V at 76.25 ps
    difference = 1e-3 * (t - 50e-12) / 1e-12
    got = ch.readout(t, common + difference / 2, common - difference / 2, 40e-12, 0.7)
    assert got == pytest.approx(1e-3 * 26.25, rel=1e-3)
    with pytest.raises(MeasureError):
        ch.readout(t, np.full(t.size, 0.7), np.full(t.size, 0.7), 40e-12, 0.7)


def test_readout_search_finds_a_threshold_in_two_rounds():
    truth = 3.2e-3
    search = ch.ReadoutSearch(0.0)
    for _ in range(2):
        levels = search.levels()
        search.update(levels, 6.0 * (levels - truth) + 0.05 * (levels - truth) ** 2, levels > truth)
    assert search.done and search.center == pytest.approx(truth, abs=5e-6)


def test_readout_search_moves_before_it_narrows_and_refuses_nonsense():
    search = ch.ReadoutSearch(0.0)
    levels = search.levels()
    search.update(levels, 1e-4 * (levels - 0.2), levels > 0.2)
    assert not search.settled and search.center == pytest.approx(4 * ch.SPANS[0])
    with pytest.raises(MeasureError):
        ch.ReadoutSearch(0.0).update(np.array([-0.01, 0.01]), np.array([0.05, -0.05]), np.array([0, 1]))
    with pytest.raises(MeasureError):
        ch.ReadoutSearch(0.0).update(np.array([-0.01, 0.01]), np.array([-0.05, 0.05]), np.array([1, 1]))


@pytest.mark.parametrize("truth", [104.3e-3, 97.9e-3])
def test_grid_search_narrows_to_its_resolution(truth):
    search = ch.GridSearch(107.2e-3)
    for _ in range(3):
        if search.done:
            break
        search.update((search.levels() > truth).astype(int))
    assert search.done and abs(search.value - truth) <= ch.GRID_RESOLUTION / 2


@pytest.mark.parametrize("truth, guess", [(92.0e-3, 107.2e-3), (-92.0e-3, -107.2e-3)])
def test_grid_search_keeps_the_side_an_earlier_grid_decided(truth, guess):
    search = ch.GridSearch(guess)
    seen = []
    for _ in range(6):
        if search.done:
            break
        seen.append(search.levels().copy())
        search.update((search.levels() > truth).astype(int))
    assert search.done and abs(search.value - truth) <= ch.GRID_RESOLUTION / 2
    assert len(seen) <= 5 and all(np.all(np.abs(levels - truth) < 0.05) for levels in seen)


def test_grid_search_looks_further_out_and_refuses_a_turn_back():
    search = ch.GridSearch(0.0)
    search.update(np.zeros(ch.TRIALS, int))
    assert search.levels()[0] > ch.GRID_SPAN / 2 and not search.done
    search = ch.GridSearch(0.0)
    search.update(np.ones(ch.TRIALS, int))
    assert search.levels()[-1] < -ch.GRID_SPAN / 2
    with pytest.raises(MeasureError):
        ch.GridSearch(0.0).update(np.array([0, 1, 0, 1, 1]))
    with pytest.raises(MeasureError):
        ch.GridSearch(0.0).update(np.array([1, 1, 0, 0, 0]))


def test_falling_root_known_answer_and_refusals():
    x = np.linspace(-10e-12, 45e-12, 10)
    assert ch.falling_root(x, 30e-3 * np.tanh((17e-12 - x) / 8e-12)) == pytest.approx(17e-12, abs=0.05e-12)
    with pytest.raises(MeasureError):
        ch.falling_root(x, (x - 17e-12) * 1e9)
    with pytest.raises(MeasureError):
        ch.falling_root(x, np.cos(x / 5e-12))


def test_wave_points_hold_levels_and_place_steps():
    points = ch.wave_points([("level", 0.01), ("step", -0.015, 0.015, 20e-12)])
    t, v = np.array(points).T
    assert np.all(np.diff(t) > 0)
    edge = ch.blocks.edge(2)
    assert np.interp(edge + 10e-12, t, v) == pytest.approx(-0.015)
    assert np.interp(edge + 30e-12, t, v) == pytest.approx(0.015)
    assert np.interp(ch.blocks.edge(1), t, v) == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        ch.wave_points([("step", -0.015, 0.015, -100e-12)])
    with pytest.raises(MeasureError):
        ch.wave_points([("ramp", 0.0)])


def test_comparator_figures():
    found = ch.Comparator(0.5e-3, np.array([-1.0, 1.0]), 3.5e-3, 3.3e-3, t_d_rise=74e-12, t_d_fall=87e-12)
    assert found.lsb == pytest.approx(3.4e-3)
    assert found.t_d == pytest.approx(87e-12)
    assert found.offsets([[2e-3, 5e-3]]) == pytest.approx([3.5e-3])


def test_grid_search_measures_the_band_between_the_first_1_and_the_last_0():
    search = ch.GridSearch(0.0)
    search.bracket, search.grid = (0.0, 10e-3), np.linspace(10e-3 / 6, 50e-3 / 6, 5)
    search.update(np.array([0, 0, 0, 1, 0]))       # interleaved over one grid step, 1.67 mV
    assert search.done and search.blurred
    search = ch.GridSearch(0.0)
    search.bracket, search.grid = (0.0, 10e-3), np.linspace(10e-3 / 6, 50e-3 / 6, 5)
    with pytest.raises(MeasureError):
        search.update(np.array([0, 1, 0, 0, 1]))   # over three, 5 mV


def test_grid_search_takes_an_interleaved_band_as_the_crossing():
    search = ch.GridSearch(0.0)
    search.bracket, search.grid = (0.0, 1.2e-3), np.linspace(0.2e-3, 1.0e-3, 5)
    search.update(np.array([0, 1, 0, 1, 1]))
    assert search.done and search.blurred
    assert search.bracket == pytest.approx((0.2e-3, 0.8e-3))
    assert search.value == pytest.approx(0.5e-3)
