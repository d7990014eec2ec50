"""The code-update bench's plan and measurements on made-up decisions, edges and logs
(no simulation)."""

import contextlib
import dataclasses
import io

import numpy as np
import pytest

from model import blocks
from model import update as u
from model.blocks import NSLICE, PERIOD, edge
from model.measure import MeasureError

LSB = 3e-3
VDD = 0.7


# plan

def test_the_plan_holds_and_undoes_its_first_round():
    assert u.check_plan()
    first = u.contexts(u.PLAN[0])
    assert first[2] == first[0]
    assert first[1][0] == 16 and first[1][6] == 32
    assert first[3][4] == -25 and first[3][7] == -4


def test_a_plan_with_a_wrong_start_or_two_changes_in_a_way_fails():
    with pytest.raises(MeasureError):
        u.check_plan(((u.Step(0, 0, 14, 16),), (u.Step(0, 12, 62, 63),)))
    with pytest.raises(MeasureError):
        u.check_plan(((u.Step(0, 0, 15, 16), u.Step(0, 1, -4, -3)), (u.Step(0, 12, 62, 63),)))
    with pytest.raises(MeasureError):
        u.check_plan(((u.Step(0, 12, 62, 63),), (u.Step(0, 0, 15, 16),)))


# levels

def test_a_one_lsb_step_cycles_through_the_middle_and_both_outsides():
    got = u.probe_levels(15 * LSB, 16 * LSB, LSB)
    assert got == pytest.approx([15.5 * LSB, 14.5 * LSB, 15.5 * LSB, 16.5 * LSB])
    assert u.probe_levels(16 * LSB, 15 * LSB, LSB) == pytest.approx(got)


def test_a_wide_step_gets_a_level_inside_each_threshold():
    got = u.probe_levels(25 * LSB, -25 * LSB, LSB)
    assert got == pytest.approx([-24.5 * LSB, -25.5 * LSB, 24.5 * LSB, 25.5 * LSB])


def test_close_thresholds_get_the_outside_levels_only():
    assert u.probe_levels(10 * LSB, 10.4 * LSB, LSB) == pytest.approx([9.5 * LSB, 10.9 * LSB])
    with pytest.raises(MeasureError):
        u.probe_levels(np.nan, 10 * LSB, LSB)
    with pytest.raises(MeasureError):
        u.probe_levels(9 * LSB, 10 * LSB, 0.0)


def test_every_probe_follows_a_forced_decision_of_the_slicers_history():
    times = u.Schedule([edge(3) + 10e-12], [0.0], [0.0], 12, [4])
    before = np.arange(NSLICE) * 10e-3
    after = before.copy()
    after[0] += LSB
    history = np.zeros(NSLICE, int)
    history[1] = 1
    plan = u.deck_plan(0, [u.Step(0, 0, 15, 16)], [before, after], LSB, times, history)
    force = u.FORCE
    assert plan.levels[7, 1] == pytest.approx(10e-3 - LSB / 2) and plan.old[7, 1] == 0
    assert plan.levels[6, 1] == pytest.approx(10e-3 - LSB / 2 + force) and plan.old[6, 1] == 1
    assert plan.levels[7, 2] == pytest.approx(20e-3 + LSB / 2) and plan.old[7, 2] == 1
    assert plan.levels[6, 2] == pytest.approx(20e-3 + LSB / 2 - force) and plan.old[6, 2] == 0
    assert (plan.old[:, 2] == plan.new[:, 2]).all() and not plan.changed[:, 2].any()
    probes = [plan.levels[c, 0] / LSB for c in (5, 7, 9, 11)]
    assert probes == pytest.approx([0.5, -0.5, 0.5, 1.5])
    assert [plan.old[c, 0] for c in (5, 7, 9, 11)] == [1, 0, 1, 1]
    assert [plan.new[c, 0] for c in (5, 7, 9, 11)] == [0, 0, 0, 1]
    assert plan.levels[3, 0] == pytest.approx(-LSB / 2)
    assert all(plan.levels[c, 0] == pytest.approx(-LSB / 2 - force) for c in (2, 4, 6, 8, 10))
    assert plan.changed[:, 0].all()
    history[0] = 1
    with pytest.raises(MeasureError):
        u.deck_plan(0, [u.Step(0, 0, 15, 16)], [before, after], LSB, times, history)


