"""The offset bench's measurements on stand-in runs with known answers (no simulation)."""

import re
from pathlib import Path

import numpy as np
import pytest

from model import blocks, codes, lane, offset, spicerun
from model.blocks import CM, NSLICE, NWAY, UI
from model.measure import MeasureError

VDD = 0.7


def corner(tmp_path):
    return spicerun.Corner("tt", VDD, 25.0, Path("header.sp"), Path("cells.sp"), tmp_path, {})


def log(decided, bank, common=None, skip=(), garble=()):
    """A search run's log: decisions [trial, slicer] as line levels, the bank's input
    and its common mode [trial, way]."""
    common = np.full(bank.shape, 0.5) if common is None else common
    lines = []
    for c in range(decided.shape[0]):
        for w in range(NWAY):
            lines.append(f"vb{c}_{w}               =  {bank[c, w]:.6e}")
            lines.append(f"vc{c}_{w}               =  {common[c, w]:.6e}")
        for i in range(NSLICE):
            if (c, i) in skip:
                continue
            value = "0.7x" if (c, i) in garble else f"{VDD * decided[c, i] + 1e-5:.6e}"
            lines.append(f"dq{c}_{i}               =  {value}")
    return "\n".join(lines) + f"\n{spicerun.DONE}\n"


# reading a run

def test_read_trials_known_answer():
    decided = np.zeros((2, NSLICE), int)
    decided[1, [0, 7, 19]] = 1
    bank = np.array([[1e-3, -2e-3, 3e-3, -4e-3], [5e-4, -6e-4, 7e-4, -8e-4]])
    bits, seen, common = offset.read_trials(log(decided, bank), 2, VDD, "run")
    assert bits.tolist() == decided.tolist()
    assert np.allclose(seen, bank) and np.allclose(common, 0.5)


@pytest.mark.parametrize("case", ["missing", "garbled", "unsettled", "past", "no bank"])
def test_read_trials_refuses_a_bad_log(case):
    decided = np.ones((2, NSLICE), int)
    bank = np.zeros((2, NWAY))
    text = {
        "missing": log(decided, bank, skip={(1, 13)}),
        "garbled": log(decided, bank, garble={(1, 13)}),
        "unsettled": log(decided, bank).replace("dq1_13               =  7.000100e-01", "dq1_13 = 0.35"),
        "past": log(decided, bank) + "dq2_0 = 0.7\n",
        "no bank": re.sub(r"(?m)^vb1_2 .*\n", "", log(decided, bank)),
    }[case]
    with pytest.raises(MeasureError, match="w2k3" if case in ("missing", "garbled", "unsettled") else None):
        offset.read_trials(text, 2, VDD, "run")


def test_an_unsettled_warm_up_is_dropped():
    decided = np.ones((2, NSLICE), int)
    text = log(decided, np.zeros((2, NWAY))).replace("dq0_4               =  7.000100e-01", "dq0_4 = 0.35")
    assert offset.read_trials(text, 2, VDD, "run")[0][1].all()


def test_operating_point_takes_the_netlist_nodes_only():
    text = "".join(f"node{k} = {k * 1e-3:.10e}\n" for k in range(120))
    text += "n.xrx.xs0.nin_p#di = 3.0e-01\nvdd#branch = -1.0e-03\n"
    values = offset.op_values(text)
    assert len(values) == 120 and values["node7"] == 0.007
    with pytest.raises(MeasureError):
        offset.op_values(text.replace("node5 = 5.0000000000e-03", "node5 = 5.0e-0x3"))
    with pytest.raises(MeasureError):
        offset.op_values(text[:200])


RAW = """Title: * sweep
Plotname: DC transfer characteristic
No. Variables: 3
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(code)\tvoltage
\t2\tv(xd.g5)\tvoltage
Values:
 0\t-6.300000000000000e+01
\t-6.300000000000000e+01
\t2.960000000000000e-01
 1\t-6.200000000000000e+01
\t-6.200000000000000e+01
\t1.000000000000000e-07
"""


def test_raw_file_known_answer_and_garbled():
    names, table = offset.read_raw(RAW)
    assert names == ["v(v-sweep)", "v(code)", "v(xd.g5)"]
    assert table.tolist() == [[-63, -63, 0.296], [-62, -62, 1e-7]]
    with pytest.raises(MeasureError):
        offset.read_raw(RAW.replace("2.960000000000000e-01", "2.96e-0q1"))
    with pytest.raises(MeasureError):
        offset.read_raw(RAW.rsplit("\t", 1)[0])
    with pytest.raises(MeasureError):
        offset.read_raw(RAW.replace("Values:", "Value"))


