"""The dac bench's figures on known threshold tables, its choice of comparators, its
packing of searches into bank runs, and the DAC copies of make dac-full."""

import dataclasses

import numpy as np
import pytest

from model import blocks, dac, sar
from model.blocks import NCMP, NSLICE
from model.measure import MeasureError

LSB = 2.5e-3
RESOLUTION = 0.05e-3
CARRIERS = (15, 4, 2)
SEARCH_STEPS = 8


def straight(offsets=None, lsb=None, comparators=range(NSLICE), codes=None):
    """Thresholds on a straight line through each comparator's offset."""
    offsets = np.zeros(NSLICE) if offsets is None else np.asarray(offsets, float)
    lsb = np.full(NSLICE, LSB) if lsb is None else np.asarray(lsb, float)
    codes = dac.CARRY_CODES if codes is None else codes
    return {(i, code): dac.Threshold(offsets[i] + lsb[i] * dac.value(code), RESOLUTION)
            for i in comparators for code in codes}


def move(found, comparator, code, by):
    got = found[(comparator, code)]
    found[(comparator, code)] = dataclasses.replace(got, value=got.value + by)


def test_codes_run_along_the_reference():
    assert len(dac.CARRY_CODES) == 28
    assert [dac.label(c) for c in dac.CARRY_CODES[12:16]] == ["-1", "-0", "+0", "+1"]
    assert dac.value(dac.MINUS_0) == 0 and np.signbit(dac.value(dac.MINUS_0))
    assert dac.value(dac.word(1, 47)) == -47 and dac.value(dac.word(0, 62)) == 62
    assert len(dac.STEPS) == 15
    assert (dac.MINUS_0, dac.PLUS_0) in dac.STEPS
    assert (dac.word(1, 63), dac.word(1, 62)) in dac.STEPS and (dac.word(0, 62), dac.PLUS_63) in dac.STEPS
    assert all(dac.rank(upper) == dac.rank(lower) + 1 for lower, upper in dac.STEPS)