def test_changed_slicers_are_forced_to_0_and_quiet_ones_alternate():
    history = u.histories()
    assert all(history[s.slicer] == 0 for steps in u.PLAN for s in steps)
    assert history[1] == 1 and history[2] == 0 and history[3] == 1


# schedule and bits

def test_rounds_keep_a_word_of_bits_a_word_of_load_and_a_word_of_hold():
    times = u.schedule(3, np.random.default_rng(1))
    for r in range(3):
        assert times.rise[r] - times.arrive[r] == pytest.approx(u.WORD)
        assert times.fall[r] - times.rise[r] == pytest.approx(u.WORD)
        assert edge(times.first[r] - 1) <= times.arrive[r] < edge(times.first[r])
    for r in range(2):
        assert u.WORD <= times.arrive[r + 1] - times.fall[r] < u.WORD + PERIOD
    assert edge(times.trials - 1) >= times.fall[-1] + (u.TAIL - 1) * PERIOD
    again = u.schedule(3, np.random.default_rng(1))
    assert again.arrive == times.arrive


def test_bits_arrive_inside_their_word_and_only_those_that_change():
    rng = np.random.default_rng(3)
    got = u.arrival_times(31, 32, 1e-9, rng)
    assert sorted(b for _, b in got) == [1, 2, 3, 4, 5, 6]
    assert all(1e-9 < t < 1e-9 + u.WORD for t, _ in got)
    assert [t for t, _ in got] == sorted(t for t, _ in got)
    assert [b for _, b in u.arrival_times(4, -4, 1e-9, rng)] == [0]
    with pytest.raises(MeasureError):
        u.arrival_times(5, 5, 1e-9, rng)


def test_bit_sources_follow_each_change():
    lines = u.bit_sources(3, 15, [(15, 16, [(1e-9, 2), (1.2e-9, 6), (1.3e-9, 5), (1.4e-9, 4), (1.5e-9, 3)]),
                                  (16, 15, [(5e-9, 2), (5.1e-9, 3), (5.2e-9, 4), (5.3e-9, 5), (5.4e-9, 6)])], VDD)
    assert lines[0] == "Vs_3 s_3 0 PWL(0 0)"
    assert lines[2] == "Vm4_3 m4_3 0 PWL(0 0 9.9e-10 0 1.01e-09 0.7 4.99e-09 0.7 5.01e-09 0)"
    assert lines[6] == "Vm0_3 m0_3 0 PWL(0 0.7 1.19e-09 0.7 1.21e-09 0 5.39e-09 0 5.41e-09 0.7)"
    with pytest.raises(MeasureError):
        u.bit_sources(3, 14, [(15, 16, [(1e-9, 2)])], VDD)
    with pytest.raises(MeasureError):
        u.bit_sources(3, 15, [(15, 16, [(1e-9, 2)])], VDD)
    with pytest.raises(MeasureError):
        u.bit_sources(3, 4, [(4, -4, [(1e-9, 0)]), (-4, 4, [(1.01e-9, 0)])], VDD)


def test_with_sources_replaces_each_line_once():
    deck = "Vm0_3 m0_3 0 DC 0\nVm0_13 m0_13 0 DC 0\n"
    assert u.with_sources(deck, 3, ["Vm0_3 m0_3 0 PWL(0 0 1 0.7)"]) == "Vm0_3 m0_3 0 PWL(0 0 1 0.7)\nVm0_13 m0_13 0 DC 0\n"
    with pytest.raises(MeasureError):
        u.with_sources(deck, 4, ["Vm0_4 m0_4 0 DC 0"])
    with pytest.raises(MeasureError):
        u.with_sources(deck, 4, ["Vm0_3 m0_3 0 DC 0"])


# ld from the log