def test_nodesets_give_each_reference_its_own_code():
    values = {"xrx.vbn_dac": 0.296, "xrx.xway0.xs0.xdac.g5": 0.0, "xrx.xway1.xs2.dp": 0.7}
    sweep = {field: {"g5": 0.296 if field & 32 else 0.0, "sb": 0.0 if field & 64 else 0.7} for field in range(128)}
    fields = np.zeros(NSLICE, int)
    fields[7] = codes.from_text("-40")
    lines = offset.nodesets(values, sweep, fields)
    assert ".nodeset v(xrx.vbn_dac)=0.296" in lines and ".nodeset v(xrx.xway1.xs2.dp)=0.7" in lines
    assert ".nodeset v(xrx.xway1.xs2.xdac.g5)=0.296" in lines and ".nodeset v(xrx.xway1.xs2.xdac.sb)=0" in lines
    assert ".nodeset v(xrx.xway0.xs0.xdac.g5)=0" in lines
    assert len(lines) == 2 + 2 * NSLICE


# the decks

def test_search_deck_reads_each_way_on_its_own_edges(tmp_path):
    fields = codes.from_signed(np.arange(NSLICE) - 10)
    deck = offset.search_deck(corner(tmp_path), "s", fields, blocks.mismatch(20262), "idle", 50e-12)
    assert "\nXrx padp padn chi ibias ck4_0 ck4_1 ck4_2 ck4_3 chi clo chi clo" in deck
    assert f".tran {blocks.TSTEP:.3g} " in deck and offset.SHUNT in deck
    plan = lane.clock_plan(50e-12)
    for w, k in ((0, 0), (1, 3), (3, 4)):
        first = plan[f"ck4_{w}"][0]
        assert f"meas tran dq1_{5 * w + k} find v(q{w}{k}a) at={first + blocks.PERIOD + blocks.READ:.6g}" in deck
        assert f"meas tran vb1_{w} find bank at={first + blocks.PERIOD + offset.APERTURE:.6g}" in deck
    assert len(re.findall(r"(?m)^meas tran dq", deck)) == offset.TRIALS * NSLICE
    op = offset.search_deck(corner(tmp_path), "o", fields, blocks.mismatch(20262), "idle", 50e-12,
                            operating_point=True)
    assert ".tran" not in op and "print all > o.op" in op


def test_far_end_1010_alternates_from_the_common_mode():
    lines = offset.far_end_lines("1010", 1e-9)
    pwl = {}
    for side in "pn":
        text = next(line for line in lines if line.startswith(f"Vtx{side} "))
        numbers = [float(x) for x in re.search(r"PWL\((.*)\)", text).group(1).split()]
        pwl[side] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    middles = offset.PATTERN_START + (np.arange(15) + 0.5) * UI
    p = np.interp(middles, *pwl["p"])
    n = np.interp(middles, *pwl["n"])
    assert np.allclose(p - n, 0.8 * np.where(np.arange(15) % 2 == 0, 1, -1))
    assert np.allclose((p + n) / 2, CM)
    assert np.interp(0.0, *pwl["p"]) == CM and pwl["p"][0][-1] > 1e-9
    assert offset.far_end_lines("idle", 1e-9)[0] == f"Vtxp txp_s 0 DC {CM}"
    with pytest.raises(MeasureError):
        offset.far_end_lines("static", 1e-9)


def test_peak_instant_of_a_known_tone():
    t = np.arange(0, 0.5e-9, 0.5e-12)
    peak = 37e-12
    v = 0.2e-3 + 3e-3 * np.cos(2 * np.pi * 8e9 * (t - peak)) + 0.5e-3 * np.cos(3 * 2 * np.pi * 8e9 * t)
    when, amplitude = offset.peak_instant(t, v, 8e9, 150e-12)
    assert when == pytest.approx(peak + 125e-12, abs=0.05e-12)
    assert amplitude == pytest.approx(3e-3, rel=1e-3)
    # a tone of the other sign peaks half a period later
    assert offset.peak_instant(t, -v + 0.4e-3, 8e9, 0.0)[0] == pytest.approx(peak + 62.5e-12, abs=0.05e-12)
    with pytest.raises(MeasureError):
        offset.peak_instant(t[:100], v[:100], 8e9, 0.0)
    with pytest.raises(MeasureError):
        offset.peak_instant(t, np.where(t > 1e-10, np.nan, v), 8e9, 0.0)