def test_straight_references():
    offsets = np.linspace(-0.02, 0.025, NSLICE)
    lsb = np.full(NSLICE, LSB)
    lsb[14] = 2.6e-3
    figure, worst = dac.figures(straight(offsets, lsb), CARRIERS)
    assert figure["range_mv"] == pytest.approx((63 * LSB - 0.025) * 1e3)
    assert worst["range_mv"] == "w3k4 at -63"
    assert figure["reversals"] == 0 and worst["reversals"] == "none"
    assert figure["step_mv"] == pytest.approx(LSB * 1e3)
    assert figure["min_step_mv"] == pytest.approx(0, abs=1e-9)
    assert worst["min_step_mv"].endswith("-0 to +0")
    assert figure["lsb_mv"] == pytest.approx((19 * 2.5 + 2.6) / 20)
    assert figure["lsb_max_mv"] == pytest.approx(2.6) and worst["lsb_max_mv"] == "w2k4"
    assert figure["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figure["step_match_pct"] == pytest.approx((2.6 / 2.5 - 1) * 100)
    assert worst["step_match_pct"] == "way 2: E w2k4 against w2k0"


def test_a_step_of_4_2_mv_is_found():
    found = straight()
    for code in (dac.PLUS_63,):
        move(found, 4, code, 4.2e-3 - LSB)
    figure, worst = dac.figures(found, CARRIERS)
    assert figure["step_mv"] == pytest.approx(4.2)
    assert worst["step_mv"] == "w0k4 +62 to +63"
    assert figure["reversals"] == 0


def test_a_reversal_across_zero_is_found():
    found = straight()
    move(found, 2, dac.MINUS_0, 0.3e-3)             # -0 above +0
    figure, worst = dac.figures(found, CARRIERS)
    assert figure["reversals"] == 1
    assert worst["reversals"] == "w0k2 -0 to +0"
    assert figure["min_step_mv"] == pytest.approx(-0.3)
    close = straight()
    move(close, 2, dac.MINUS_0, 0.08e-3)            # within the two resolutions
    assert dac.figures(close, CARRIERS)[0]["reversals"] == 0


def test_a_reversal_at_a_carry_on_the_negative_side():
    found = straight()
    move(found, 15, dac.word(1, 16), 3e-3)          # -16 above -15
    figure, worst = dac.figures(found, CARRIERS)
    assert figure["reversals"] == 1 and worst["reversals"] == "w3k0 -16 to -15"
    assert figure["min_step_mv"] == pytest.approx((LSB - 3e-3) * 1e3)


@pytest.mark.parametrize("first, second", [(4, 15), (15, 4)])
def test_the_worst_is_picked_in_either_order(first, second):
    found = straight()
    move(found, first, dac.word(0, 32), 1.2e-3)     # steps 3.7 and 1.3 mV at 31/32
    move(found, second, dac.word(0, 16), 1.6e-3)    # steps 4.1 and 0.9 mV at 15/16
    figure, worst = dac.figures(found, CARRIERS)
    assert figure["step_mv"] == pytest.approx(4.1)
    assert worst["step_mv"] == f"{blocks.slice_name(second)} +15 to +16"
    assert figure["inl_lsb"] == pytest.approx(1.6 / 2.5)
    assert worst["inl_lsb"] == f"{blocks.slice_name(second)} at +16"


@pytest.mark.parametrize("first, second", [(3, 17), (17, 3)])
def test_reach_is_counted_from_0_v_with_the_offset(first, second):
    offsets = np.zeros(NSLICE)
    offsets[first], offsets[second] = 0.030, -0.020        # first reaches less below zero
    lsb = np.full(NSLICE, LSB)
    lsb[first], lsb[second] = 2.45e-3, 2.55e-3
    figure, worst = dac.figures(straight(offsets, lsb), CARRIERS)
    assert figure["range_mv"] == pytest.approx((63 * 2.45e-3 - 0.030) * 1e3)
    assert worst["range_mv"] == f"{blocks.slice_name(first)} at -63"
    assert worst["lsb_min_mv"] == blocks.slice_name(first)
    assert worst["lsb_max_mv"] == blocks.slice_name(second)


def test_a_falling_reference_prints_failing_figures():
    lsb = np.full(NSLICE, LSB)
    lsb[6] = -LSB
    figure, worst = dac.figures(straight(lsb=lsb), CARRIERS)
    assert figure["inl_lsb"] == dac.FAILING and figure["step_match_pct"] == dac.FAILING
    assert "w1k1" in worst["inl_lsb"]
    assert figure["range_mv"] < 0


def test_missing_or_garbled_thresholds_fail():
    found = straight()
    del found[(4, dac.word(1, 47))]
    with pytest.raises(MeasureError, match="w0k4 at -47"):
        dac.figures(found, CARRIERS)
    found = straight(codes=(dac.PLUS_63, dac.MINUS_63))
    with pytest.raises(MeasureError, match="no threshold of w3k0 at -62"):
        dac.figures(found, CARRIERS)
    found = straight()
    found[(9, dac.PLUS_63)] = dac.Threshold(float("nan"), RESOLUTION)
    with pytest.raises(MeasureError, match="w1k4 at \\+63"):
        dac.figures(found, CARRIERS)


# which comparators

@pytest.mark.parametrize("order", [1, -1])
def test_the_three_carry_comparators(order):
    offset = np.linspace(-0.01, 0.012, NSLICE)[::order].copy()
    offset[7], offset[11], offset[16] = 0.031, -0.027, 0.0004
    dvt = np.column_stack([np.full(NSLICE, 0.002), 0.002 + offset])
    assert dac.carry_comparators(dvt) == (7, 11, 16)


def test_the_smallest_is_not_an_extreme_when_every_offset_has_one_sign():
    offset = np.linspace(0.001, 0.02, NSLICE)
    dvt = np.column_stack([np.zeros(NSLICE), offset])
    highest, lowest, smallest = dac.carry_comparators(dvt)
    assert (highest, lowest, smallest) == (19, 0, 1)
    with pytest.raises(MeasureError):
        dac.carry_comparators(np.column_stack([np.zeros(NSLICE), np.full(NSLICE, np.nan)]))


def test_the_lane_draw_gives_three_comparators():
    highest, lowest, smallest = dac.carry_comparators(blocks.mismatch())
    assert [blocks.slice_name(i) for i in (highest, lowest, smallest)] == ["w3k0", "w2k4", "w0k2"]


# predictions

def test_predictions_of_the_carry_codes_and_of_the_ends():
    dvt = np.column_stack([np.zeros(NSLICE), np.full(NSLICE, 0.01)])
    ends = straight(np.full(NSLICE, 0.01), codes=(dac.PLUS_63, dac.MINUS_63))
    move(ends, 4, dac.MINUS_63, -0.009)
    groups = dac.carry_groups(dvt, ends, [4])
    assert [[dac.label(s.code) for s in group] for group in groups[:3]] == [["-1", "-0", "+0", "+1"], ["+3", "+4"],
                                                                             ["-3", "-4"]]
    assert [dac.label(s.code) for s in groups[-1]] == ["-62", "-63"]
    center = {s.code: s.center for group in groups for s in group}
    # the line from the offset to each end, less the bow towards zero
    assert center[dac.word(0, 31)] == pytest.approx(0.01 + 31 * LSB - dac.BOW * 4 * 31 * 32 / 63 ** 2)
    assert center[dac.word(1, 47)] == pytest.approx(0.01 - 47 * (LSB + 0.009 / 63) + dac.BOW * 4 * 47 * 16 / 63 ** 2)
    assert center[dac.MINUS_0] == center[dac.PLUS_0] == pytest.approx(0.01)
    assert center[dac.MINUS_63] == pytest.approx(ends[(4, dac.MINUS_63)].value)
    rng = np.random.default_rng(5)
    dvt = rng.normal(0, 0.01, (NSLICE, 2))
    truth = {(i, code): dac.Threshold(0.002 + (0.9 if code == dac.PLUS_63 else -1.1) * dvt[i, 0] + 0.8 * dvt[i, 1]
                                      + dac.value(code) * LSB, RESOLUTION)
             for i in range(NSLICE) for code in (dac.PLUS_63, dac.MINUS_63)}
    predicted = dac.fit_ends(truth, dvt, [0, 3, 5, 9, 12], [1, 2])
    for key, want in predicted.items():
        assert want == pytest.approx(truth[key].value)
    with pytest.raises(MeasureError):
        dac.fit_ends(truth, np.zeros((NSLICE, 2)), [0, 3, 5], [1])


# packing

def pairs(count, half=0.006):
    return [[dac.Search(k % NSLICE, dac.word(s, 31 + s), 0.001 * k, half) for s in (0, 1)] for k in range(count)]


def test_packing_keeps_groups_in_a_deck_fills_every_way_and_places_each_search_once():
    groups = [[dac.Search(i, code, 0.0, 0.006) for code in dac.CARRY_CODES[12:16]] for i in (15, 4, 2)]
    groups += pairs(42) + [[dac.Search(2, dac.PLUS_63, 0.15, 0.0012, history=h) for h in (1, 0)]]
    runs = dac.pack(groups)
    decks = [deck for run in runs for deck in run]
    assert [len(run) for run in runs] == [2] * 5 and all(len(deck) == dac.DECK for deck in decks)
    placed = [s for deck in decks for s in deck if not s.repeat]
    assert sorted(placed, key=repr) == sorted((s for group in groups for s in group), key=repr)
    for group in groups:
        assert sum(all(s in deck for s in group) for deck in decks) == 1
    assert decks[0][:8] == groups[0] + groups[1]
    assert decks[0][8:] == groups[3]                    # the next group that fits


def test_packing_fills_a_short_deck_with_repeats():
    groups = pairs(6) + [[dac.Search(3, dac.PLUS_0, 0.002, 0.003)]]
    runs = dac.pack(groups)
    assert [[len(deck) for deck in run] for run in runs] == [[10, 5]]
    last = runs[0][1]
    repeats = [s for s in last if s.repeat]
    assert len(repeats) == 2
    assert repeats[0] == dataclasses.replace(last[0], center=last[0].center + 0.002, repeat=True)
    with pytest.raises(MeasureError):
        dac.pack([[dac.Search(2, dac.PLUS_63, 0.15, 0.0012, history=1, memory=True)]])
    with pytest.raises(MeasureError):
        dac.pack([[dac.Search(2, dac.PLUS_63, 0.15, 0.0012)] * 11])


def test_slot_arrays_carry_each_comparators_mismatch():
    dvt = blocks.mismatch()
    first = [dac.Search(7, dac.MINUS_0, 0.01, 0.003)] * 5
    second = [dac.Search(12, dac.word(1, 5), 0.02, 0.006, history=0)] + [dac.Search(1, dac.PLUS_63, 0.1, 0.01)] * 4
    slots, codes, mismatch, center, half, history = dac.slot_arrays([first, second], dvt)
    assert list(slots) == [0, 1, 2, 3, 4, 10, 11, 12, 13, 14]
    assert codes[0] == dac.MINUS_0 and codes[10] == dac.word(1, 5) and codes[11] == dac.PLUS_63
    assert codes[5] == dac.PLUS_0                       # an unused slot
    assert np.array_equal(mismatch[[0, 10, 11]], dvt[[7, 12, 1]])
    assert list(history[[0, 10, 11]]) == [-1, 0, -1] and list(half[[0, 10]]) == [0.003, 0.006]


# the bench on a stand-in bank

def reference(dvt, jump=None):
    """Thresholds that a comparator of mismatch dvt gives at a code: offset, a step that
    follows dvtp and dvtn, and -0 0.2 mV below +0."""
    offset = dvt[1] - dvt[0]
    lsb = LSB * (1 + 2 * dvt[0] - 3 * dvt[1])

    def at(code):
        shift = -0.2e-3 if code == dac.MINUS_0 else 0.0
        if jump and (code & 63) >= jump[0] and dvt[0] == jump[1][0]:
            shift += np.sign(dac.value(code)) * jump[2]
        return offset + lsb * dac.value(code) + shift
    return at


class FakeBank:
    """A sar.run_search that bisects ideally on `reference` thresholds, memory m after a forced decision."""

    def __init__(self, jump=None, memory=0.4e-3, turning=(), times=1):
        self.jump, self.memory, self.runs, self.cells = jump, memory, [], set()
        self.turning, self.times = dict.fromkeys(turning, times), times

    def __call__(self, corner, name, codes, dvt, center, half, steps, part, warmup, history, slicers, library,
                 lost=None):
        part = list(part)
        decks = [[k for k in part if k < dac.DECK], [k for k in part if k >= dac.DECK]]
        assert all(len(deck) % NCMP == 0 for deck in decks) and len(set(part)) == len(part)
        self.runs.append((name, len(part), steps))
        for k in part:
            if slicers is not None and slicers[k]:
                assert f".subckt {slicers[k]} " in "\n".join(library)
                self.cells.add(slicers[k])
        found, end = np.full(NSLICE, np.nan), np.zeros(NSLICE, np.int8)
        for k in part:
            code = int(codes[k])
            vth = reference(dvt[k], self.jump)(code)
            if history[k] >= 0:
                vth += self.memory / 2 * (1 if history[k] else -1)
            count = steps if history[k] < 0 else sar.forced_steps(steps)
            resolution = sar.resolution(half[k], count)
            turning = (tuple(dvt[k]), code)
            if self.turning.get(turning):
                self.turning[turning] -= 1
                lost[k] = f"{name}: {blocks.slice_name(k)} changed its decision of trial 5 during the update after it"
                continue
            if abs(vth - center[k]) > half[k]:
                end[k] = np.sign(vth - center[k])
                found[k] = center[k] + end[k] * half[k]
            else:
                found[k] = center[k] + np.round((vth - center[k]) / resolution / 2) * 2 * resolution
        return sar.Search(found, end, None, None)


def run_bench(monkeypatch, capsys, bank):
    monkeypatch.setattr(dac.sar, "run_search", bank)
    corner = type("Corner", (), {"name": "tt", "vdd": 0.7, "temp": 25.0})()
    assert dac.bench(corner) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}, out