def _ld_log(falls, rises, high, group=0):
    lines = [f"ldfall{group}_{k} = {t:.6e}" for k, t in enumerate(falls)]
    lines += [f"ldrise{group}_{k} = {t:.6e}" for k, t in enumerate(rises)]
    lines += [f"ldp{c}_{group} = {VDD if h else 0.0:.6g}" for c, h in enumerate(high)]
    return "\n".join(lines) + "\n"


LD_FALLS = [edge(1) + 40e-12, edge(13) + 40e-12]
LD_RISES = [edge(5) + 40e-12]
LD_HIGH = [1] + [0] * 4 + [1] * 8 + [0] * 3


def test_ld_edges_give_the_first_trial_on_the_new_code():
    got = u.read_ld(_ld_log(LD_FALLS, LD_RISES, LD_HIGH), 0, 1, len(LD_HIGH), VDD, "t")
    assert got.opened == [6]
    assert got.precharges == [8]
    assert got.fall[1] == pytest.approx(edge(13) + 40e-12)


def test_ld_that_is_missing_garbled_out_of_order_or_high_against_its_edges_fails():
    text = _ld_log(LD_FALLS, LD_RISES, LD_HIGH)
    with pytest.raises(MeasureError):
        u.read_ld(text.replace("ldrise0_0", "ldrisen"), 0, 1, len(LD_HIGH), VDD, "t")
    with pytest.raises(MeasureError):
        u.read_ld(text.replace(f"ldfall0_1 = {LD_FALLS[1]:.6e}", "ldfall0_1 = failed"), 0, 1, len(LD_HIGH), VDD, "t")
    with pytest.raises(MeasureError):
        u.read_ld(_ld_log(LD_FALLS, [edge(14)], LD_HIGH), 0, 1, len(LD_HIGH), VDD, "t")
    glitch = list(LD_HIGH)
    glitch[14] = 1
    with pytest.raises(MeasureError):
        u.read_ld(_ld_log(LD_FALLS, LD_RISES, glitch), 0, 1, len(LD_HIGH), VDD, "t")
    with pytest.raises(MeasureError):
        u.read_ld(text.replace(f"ldp3_0 = 0\n", "ldp3_0 = 0.35\n"), 0, 1, len(LD_HIGH), VDD, "t")


# decisions from the log

def _dq_log(values):
    return "\n".join(f"dq{c}_{i} = {v}" for (c, i), v in values.items())


def test_read_decisions_of_listed_slicers():
    values = {(c, i): (0.7 if (c + i) % 2 else 0.0) for c in range(4) for i in (0, 1)}
    got = blocks.decisions([_dq_log(values)], 4, NSLICE, VDD, "t", part=[0, 1], warmup=u.WARMUP)
    assert got.shape == (4, NSLICE)
    assert list(got[:, 1]) == [1, 0, 1, 0]


def test_read_decisions_fail_on_missing_garbled_or_unsettled():
    values = {(c, i): 0.7 for c in range(4) for i in (0, 1)}
    missing = dict(values)
    del missing[(3, 1)]
    with pytest.raises(MeasureError):
        blocks.decisions([_dq_log(missing)], 4, NSLICE, VDD, "t", part=[0, 1], warmup=u.WARMUP)
    with pytest.raises(MeasureError):
        blocks.decisions([_dq_log(values).replace("dq3_1 = 0.7", "dq3_1 = nan")], 4, NSLICE, VDD, "t", part=[0, 1], warmup=u.WARMUP)
    with pytest.raises(MeasureError):
        blocks.decisions([_dq_log(values).replace("dq3_1 = 0.7", "dq3_1 = 0.7.1")], 4, NSLICE, VDD, "t", part=[0, 1], warmup=u.WARMUP)
    unsettled = dict(values)
    unsettled[(3, 1)] = 0.35
    with pytest.raises(MeasureError):
        blocks.decisions([_dq_log(unsettled)], 4, NSLICE, VDD, "t", part=[0, 1], warmup=u.WARMUP)


# counting and settling