# the search on a stand-in receiver

def fake_receiver(monkeypatch, thresholds, seen=None):
    """search_deck hands over the fields; a run decides 1 where 0 V lies above
    comparator i's threshold at its code, offset + 3.35 mV per code, -0 and +0 alike."""
    monkeypatch.setattr(offset, "search_deck", lambda corner, title, fields, *rest: np.array(fields))

    def run(corner, name, deck, minutes=20):
        decided = np.zeros((offset.TRIALS, NSLICE), int)
        decided[:] = (thresholds + 3.35e-3 * codes.position(deck, 0.0) < 0).astype(int)
        decided[0] = 1 - decided[0]                     # the warm-up leans wrong and is dropped
        bank = np.full((offset.TRIALS, NWAY), 0.3e-3)
        if seen is not None:
            seen.append(name)
        return log(decided, bank), 1.0
    monkeypatch.setattr(spicerun, "run", run)
    monkeypatch.setattr(spicerun, "run_line_deck",
                        lambda corner, name, deck, step, retry, minutes=20: run(corner, name, deck, minutes))


OFFSETS = np.tile(np.linspace(-40e-3, 45e-3, 5), 4) + 1e-3


def lowest_level_not_below(offsets):
    """The fields of the lowest levels whose thresholds are not below 0 V: -0 where
    the offset is positive, since -0 and +0 sit at the offset alike."""
    steps = np.ceil(-offsets / 3.35e-3).astype(int)
    return codes.from_level(np.where(steps > 0, 64 + steps, 63 + steps))


def test_calibrate_finds_the_known_codes(monkeypatch, tmp_path):
    seen = []
    fake_receiver(monkeypatch, OFFSETS, seen)
    cal = offset.calibrate(corner(tmp_path), 20262, "idle", 50e-12, [])
    assert cal.failure is None
    assert cal.zero.tolist() == lowest_level_not_below(OFFSETS).tolist()
    # seven steps of search, two of the pair and two quiet
    assert cal.runs == 11 and seen[0] == "d20262_step0" and len(seen) == 11
    assert np.allclose(cal.bank, 0.3e-3)


def test_a_stalled_run_from_the_nodesets_runs_again_from_scratch(monkeypatch, tmp_path):
    """A run from the nodesets that stops (a time-out) is run once more without them,
    under its shorter limit first and the whole one after; a run from scratch that
    stops ends the search."""
    fake_receiver(monkeypatch, OFFSETS)
    calls = []
    honest = offset.search_run

    def stalling(corner, name, codes, dvt, far_end, edge0, hint, minutes=offset.RUN_MINUTES):
        calls.append((name, bool(hint), minutes))
        if name == "d20262_step2":
            raise MeasureError(f"ngspice deck {name} ran past {minutes} minutes")
        return honest(corner, name, codes, dvt, far_end, edge0, hint, minutes)
    monkeypatch.setattr(offset, "search_run", stalling)
    hint = ({"xrx.outp": 0.5}, {field: {} for field in range(128)})
    cal = offset.calibrate(corner(tmp_path), 20262, "idle", 50e-12, hint)
    assert cal.failure is None and cal.zero.tolist() == lowest_level_not_below(OFFSETS).tolist()
    assert ("d20262_step2", True, offset.HINT_MINUTES) in calls
    assert ("d20262_step2_again", False, offset.RUN_MINUTES) in calls
    assert offset.HINT_MINUTES < offset.RUN_MINUTES
    with pytest.raises(MeasureError, match="d20262_step2 ran past 20"):
        offset.calibrate(corner(tmp_path), 20262, "idle", 50e-12, [])


# w0k4 comes after w1k2 in turn, and w2k4 after w2k1; w0k0 is first
@pytest.mark.parametrize("index, later, level, runs", [(7, 4, 0.25, 11), (11, 14, -0.25, 11), (0, 3, 0.25, 7)])
def test_calibrate_names_a_comparator_past_reach(monkeypatch, tmp_path, index, later, level, runs):
    offsets = np.zeros(NSLICE)
    offsets[[index, later]] = level
    fake_receiver(monkeypatch, offsets)
    cal = offset.calibrate(corner(tmp_path), 20264, "1010", 150e-12, [])
    assert cal.zero is None
    assert f"die 20264: {blocks.slice_name(index)}:" in cal.failure
    assert cal.runs == runs