def test_bench_on_a_stand_in_bank(monkeypatch, capsys):
    bank = FakeBank()
    figure, out = run_bench(monkeypatch, capsys, bank)
    assert [count for _, count, _ in bank.runs] == [10] + [20] * 6
    assert [steps for _, _, steps in bank.runs] == [dac.FIRST_STEPS] + [dac.CARRY_STEPS] * 6
    dvt = blocks.mismatch()
    lsb = [(reference(dvt[i])(dac.PLUS_63) - reference(dvt[i])(dac.MINUS_63)) / 126 for i in range(NSLICE)]
    assert figure["lsb_mv"] == pytest.approx(np.mean(lsb) * 1e3, abs=1e-4)
    assert figure["reversals"] == 0
    assert 0.04 < figure["inl_lsb"] < 0.13                    # -0 0.2 mV below the line, to the carries' 0.13 mV
    assert "worst inl_lsb: w" in out and out.split("worst inl_lsb: ")[1].split("\n")[0].endswith("at -0")
    band = float(out.split("memory band ")[1].split(" mV")[0])
    assert band == pytest.approx(0.4, abs=2 * sar.resolution(dac.MEMORY_HALF, sar.forced_steps(SEARCH_STEPS)) * 1e3)
    assert "w0k2 at +63 reads" in out
    reach = min(min(reference(dvt[i])(dac.PLUS_63), -reference(dvt[i])(dac.MINUS_63)) for i in range(NSLICE))
    # the carry comparators' ends are searched after a forced 1, half the band higher
    assert figure["range_mv"] == pytest.approx(reach * 1e3, abs=0.13 + 0.2)      # resolution and half the band