def test_a_change_before_the_load_and_a_mixed_code_are_counted():
    old = [1, 0, 1, 1, 1, 0, 1, 1]
    new = [0, 0, 0, 1, 0, 0, 0, 1]
    assert u.changed_wrong([1, 0, 1, 1, 0, 0, 0, 1], old, new, 4) == (0, 0)
    assert u.changed_wrong([1, 0, 0, 1, 0, 0, 0, 1], old, new, 4) == (1, 0)
    assert u.changed_wrong([1, 0, 1, 1, 0, 1, 0, 0], old, new, 4) == (0, 2)
    with pytest.raises(MeasureError):
        u.changed_wrong([1, 0, 1], old, new, 1)
    with pytest.raises(MeasureError):
        u.changed_wrong([1, 0, 2, 1, 0, 0, 0, 1], old, new, 4)
    with pytest.raises(MeasureError):
        u.changed_wrong([1, 0, 1, 1, 0, 0, 0, 1], old, new, 9)


def test_settling_known_answers():
    edges = np.array([edge(c) for c in range(10, 20)])
    fall = edge(16) + 40e-12
    telling = np.array([True, False] * 5)
    right = np.array([False] * 3 + [True] * 7)
    assert u.settle_time(edges, right, telling, 1, fall) == pytest.approx(-3 * PERIOD - 40e-12)
    right = np.array([True] * 2 + [False] * 6 + [True] * 2)
    assert u.settle_time(edges, right, telling, 1, fall) == pytest.approx(2 * PERIOD - 40e-12)
    assert u.settle_time(edges, np.ones(10, bool), telling, 4, fall) == pytest.approx(-2 * PERIOD - 40e-12)


def test_settling_that_ends_wrong_or_cannot_be_read_fails():
    edges = np.array([edge(c) for c in range(10, 20)])
    fall = edge(16) + 40e-12
    telling = np.array([True, False] * 5)
    with pytest.raises(MeasureError):
        u.settle_time(edges, np.array([True] * 9 + [False]), telling, 1, fall)
    with pytest.raises(MeasureError):
        u.settle_time(edges, np.array([True] * 8 + [False, True]), telling, 1, fall)   # the last telling trial wrong
    with pytest.raises(MeasureError):
        u.settle_time(edges, np.ones(10, bool), np.zeros(10, bool), 1, fall)
    with pytest.raises(MeasureError):
        u.settle_time([], np.array([], bool), np.array([], bool), 0, fall)
    with pytest.raises(MeasureError):
        u.settle_time(edges, np.ones(10, int), telling, 1, fall)
    with pytest.raises(MeasureError):
        u.settle_time(edges[::-1], np.ones(10, bool), telling, 1, fall)
    with pytest.raises(MeasureError):
        u.settle_time(edges, np.ones(10, bool), telling, 1, np.nan)


def _round(changed_decisions, neighbour_flip=None):
    """A deck's round 0 from trial 2 to 16: slicer 0 steps from a threshold of 0 to
    one of 1 LSB, slicers 1 and 5 sit quiet at 2 and -2 LSB; the latches open in the
    precharge after trial 5 and ld falls 40 ps into trial 13."""
    trials = 16
    times = u.Schedule([edge(1) + 10e-12], [0.0], [0.0], trials, [2])
    levels = np.zeros((trials, NSLICE))
    old = np.zeros((trials, NSLICE), np.uint8)
    new = np.zeros((trials, NSLICE), np.uint8)
    changed = np.zeros((trials, NSLICE), bool)
    cycle = u.probe_levels(0.0, LSB, LSB)
    for c in range(trials):
        levels[c, 0] = cycle[(c - 2) % 4]
        old[c, 0], new[c, 0] = levels[c, 0] > 0, levels[c, 0] > LSB
        changed[c, 0] = True
        for i, threshold, side in ((1, 2 * LSB, 1), (5, -2 * LSB, -1)):
            levels[c, i] = threshold + side * LSB / 2
            old[c, i] = new[c, i] = levels[c, i] > threshold
    plan = u.DeckPlan(levels, old, new, changed)
    decided = old.copy()
    decided[:, 0] = changed_decisions
    if neighbour_flip is not None:
        decided[neighbour_flip, 5] ^= 1
    load = {0: u.Load([edge(5) + 40e-12], [edge(1) + 40e-12, edge(13) + 40e-12], [6], [8]),
            1: u.Load([edge(5) + 40e-12], [edge(1) + 40e-12, edge(13) + 40e-12], [6], [8])}
    return u.judge_round(decided, plan, load, times, [u.Step(0, 0, 0, 1)], 0, trials, [0, 1, 5])


