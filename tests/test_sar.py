"""The bisection loop in the netlist, on ideal comparators with known thresholds, and
the reading of its log."""

import numpy as np
import pytest

from model import blocks, sar, spicerun
from model.blocks import NSLICE
from model.measure import MeasureError

VDD = 0.7
STEPS = 10


def ideal_deck(thresholds, center, half, steps=STEPS):
    """Slicers i of `thresholds` as sample-and-hold comparators: the input is held
    over the 20 ps after each clock edge and qa{i} shows whether it lay above the
    threshold, from then until the next edge."""
    trials = steps + 1
    lines = ["* ideal comparators in the bisection loop",
             f"Vsample sample 0 PULSE(0 1 {blocks.edge(0):.6g} 2p 2p 16p {blocks.PERIOD:.6g})",
             sar.push_line(steps)]
    for i, vth in thresholds.items():
        lines += sar.loop_lines(i, center[i], half[i], VDD)
        lines += [f"Bh{i} 0 h{i} I = v(sample) * (v(ip{i}s) - v(in{i}s) - v(h{i}))",
                  f"Ch{i} h{i} 0 1p",
                  f"Rh{i} h{i} 0 1e9",
                  f"Bq{i} qa{i} 0 V = {VDD / 2} * (1 + tanh((v(h{i}) - {vth:.9g}) / 1e-5))"]
    stop = blocks.edge(trials - 1) + blocks.PERIOD
    lines += [f".tran 1e-12 {stop:.6g} 0 1e-12", ".control", "run"]
    lines += sar.measure_lines(trials, list(thresholds))
    lines += [f"meas tran dq{c}_{i} find v(qa{i}) at={blocks.edge(c) + blocks.READ:.6g}"
              for c in range(trials) for i in thresholds]
    lines += [*spicerun.ENDING, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ideal(tmp_path, thresholds, center, half, steps=STEPS):
    corner = spicerun.Corner("tt", VDD, 25.0, tmp_path / "h", tmp_path / "n", tmp_path, {})
    text, _ = spicerun.run(corner, "ideal", ideal_deck(thresholds, center, half, steps))
    part = list(thresholds)
    levels, decided = sar.read_log([text], steps + 1, part, VDD, "ideal")
    return sar.settle(levels, decided, center, half, steps, part, "ideal")


def test_thresholds_of_both_signs_and_at_both_ends(tmp_path):
    center, half = np.zeros(NSLICE), np.full(NSLICE, 0.1)
    center[4], half[4] = 0.2, 0.05
    thresholds = {0: 0.0373, 1: -0.0521, 2: -0.0996, 3: 0.0997, 4: 0.2312}
    found, end = run_ideal(tmp_path, thresholds, center, half)
    assert not end.any()
    for i, vth in thresholds.items():
        assert abs(found[i] - vth) <= sar.resolution(half[i], STEPS) + 1e-6, i
    assert np.isnan(found[5])


def test_threshold_outside_the_bracket_raises(tmp_path):
    center, half = np.zeros(NSLICE), np.full(NSLICE, 0.1)
    found, end = run_ideal(tmp_path, {0: 0.012, 7: 0.1043, 9: -0.131}, center, half)
    assert list(end[[0, 7, 9]]) == [0, 1, -1]
    assert found[7] == pytest.approx(0.1) and found[9] == pytest.approx(-0.1)
    with pytest.raises(MeasureError, match="w1k2 above .*w1k4 below"):
        sar.check_ends(found, end, "ideal")


def test_step_sizes_reach_the_ends_exactly():
    fraction = sar.fractions(STEPS)
    assert fraction.sum() == pytest.approx(1.0)
    assert np.allclose(fraction[1:] / fraction[:-1], 0.5)
    assert sar.resolution(0.32, 12) == pytest.approx(0.32 / (2 ** 12 - 2))
    with pytest.raises(MeasureError):
        sar.fractions(1)


def bisect(vth, center, half, steps):
    """The levels and decisions of an ideal bisection, as the loop runs it."""
    fraction = sar.fractions(steps)
    levels, decided = np.zeros((steps, NSLICE)), np.zeros((steps, NSLICE), np.uint8)
    level = np.full(NSLICE, center, float)
    for c in range(steps):
        levels[c], decided[c] = level, level > vth
        if c < steps - 1:
            level = level + np.where(decided[c], -1, 1) * half * fraction[c]
    return levels, decided


def test_settle_known_answer_and_schedule():
    vth = np.linspace(-0.05, 0.06, NSLICE) + 1.3e-4
    levels, decided = bisect(vth, 0.0, 0.08, 9)
    found, end = sar.settle(levels, decided, 0.0, 0.08, 9, range(NSLICE))
    assert not end.any()
    assert np.max(np.abs(found - vth)) <= sar.resolution(0.08, 9)
    moved = levels.copy()
    moved[5, 3] += 2 * 0.08 * sar.fractions(9)[4]          # a step twice its size
    with pytest.raises(MeasureError, match="w0k3"):
        sar.settle(moved, decided, 0.0, 0.08, 9, range(NSLICE))
    flipped = decided.copy()
    flipped[2, 11] ^= 1                                     # the loop went the other way
    with pytest.raises(MeasureError, match="w2k1"):
        sar.settle(levels, flipped, 0.0, 0.08, 9, range(NSLICE))


def log_text(levels, decided, part, unsettled=None, changed=None, late=None, late_end=None):
    """A search log; `late` puts latch a at that voltage at the update's start of one
    (trial, slicer), `late_end` at its end."""
    lines = []
    for c in range(levels.shape[0]):
        for i in part:
            q = VDD * decided[c, i]
            start = 0.35 if (c, i) == unsettled else q
            if late and (c, i) == late[:2]:
                start = late[2]
            end = VDD - q if (c, i) == changed else q
            if late_end and (c, i) == late_end[:2]:
                end = late_end[2]
            lines.append(f"lv{c}_{i}               =  {levels[c, i]:.9e}")
            lines.append(f"qs{c}_{i} = {start:.6e}")
            lines.append(f"qe{c}_{i} = {end:.6e}")
            lines.append(f"dq{c}_{i} = {q:.6e}")
    return "\n".join(lines) + "\n"


def test_read_log_and_its_failures():
    part = [0, 1, 12]
    levels = np.arange(4 * NSLICE, dtype=float).reshape(4, NSLICE) * 1e-3
    decided = (np.arange(4 * NSLICE).reshape(4, NSLICE) % 3 == 0).astype(np.uint8)
    text = log_text(levels, decided, part)
    got, bits = sar.read_log([text], 4, part, VDD, "t")
    assert np.allclose(got[:, part], levels[1:, part]) and np.array_equal(bits[:, part], decided[1:, part])
    assert np.isnan(got[:, 2]).all()
    with pytest.raises(MeasureError, match="w2k2 has no lv"):
        sar.read_log([text.replace("lv3_12 ", "xx3_12 ")], 4, part, VDD, "t")
    with pytest.raises(MeasureError, match="garbled"):
        sar.read_log([text.replace(f"{levels[2, 1]:.9e}", "1.0e-3.2")], 4, part, VDD, "t")
    with pytest.raises(MeasureError, match="w0k1 had not settled"):
        sar.read_log([log_text(levels, decided, part, unsettled=(2, 1))], 4, part, VDD, "t")
    with pytest.raises(MeasureError, match="w0k0 changed"):
        sar.read_log([log_text(levels, decided, part, changed=(3, 0))], 4, part, VDD, "t")
    # the warm-up's decision may be anything
    sar.read_log([log_text(levels, decided, part, unsettled=(0, 1))], 4, part, VDD, "t")


def test_read_log_takes_a_late_decision_whose_sign_is_whole():
    """Latch a still resolving at the update's start: taken where it is 0.15 vdd from
    mid-rail on the side that it settles to, at either rail; refused at 0.05 vdd, on
    the other side, or where it has not settled by the update's end."""
    part = [0, 1, 12]
    levels = np.arange(4 * NSLICE, dtype=float).reshape(4, NSLICE) * 1e-3
    decided = (np.arange(4 * NSLICE).reshape(4, NSLICE) % 3 == 0).astype(np.uint8)
    assert decided[2, 1] == 0 and decided[3, 0] == 1
    mid = VDD / 2
    _, bits = sar.read_log([log_text(levels, decided, part, late=(2, 1, mid - 0.15 * VDD))], 4, part, VDD, "t")
    assert np.array_equal(bits[:, part], decided[1:, part])
    _, bits = sar.read_log([log_text(levels, decided, part, late=(3, 0, mid + 0.15 * VDD))], 4, part, VDD, "t")
    assert np.array_equal(bits[:, part], decided[1:, part])
    with pytest.raises(MeasureError, match="w0k1 had not settled its decision of trial 2"):
        sar.read_log([log_text(levels, decided, part, late=(2, 1, mid - 0.05 * VDD))], 4, part, VDD, "t")
    with pytest.raises(MeasureError, match="w0k0 had not settled its decision of trial 3"):
        sar.read_log([log_text(levels, decided, part, late=(3, 0, mid + 0.05 * VDD))], 4, part, VDD, "t")
    with pytest.raises(MeasureError, match="w0k1 changed"):
        sar.read_log([log_text(levels, decided, part, late=(2, 1, mid + 0.15 * VDD))], 4, part, VDD, "t")
    with pytest.raises(MeasureError, match="w0k1 had not settled its decision of trial 2"):
        sar.read_log([log_text(levels, decided, part, late=(2, 1, mid - 0.15 * VDD),
                               late_end=(2, 1, mid - 0.15 * VDD))], 4, part, VDD, "t")


def test_the_update_lies_in_precharge_before_the_banks_read():
    """Each update starts after the evaluation half of its trial and ends before the
    bank reads latch a, which comes before the next edge."""
    for c in range(4):
        start = sar.window_start(c)
        assert blocks.edge(c) + blocks.PERIOD / 2 < start
        assert start + sar.WINDOW < blocks.edge(c) + blocks.READ < blocks.edge(c + 1)
        assert abs(start - blocks.edge(c) - 200e-12) < 1e-15


def forced_deck(thresholds, memory, center, half, steps, warmup, history):
    """Ideal comparators whose threshold moves by memory[i] / 2 up after a 1 and down
    after a 0 (latch a taken 30 ps before each edge and held through the sample);
    slicers with a history are searched after forced trials."""
    trials = warmup + steps
    forced = [i for i in thresholds if history[i] >= 0]
    lines = ["* ideal comparators with memory in the bisection loop",
             f"Vsample sample 0 PULSE(0 1 {blocks.edge(0):.6g} 2p 2p 16p {blocks.PERIOD:.6g})",
             f"Vmemo memo 0 PULSE(0 1 {blocks.edge(0) - 30e-12:.6g} 2p 2p 6p {blocks.PERIOD:.6g})",
             sar.push_line(steps, warmup), sar.push_line(sar.forced_steps(steps), warmup, 2, "pushf")]
    for i, vth in thresholds.items():
        if i in forced:
            lines.append(sar.force_line(i, history[i], warmup, steps))
        lines += sar.loop_lines(i, center[i], half[i], VDD, "pushf" if i in forced else "push", i in forced)
        lines += [f"Bh{i} 0 h{i} I = v(sample) * (v(ip{i}s) - v(in{i}s) - {memory[i]:.6g} * (v(m{i}) / {VDD} - 0.5)"
                  f" - v(h{i}))",
                  f"Ch{i} h{i} 0 1p", f"Rh{i} h{i} 0 1e9",
                  f"Bm{i} 0 m{i} I = v(memo) * (v(qa{i}) - v(m{i}))",
                  f"Cm{i} m{i} 0 1p", f"Rm{i} m{i} 0 1e9",
                  f"Bq{i} qa{i} 0 V = {VDD / 2} * (1 + tanh((v(h{i}) - {vth:.9g}) / 1e-5))"]
    stop = blocks.edge(trials - 1) + blocks.PERIOD
    lines += [f".tran 1e-12 {stop:.6g} 0 1e-12", ".control", "run"]
    lines += sar.measure_lines(trials, list(thresholds))
    lines += [f"meas tran dq{c}_{i} find v(qa{i}) at={blocks.edge(c) + blocks.READ:.6g}"
              for c in range(trials) for i in thresholds]
    lines += [*spicerun.ENDING, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_forced_searches_read_the_threshold_after_each_decision(tmp_path):
    steps, warmup = 9, 2
    thresholds = {0: 0.0123, 1: 0.0200, 2: 0.0200, 3: -0.0071, 4: -0.0071}
    memory = {0: 0.0, 1: 0.8e-3, 2: 0.8e-3, 3: 0.0, 4: 0.0}
    history = np.full(NSLICE, -1)
    history[1], history[2], history[3] = 1, 0, 0
    center, half = np.zeros(NSLICE), np.full(NSLICE, 0.003)
    center[[0, 1, 2]] = 0.012, 0.0205, 0.0195
    center[[3, 4]] = -0.006
    corner = spicerun.Corner("tt", VDD, 25.0, tmp_path / "h", tmp_path / "n", tmp_path, {})
    text, _ = spicerun.run(corner, "forced", forced_deck(thresholds, memory, center, half, steps, warmup, history))
    got = sar.read_search([text], VDD, "forced", center, half, steps, list(thresholds), warmup, history)
    fine, coarse = sar.resolution(0.003, steps), sar.resolution(0.003, sar.forced_steps(steps))
    assert not got.end[:5].any()
    assert abs(got.found[0] - 0.0123) <= fine + 1e-6
    assert abs(got.found[1] - 0.0204) <= coarse + 1e-6
    assert abs(got.found[2] - 0.0196) <= coarse + 1e-6
    assert abs(got.found[3] - got.found[4]) <= fine + coarse + 1e-6
    assert np.isnan(got.levels[sar.forced_steps(steps):, 1]).all() and not np.isnan(got.levels[:, 0]).any()

    # a comparator that repeats its last decision over more than the force turns a forced trial
    memory[2], half[2] = -3 * sar.FORCE, 2.4 * sar.FORCE
    text, _ = spicerun.run(corner, "turned", forced_deck(thresholds, memory, center, half, steps, warmup, history))
    with pytest.raises(MeasureError, match="w0k2 decided 1 in trial .*, forced to 0"):
        sar.read_search([text], VDD, "turned", center, half, steps, list(thresholds), warmup, history)
    with pytest.raises(MeasureError, match="w0k1 has no lv"):
        sar.read_search([text.replace("lv4_1 ", "xx4_1 ")], VDD, "turned", center, half, steps, list(thresholds),
                        warmup, history)