def test_bench_finds_a_jump_beyond_its_bracket(monkeypatch, capsys):
    dvt = blocks.mismatch()
    w3k0 = 15
    bank = FakeBank(jump=(16, dvt[w3k0], -0.02))          # w3k0 falls 20 mV at 16 on both sides
    figure, out = run_bench(monkeypatch, capsys, bank)
    assert figure["reversals"] == 2
    assert "w3k0 -16 to -15" in out and "w3k0 +15 to +16" in out
    assert "searched again, plainly, over +-320 mV" in out
    widened = [steps for name, _, steps in bank.runs if name.startswith("codesw")]
    assert widened and all(steps == dac.WHOLE[1] for steps in widened)    # plain: no forced trial


# the DAC's own mismatch

NETLIST = """* cells
.subckt other a b
R1 a b 1k
.ends other
.subckt ref_dac7 dp dn clk vdd vss
Na dp clk x vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15}
Nb dn clk x vss nmos_lvt l=20n
+ nfin=16 asej={16*1.458e-15}
Cw_x x vss {cwire}
.ends ref_dac7
"""


def test_mismatched_cell_draws_each_device_at_its_fin_sigma():
    lines = dac.mismatched_cell(NETLIST, "ref_dac7", "ref_dac7_m1_3", np.random.default_rng(9), 0.0184)
    want = np.random.default_rng(9).normal(0.0, 1.0, 2) * 0.0184 / np.sqrt([4, 16])
    assert lines[0] == ".subckt ref_dac7_m1_3 dp dn clk vdd vss" and lines[-1] == ".ends ref_dac7_m1_3"
    values = [float(line.split("delvtrand=")[1]) for line in lines if line.startswith("N")]
    assert values == pytest.approx(want, rel=1e-5)
    assert "Cw_x x vss {cwire}" in lines
    with pytest.raises(MeasureError):
        dac.mismatched_cell(NETLIST.replace("nfin=4 ", ""), "ref_dac7", "x", np.random.default_rng(9), 0.0184)
    with pytest.raises(MeasureError):
        dac.mismatched_cell(NETLIST.replace("nfin=4 ", "nfin=4 delvtrand=0.01 "), "ref_dac7", "x",
                            np.random.default_rng(9), 0.0184)
    with pytest.raises(MeasureError):
        dac.mismatched_cell(NETLIST, "nokit_dac", "x", np.random.default_rng(9), 0.0184)