# the changed comparator's levels from trial 2: mid, below, mid, above, ... (old: 1 0 1 1, new: 0 0 0 1)
ON_TIME = [0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 0, 0, 1, 0, 0]


def test_a_round_settles_on_the_first_decision_after_the_load():
    results, neighbours = _round(ON_TIME)
    assert neighbours == 0
    (step,) = results
    assert (step.before, step.mixed) == (0, 0)
    assert step.settle == pytest.approx(edge(6) - edge(13) - 40e-12)
    assert step.opened_after == pytest.approx(PERIOD / 2)


def test_a_round_with_a_late_settling_an_early_change_and_a_mixed_code():
    late = list(ON_TIME)
    late[6] = 1                      # the first mid level after the load still on the old code
    results, _ = _round(late)
    assert results[0].settle == pytest.approx(edge(7) - edge(13) - 40e-12)
    early = list(ON_TIME)
    early[4] = 0                     # a mid level on the new code before the load
    assert results[0].before == 0 and _round(early)[0][0].before == 1
    mixed = list(ON_TIME)
    mixed[9] = 0                     # above both thresholds, decided 0
    got = _round(mixed)[0][0]
    assert got.mixed == 1
    assert got.settle == pytest.approx(edge(10) - edge(13) - 40e-12)


def test_a_wrong_neighbour_is_counted_and_holds_back_the_settling():
    results, neighbours = _round(ON_TIME, neighbour_flip=11)
    assert neighbours == 1
    assert results[0].settle == pytest.approx(edge(12) - edge(13) - 40e-12)


def test_a_change_that_never_settles_reads_infinite():
    stuck = list(ON_TIME)
    for c in range(6, 16):
        stuck[c] = [1, 0, 1, 1][(c - 2) % 4]
    results, _ = _round(stuck)
    assert results[0].settle == float("inf")
    result = u.UpdateResult(LSB, results, 0, 0.0, "", [])
    assert result.unsettled == ["w0k0 +0 -> +1"]
    assert not any(line.startswith("settle_ps") for line in u.figures(result))


# worsts

def _step(settle, before=0, mixed=0):
    return u.StepResult(u.Step(0, 0, 15, 16), before, mixed, settle, 0.0, 8, 0.0)


def test_the_worst_settling_is_the_largest_in_either_order():
    for pair in ((-1.5e-9, -0.75e-9), (-0.75e-9, -1.5e-9)):
        result = u.UpdateResult(LSB, [_step(pair[0]), _step(np.nan), _step(pair[1])], 0, 0.0, "", [])
        assert "settle_ps = -750" in u.figures(result)
    with pytest.raises(MeasureError):
        _ = u.UpdateResult(LSB, [_step(np.nan)], 0, 0.0, "", []).settle


def test_wrong_decisions_add_up_over_their_kinds():
    result = u.UpdateResult(LSB, [_step(-1e-9, before=1), _step(-1e-9, mixed=2)], 3, 0.6e-3, "", [])
    lines = u.figures(result)
    assert "wrong_decisions = 6" in lines
    assert "wrong_before_load = 1" in lines and "wrong_mixed = 2" in lines and "wrong_neighbours = 3" in lines
    assert "neighbour_move_lsb = 0.200" in lines


def test_the_largest_neighbour_move_in_either_order():
    plan = ((u.Step(0, 0, 15, 16),), (u.Step(0, 12, 62, 63),))
    base = np.arange(NSLICE) * 1e-3
    for first, second in ((0.2e-3, -0.5e-3), (-0.5e-3, 0.2e-3)):
        after0, after1 = base.copy(), base.copy()
        after0[0] += 3e-3                    # the changed slicer's own move is not a neighbour's
        after0[3] += first
        after1[15] += second
        move, where = u.neighbour_move({0: [base, after0], 1: [base, after1]}, plan)
        assert move == pytest.approx(0.5e-3)
        assert where == ("w3k0 in round 0" if second == -0.5e-3 else "w0k3 in round 0")