# the residual and its worst

def test_worst_in_both_orders():
    low = np.zeros(NSLICE)
    low[3] = -2.5e-3
    high = np.zeros(NSLICE)
    high[17] = 3.1e-3
    high[2] = -3.0e-3
    assert offset.worst({20262: low, 20263: high}) == (20263, 17, 3.1e-3)
    assert offset.worst({20263: high, 20262: low}) == (20263, 17, 3.1e-3)
    assert offset.worst({20262: -high, 20263: low}) == (20262, 17, -3.1e-3)
    assert offset.worst({20262: low})[:2] == (20262, 3)


@pytest.mark.parametrize("bad", [np.full(NSLICE, np.nan), np.zeros(NSLICE - 1)])
def test_worst_refuses_missing_residuals(bad):
    with pytest.raises(MeasureError):
        offset.worst({20262: np.zeros(NSLICE), 20263: bad})
    with pytest.raises(MeasureError):
        offset.worst({})


def test_residual_searched_again_past_its_bracket(monkeypatch, tmp_path):
    calls = []

    def search(corner, name, codes, dvt, center, half, steps, part=range(NSLICE)):
        calls.append((name, np.array(center), half, steps))
        if half < 0.1:
            raise MeasureError("w1k2 decided 0 up to 7.9 mV: its threshold lies above the bracket")
        return np.full(NSLICE, 12e-3)
    monkeypatch.setattr(offset.sar, "input_search", search)
    bank = np.tile([1e-3, -2e-3, 0.5e-3, 0.0], (9, 1))
    cal = offset.Calibration(20263, "idle", np.zeros(NSLICE, int), [], [None] * 9, bank, np.full((9, NWAY), 0.5))
    found, trials = offset.residuals(corner(tmp_path), cal)
    assert np.allclose(found, 12e-3)
    assert trials == offset.RESIDUAL_STEPS + offset.WIDE_STEPS + 2
    assert np.allclose(calls[0][1][:10], [1e-3] * 5 + [-2e-3] * 5)
    assert calls[1][2] == blocks.VTH_BRACKET and np.allclose(calls[1][1], 0.0)


# the bench's figures and its failure

def stand_in_bench(monkeypatch, failure=None):
    def calibrate(corner, seed, far_end, edge0, nodeset):
        bank = np.zeros((9, NWAY))
        zero = None if failure and seed == 20264 else np.full(NSLICE, seed - 20262)
        return offset.Calibration(seed, far_end, zero, [], [np.zeros(NSLICE)] * 9, bank, bank + 0.5,
                                  failure if zero is None else None)

    def residuals(corner, cal):
        values = np.full(NSLICE, 1e-3)
        values[cal.seed - 20260] = (-1) ** cal.seed * (cal.seed - 20260) * 1e-3
        return values, 7
    monkeypatch.setattr(spicerun, "corner_from_env", lambda: spicerun.Corner(
        "tt", VDD, 25.0, Path("h"), Path("n"), Path("."), {}))
    monkeypatch.setattr(offset, "operating_point", lambda corner: [])
    monkeypatch.setattr(offset, "leak_phase", lambda corner: (160e-12, 1e-6))
    monkeypatch.setattr(offset, "calibrate", calibrate)
    monkeypatch.setattr(offset, "residuals", residuals)


def test_bench_prints_the_worst_of_the_three_dies(monkeypatch, capsys):
    stand_in_bench(monkeypatch)
    assert offset.main(["offset"]) == 0
    out = capsys.readouterr().out
    assert "residual_mv = 4.00" in out
    assert "worst comparator: w0k4 of die 20264, +4.00 mV" in out
    assert "residual_die20262_mv = 2.00" in out and "residual_die20263_mv = 3.00" in out
    assert "search_runs = 27" in out and "residual_trials = 21" in out


def test_bench_fails_naming_the_comparator_past_reach(monkeypatch, capsys):
    stand_in_bench(monkeypatch, failure="die 20264: w0k0: its search found no crossing within reach (code 63)")
    assert offset.main(["offset"]) == 1
    captured = capsys.readouterr()
    assert "residual_mv" not in captured.out.replace("residual_die", "")
    assert "die 20264: w0k0" in captured.err