def test_slicer_copies_carry_their_own_dac():
    slicer = (dac.spicerun.ROOT / "spice" / "slicer.sp").read_text()
    lines = dac.slicer_copy(slicer, "slicer_m2_7", "ref_dac7_m2_7")
    assert lines[0].startswith(".subckt slicer_m2_7 inp inn") and lines[-1] == ".ends slicer_m2_7"
    assert [line for line in lines if "ref_dac7" in line][0].endswith(" ref_dac7_m2_7")
    cells = dac.DacMismatch(NETLIST, slicer, seeds=(5, 6))
    name, first = cells(1, 0)
    _, second = cells(1, 1)
    _, other = cells(2, 0)
    assert name == "slicer_m1_0"
    draws = [[line.split("delvtrand=")[1] for line in lines if "delvtrand=" in line] for lines in (first, second, other)]
    assert len(draws[0]) == 2 and draws[0] != draws[1] and draws[0] != draws[2]
    with pytest.raises(MeasureError):
        dac.slicer_copy(slicer.replace("ref_dac7", "nokit_dac"), "s", "d")


def test_full_bench_on_a_stand_in_bank(monkeypatch, capsys, tmp_path):
    bank = FakeBank()
    monkeypatch.setattr(dac.sar, "run_search", bank)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    corner = type("Corner", (), {"name": "tt", "vdd": 0.7, "temp": 25.0, "netlist": netlist})()
    assert dac.full(corner) == 0
    out = capsys.readouterr().out
    figure = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    for seed in dac.DAC_SEEDS:
        assert figure[f"reversals_seed{seed}"] == 0
        assert f"seed {seed}: 0 reversals" in out
    assert figure["reversals"] == 0 and figure["step_mv"] > 0
    assert "18.4 mV / sqrt(nfin), seeds 20271, 20272, 20273" in out
    assert bank.cells == {f"slicer_m{case}_{i}" for case in (1, 2, 3) for i in range(NSLICE)}
    searches = 4 * NSLICE * (2 + 28) + 2
    assert sum(count for _, count, _ in bank.runs) == pytest.approx(searches, abs=2 * NCMP)