# search brackets and the step per code

def test_search_brackets_about_the_plan_then_about_what_was_found():
    codes = np.array(u.INITIAL)
    center, half = u.search_brackets(codes)
    assert center[12] == pytest.approx(62 * u.LSB_PLAN)
    assert half[12] == pytest.approx(u.FIRST_HALF[0] + u.FIRST_HALF[1] * 62 * u.LSB_PLAN)
    known = {(int(code), i): code * 3.3e-3 for i, code in enumerate(codes)}
    known.update({(25, 4): 80e-3, (15, 0): 48e-3})
    later = codes.copy()
    later[4] = -25
    center, half = u.search_brackets(later, known, 3.2e-3)
    assert center[4] == pytest.approx(80e-3 - 50 * 3.2e-3)
    assert center[0] == pytest.approx(48e-3)
    assert half[0] == pytest.approx(u.LATER_HALF[0])
    with pytest.raises(MeasureError):
        u.search_brackets(later, {(25, 4): 80e-3}, 3.2e-3)


def test_the_step_per_code_from_the_error_comparators():
    found = np.zeros(NSLICE)
    found[4], found[9] = 80e-3, -85e-3
    assert u.lsb_from(found, u.INITIAL) == pytest.approx(3.3e-3)
    with pytest.raises(MeasureError):
        u.lsb_from(found[::-1], u.INITIAL)
    with pytest.raises(MeasureError):
        u.lsb_from(found, [0] * NSLICE)


# the document's table

def _run_folder(root, corner, log):
    folder = root / "spec" / "update" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)


def test_the_table_holds_a_row_a_corner(tmp_path):
    _run_folder(tmp_path, "tt", "code updates at corner tt: vdd 0.7 V, 25.0 C, on commit abc1234\n"
                "wrong_decisions = 0\nsettle_ps = -1460\nneighbour_move_lsb = 0.081\nupdate_lsb_mv = 3.3100\n"
                "cpu_min = 11.20\n")
    text = u.table([tmp_path])
    assert "| tt | 0 | -1460 | 0.081 | 3.310 | 11.20 | abc1234 |" in text.splitlines()


def test_the_table_refuses_a_run_without_its_figures_or_no_run(tmp_path):
    _run_folder(tmp_path / "a", "ss", "on commit abc1234\nwrong_decisions = 0\ncpu_min = 1.0\n")
    with pytest.raises(MeasureError):
        u.table([tmp_path / "a"])
    (tmp_path / "b").mkdir()
    with pytest.raises(MeasureError):
        u.table([tmp_path / "b"])
    _run_folder(tmp_path / "c", "ff", "on commit abc1234\nwrong_decisions = 3\n"
                "update bench failed: not on the new code by the end of its round: w1k1 +32 -> +31\ncpu_min = 2.5\n")
    text = u.table([tmp_path / "c"])
    assert "| ff | 3 | not printed | not printed | not printed | 2.50 | abc1234 |" in text
    assert "- ff: update bench failed: not on the new code by the end of its round: w1k1 +32 -> +31" in text


def test_ld_starts_high_where_code_load_does(tmp_path):
    from model import blocks, spicerun
    corner = spicerun.Corner("tt", VDD, 25.0, tmp_path / "h", tmp_path / "n", tmp_path, {})
    codes = np.zeros((2, NSLICE), int)
    levels = np.zeros((2, NSLICE))
    held = blocks._bank_deck(corner, "t", codes, levels, np.zeros((NSLICE, 2)), part=range(5), loads=u.HOLD)
    assert ".ic v(ld0)=0.7" in held and "Vcl0 cl0_s 0 PWL(0 {1*vdd}" in held
    low = blocks._bank_deck(corner, "t", codes, levels, np.zeros((NSLICE, 2)), part=range(5),
                            loads={0: [(0.0, 0), (1e-9, 1)]})
    assert ".ic v(ld0)" not in low
