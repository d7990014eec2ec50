"""The code_sync bench's measurements on made-up waveforms with a known answer (no simulation)."""

import math

import numpy as np
import pytest

from model import code_sync as cs
from model.measure import MeasureError

VDD = 0.7
PS = 1e-12
FS = 1e-15


# waveforms

def ramp_wave(t, edges, first, vdd=VDD, width=10 * PS):
    """A logic line starting at `first` volts that ramps to the other rail at each time in edges."""
    v = np.full_like(t, first)
    level = first
    for when in edges:
        other = vdd - level
        v = np.where(t >= when - width / 2, np.clip(level + (other - level) * (t - when + width / 2) / width,
                                                     min(level, other), max(level, other)), v)
        level = other
    return v


def clock_wave(t, rise=100 * PS, period=cs.PERIOD, high=125 * PS):
    edges = []
    for k in range(int(t[-1] / period) + 1):
        edges += [rise + k * period, rise + k * period + high]
    return ramp_wave(t, [e for e in edges if e < t[-1]], 0.0)


T = np.arange(0, 1000 * PS, 0.25 * PS)
CLOCK = clock_wave(T)


# ld against the clock

def test_an_ld_edge_inside_the_high_phase_is_not_counted():
    ld = ramp_wave(T, [140 * PS], 0.0)
    spans, outside, ends = cs.judge_ld(T, CLOCK, ld, VDD, 20 * PS)
    assert len(spans) == 1 and outside == []
    # 10 ps ramp centred 40 ps after the rise at 100 ps: it leaves 90 % at 144 ps
    assert ends[0] == pytest.approx(44 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("when", [222 * PS, 95 * PS, 300 * PS])
def test_ld_edges_across_or_outside_the_high_phase_are_counted(when):
    # across the falling edge at 225 ps, across the rising edge at 100 ps, in the low phase
    ld = ramp_wave(T, [when], 0.0)
    _, outside, ends = cs.judge_ld(T, CLOCK, ld, VDD, 20 * PS)
    assert len(outside) == 1 and ends == []


def test_a_runt_in_the_low_phase_is_counted():
    ld = np.where((T > 280 * PS) & (T < 290 * PS), 0.3, 0.0)
    _, outside, _ = cs.judge_ld(T, CLOCK, ld, VDD, 20 * PS)
    assert len(outside) == 1


def test_ld_between_the_rails_at_the_start_is_refused():
    with pytest.raises(MeasureError):
        cs.judge_ld(T, CLOCK, np.full_like(T, 0.35), VDD, 20 * PS)


def test_latencies_follow_each_load_edge_the_same_way():
    t = np.arange(0, 3e-9, 0.5 * PS)
    load = ramp_wave(t, [100 * PS, 2100 * PS], 0.0)
    ld = ramp_wave(t, [400 * PS, 2350 * PS], 0.0)
    got, missed = cs.latencies(t, load, ld, VDD, 2)
    assert missed == 0
    assert got == pytest.approx([300 * PS, 250 * PS], abs=0.1 * PS)


def test_a_load_edge_without_its_ld_edge_is_missed():
    t = np.arange(0, 3e-9, 0.5 * PS)
    load = ramp_wave(t, [100 * PS, 2100 * PS], 0.0)
    ld = ramp_wave(t, [400 * PS], 0.0)
    got, missed = cs.latencies(t, load, ld, VDD, 2)
    assert missed == 1 and got.size == 1
    with pytest.raises(MeasureError):
        cs.latencies(t, load, ld, VDD, 3)


# the first flip-flop's decision

def vectors(polarity, data, output, master, t=T):
    rising = polarity == "rise"
    old = 0.0 if rising else VDD
    m1 = ramp_wave(t, [master], old)
    return {"clk": clock_wave(t), "ld_in": ramp_wave(t, [data], old), "q1": ramp_wave(t, [output], old),
            "m1": m1, "m1n": VDD - m1}


@pytest.mark.parametrize("polarity", ["rise", "fall"])
def test_decision_times_run_from_the_clock(polarity):
    found = cs.decision(T, vectors(polarity, 80 * PS, 125 * PS, 110 * PS), VDD, 100 * PS, polarity)
    assert found.output == pytest.approx(25 * PS, abs=0.1 * PS)
    assert found.skew == pytest.approx(-20 * PS, abs=0.1 * PS)
    # m1 - m1n reaches half the supply three quarters of the way through m1's ramp
    assert found.master == pytest.approx(12.5 * PS, abs=0.1 * PS)


def test_data_of_the_other_polarity_is_refused():
    wave = vectors("rise", 80 * PS, 125 * PS, 110 * PS)
    with pytest.raises(MeasureError, match="new level"):
        cs.decision(T, wave, VDD, 100 * PS, "fall")


def test_data_left_for_the_next_edge_is_not_taken():
    wave = vectors("rise", 120 * PS, 380 * PS, 360 * PS)
    assert cs.decision(T, wave, VDD, 100 * PS, "rise").output == math.inf


def test_an_unsettled_flip_flop_is_refused():
    wave = vectors("rise", 80 * PS, 125 * PS, 110 * PS)
    wave["q1"] = np.where(T > 200 * PS, 0.35, wave["q1"])
    with pytest.raises(MeasureError):
        cs.decision(T, wave, VDD, 100 * PS, "rise")


def test_the_balance_point_is_bracketed():
    low, high = cs.bisect(lambda offset: offset < 3.3 * PS, -60 * PS, 60 * PS, resolution=0.01 * FS)
    assert low < 3.3 * PS <= high and high - low <= 0.01 * FS
    with pytest.raises(MeasureError):
        cs.bisect(lambda offset: offset < -70 * PS, -60 * PS, 60 * PS)
    with pytest.raises(MeasureError):
        cs.bisect(lambda offset: offset < 70 * PS, -60 * PS, 60 * PS)


# tau, window, setup and MTBF

OFFSETS = np.logspace(math.log10(0.3 * FS), math.log10(30 * PS), 11)


def master_delays(tau=3 * PS, intercept=-70 * PS):
    """tau ln decisions near the balance point that fall fast beyond 1 ps."""
    delays = intercept - tau * np.log(OFFSETS)
    far = OFFSETS > 1 * PS
    delays[far] -= 20 * PS * np.log(OFFSETS[far] / PS)
    return delays


def test_tau_comes_from_the_offsets_near_the_balance_point():
    fit = cs.fit_tau(OFFSETS, master_delays(), 0.0)
    assert fit.tau == pytest.approx(3 * PS, rel=1e-9)
    assert fit.intercept == pytest.approx(-70 * PS, rel=1e-9)
    # decisions more than 6 tau (18 ps) after the clock: offsets up to 95 fs
    assert fit.points == 6 and fit.residual < 1e-18
    assert cs.fit_tau(OFFSETS, master_delays(tau=1.5 * PS, intercept=-35 * PS), 0.0).tau == pytest.approx(1.5 * PS)


def test_tau_refuses_short_garbled_or_rising_delays():
    delays = master_delays()
    with pytest.raises(MeasureError):
        cs.fit_tau(OFFSETS[:3], delays[:3], 0.0)
    with pytest.raises(MeasureError):
        cs.fit_tau(OFFSETS, np.where(np.arange(11) == 2, np.nan, delays), 0.0)
    with pytest.raises(MeasureError):
        cs.fit_tau(OFFSETS, delays[::-1], 0.0)
    with pytest.raises(MeasureError):
        cs.fit_tau(OFFSETS, delays, 60 * PS)


def test_tau_refuses_delays_that_are_not_log_linear():
    bent = 100 * PS - 3 * PS * np.log(OFFSETS / FS) - 0.4 * PS * np.log(OFFSETS / FS) ** 2
    with pytest.raises(MeasureError, match="miss the fit"):
        cs.fit_tau(OFFSETS, bent, 0.0)


def test_the_window_counts_both_sides_of_the_balance_point():
    fit = cs.Fit(tau=2 * PS, intercept=30 * PS + 2 * PS * math.log(10 * PS), residual=0.0, points=5)
    assert fit.window(30 * PS) == pytest.approx(20 * PS, rel=1e-9)
    result = meta("rise", tau=2 * PS, intercept=fit.intercept, slave=8 * PS)
    assert result.window(38 * PS) == pytest.approx(20 * PS, rel=1e-9)


def test_setup_is_where_the_clock_to_q_passes_its_pushout():
    delays = 30 * PS - 2 * PS * np.log(OFFSETS / FS)
    assert cs.setup_offset(OFFSETS, delays, 20 * PS) == pytest.approx(math.exp(4) * FS, rel=1e-9)
    with pytest.raises(MeasureError):
        cs.setup_offset(OFFSETS, delays, 40 * PS)
    with pytest.raises(MeasureError):
        cs.setup_offset(OFFSETS, delays, 1 * PS)
    with pytest.raises(MeasureError):
        cs.setup_offset(OFFSETS, np.where(np.arange(11) == 4, np.inf, delays), 20 * PS)


def meta(polarity, tau, intercept=-60 * PS, nominal=25 * PS, setup=20 * PS, slave=10 * PS):
    return cs.Metastability(polarity, -15 * PS, nominal, setup, cs.Fit(tau, intercept, 0.0, 5), slave, 0, 40 * PS, 37)


def test_the_worst_takes_each_larger_figure_in_either_order():
    first = meta("rise", tau=3 * PS, nominal=25 * PS, setup=30 * PS, slave=20 * PS)
    second = meta("fall", tau=2 * PS, nominal=31 * PS, setup=22 * PS, slave=5 * PS)
    for pair in ([first, second], [second, first]):
        bad = cs.worst(pair)
        assert bad.tau == 3 * PS and bad.nominal == 31 * PS and bad.setup == 30 * PS
        assert bad.window == pytest.approx(first.window(31 * PS))
        assert bad.resolution == pytest.approx(cs.PERIOD - 61 * PS)
    assert first.window(31 * PS) > second.window(31 * PS)


def test_mtbf_at_one_load_a_word():
    years = cs.mtbf_years(200 * PS, 4 * PS, 40 * PS)
    assert years == pytest.approx(math.exp(50) / (40e-12 * 4e9 * 1e9) / (365.25 * 86400), rel=1e-12)
    with pytest.raises(MeasureError):
        cs.mtbf_years(-1 * PS, 4 * PS, 40 * PS)
    with pytest.raises(MeasureError):
        cs.mtbf_years(200 * PS, 0.0, 40 * PS)


# the clock and the decks

def test_one_period_of_a_steady_clock():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    points = cs.one_period(t, clock_wave(t), 400 * PS)
    assert points[0, 0] == 0 and points[-1, 0] == pytest.approx(cs.PERIOD)
    rises = np.flatnonzero((points[:-1, 1] < VDD / 2) & (points[1:, 1] >= VDD / 2))
    assert rises.size == 1
    with pytest.raises(MeasureError):
        cs.one_period(t, clock_wave(t) + t * 1e7, 400 * PS)
    with pytest.raises(MeasureError):
        cs.one_period(t, clock_wave(t), 800 * PS)


def test_thinning_keeps_the_corners_and_the_tolerance():
    t = np.arange(0, 250 * PS, 0.5 * PS)
    v = clock_wave(t, rise=50 * PS)
    points = np.column_stack([t, v])
    kept = cs.thin(points, 2e-3)
    assert kept.shape[0] == 6
    assert np.max(np.abs(np.interp(t, kept[:, 0], kept[:, 1]) - v)) <= 2e-3


def test_pin_capacitance_of_a_2_ff_gate():
    t = np.arange(0, 250 * PS, 0.1 * PS)
    v = clock_wave(t, rise=50 * PS)
    current = 2e-15 * np.gradient(v, t)
    assert cs.pin_capacitance(t, current, VDD, 0.0, 250 * PS) == pytest.approx(2e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        cs.pin_capacitance(t, np.zeros_like(t), VDD, 0.0, 250 * PS)


NETLIST = """.subckt sa_comp inp inn clk dp dn outp outn vdd vss dvtp=0 dvtn=0
Ntail tail clk vss vss nmos_lvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
.ends sa_comp
.subckt ref_dac7 dp dn clk s m5 m4 m3 m2 m1 m0 vbn vdd vss
Rc1 vdd vcas {10k*rscale}
Nst_p dp clk xp vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
.ends ref_dac7
"""


def test_the_way_load_connects_every_port_by_name():
    lines = cs.way_load(NETLIST)
    assert "Xway_sa_comp cmp cmn clk4 dp dn outp outn vdd_ip 0 way_sa_comp" in lines
    assert "Xway_ref_dac7 dp dn clk4 clo clo clo clo clo clo clo vbn_dac vdd_ip 0 way_ref_dac7" in lines
    assert any("nfin=60" in line for line in lines) and "Rc1 vdd vcas {(10k*rscale)/5}" in lines


def test_the_way_load_refuses_a_port_it_cannot_place():
    with pytest.raises(MeasureError, match="trim"):
        cs.way_load(NETLIST.replace("m0 vbn vdd vss", "m0 vbn trim vdd vss"))
    with pytest.raises(MeasureError):
        cs.way_load(NETLIST.replace("ref_dac7", "other_dac"))


def test_load_source_steps_between_the_rails():
    line = cs.load_source([100 * PS, 2100 * PS], 0.0, VDD)
    assert line == ("Vload load 0 PWL(0.000000000000e+00 0 9.000000000000e-11 0 1.100000000000e-10 0.7 "
                    "2.090000000000e-09 0.7 2.110000000000e-09 0)")