def bisection_log(vth, center, half, steps, warmup, slot=0):
    """The log lines of an ideal plain bisection of one slicer at vth."""
    fraction = sar.fractions(steps)
    level, lines = center, []
    for c in range(warmup + steps):
        decided = level > vth
        q = 0.7 * decided
        lines += [f"lv{c}_{slot} = {level:.9e}", f"qs{c}_{slot} = {q:.6e}", f"qe{c}_{slot} = {q:.6e}",
                  f"dq{c}_{slot} = {q:.6e}"]
        j = c - warmup
        if 0 <= j < steps - 1:
            level += (-1 if decided else 1) * half * fraction[j]
    return "\n".join(lines) + "\n"


def test_a_garbled_or_missing_log_line_fails_the_search():
    center, half = np.zeros(NSLICE), np.full(NSLICE, 0.012)
    text = bisection_log(0.0031, 0.0, 0.012, SEARCH_STEPS, dac.WARMUP)
    got = sar.read_search([text], 0.7, "t", center, half, SEARCH_STEPS, [0], dac.WARMUP)
    assert abs(got.found[0] - 0.0031) <= sar.resolution(0.012, SEARCH_STEPS)
    last = dac.WARMUP + SEARCH_STEPS - 1
    with pytest.raises(MeasureError, match="garbled"):
        sar.read_search([text.replace(f"dq{last}_0 = ", f"dq{last}_0 = 0.7.1")], 0.7, "t", center, half,
                        SEARCH_STEPS, [0], dac.WARMUP)
    with pytest.raises(MeasureError, match="w0k0 has no qe"):
        sar.read_search([text.replace("qe4_0", "qx4_0")], 0.7, "t", center, half, SEARCH_STEPS, [0], dac.WARMUP)
    with pytest.raises(MeasureError, match="w0k0 has no lv"):
        sar.read_search([""], 0.7, "t", center, half, SEARCH_STEPS, [0], dac.WARMUP)


def test_a_search_that_lost_its_schedule_is_taken_again_with_its_group(monkeypatch, capsys):
    dvt = blocks.mismatch()
    w2k4 = 14
    bank = FakeBank(turning=[(tuple(dvt[w2k4]), dac.word(1, 16))])
    figure, out = run_bench(monkeypatch, capsys, bank)
    assert figure["reversals"] == 0
    assert "slot " in out and "holding w2k4 at -16" in out
    assert "codesr0" in [name for name, _, _ in bank.runs]
    assert [count for name, count, _ in bank.runs if name == "codesr0"] == [5]
    bank = FakeBank(turning=[(tuple(dvt[w2k4]), dac.word(1, 16))], times=2)
    monkeypatch.setattr(dac.sar, "run_search", bank)
    corner = type("Corner", (), {"name": "tt", "vdd": 0.7, "temp": 25.0})()
    with pytest.raises(MeasureError, match="on two paths: .*holding w2k4 at -16"):
        dac.bench(corner)


def test_a_threshold_beyond_the_whole_bracket_is_counted_at_its_end(monkeypatch, capsys):
    dvt = blocks.mismatch()
    bank = FakeBank(jump=(63, dvt[15], 0.3))               # w3k0 jumps 300 mV at 63
    figure, out = run_bench(monkeypatch, capsys, bank)
    assert "w3k0 at +63: beyond the upper end of the whole bracket, counted at +320.0 mV" in out
    assert "w3k0 at -63: beyond the lower end of the whole bracket" in out
    assert figure["step_mv"] > 100 and figure["reversals"] == 0


def test_a_decision_turning_in_its_update_loses_that_search_alone():
    center, half = np.zeros(NSLICE), np.full(NSLICE, 0.012)
    steps, warmup = SEARCH_STEPS, dac.WARMUP
    text = bisection_log(0.0031, 0.0, 0.012, steps, warmup, 0) + bisection_log(-0.0052, 0.0, 0.012, steps, warmup, 7)
    turned = re_place(text, "qe5_7", 0.35)
    with pytest.raises(MeasureError, match="w1k2 had not settled its decision of trial 5"):
        sar.read_search([turned], 0.7, "t", center, half, steps, [0, 7], warmup)
    lost = {}
    got = sar.read_search([turned], 0.7, "t", center, half, steps, [0, 7], warmup, lost=lost)
    assert list(lost) == [7] and "trial 5" in lost[7]
    assert np.isnan(got.found[7]) and abs(got.found[0] - 0.0031) <= sar.resolution(0.012, steps)
    with pytest.raises(MeasureError, match="garbled"):
        sar.read_search([re_place(text, "qe5_7", "x")], 0.7, "t", center, half, steps, [0, 7], warmup, lost={})
    lost = {}
    shifted = re_place(text, "lv6_0", "1.0e-2")
    got = sar.read_search([shifted], 0.7, "t", center, half, steps, [0, 7], warmup, lost=lost)
    assert list(lost) == [0] and "where its schedule had" in lost[0] and np.isnan(got.found[0])


def re_place(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("workers", [1, 3])
def test_runs_at_once_keep_each_search_with_its_own_threshold(monkeypatch, workers):
    """Bank runs that end in reverse order still give each search its own threshold,
    and the runs and trials are counted once each, whatever the workers."""
    import time
    groups = [[dac.Search(i, dac.PLUS_63, 0.0, 1e-3), dac.Search(i, dac.MINUS_63, 0.0, 1e-3)] for i in range(NSLICE)]
    measurement = dac.Measurement(None, np.zeros((NSLICE, 2)), workers=workers)
    count = len(dac.pack(groups))

    def fake_run(name, run, steps):
        time.sleep(0.02 * (count - int(name[-1])))
        return [(s, dac.Threshold(s.comparator * 1e-3 + (s.code == dac.MINUS_63) * 0.5, 1e-5), None)
                for deck in run for s in deck]

    monkeypatch.setattr(measurement, "run", fake_run)
    lost, ends = measurement.place("x", groups, 7)
    assert not lost and not ends
    assert measurement.runs == count and measurement.trials == count * (dac.WARMUP + 7)
    for i in range(NSLICE):
        assert measurement.found[(0, i, dac.PLUS_63)].value == pytest.approx(i * 1e-3)
        assert measurement.found[(0, i, dac.MINUS_63)].value == pytest.approx(i * 1e-3 + 0.5)
