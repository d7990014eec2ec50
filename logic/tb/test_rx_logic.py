import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

from harness import (
    AUTO_START,
    BG_ADAPT,
    CODE_BASE,
    CODE_OVERRIDE,
    CTRL,
    PRBS_ERRORS,
    PRBS_WORDS,
    RESTART,
    TIMEOUT_ADAPT,
    TIMEOUT_CAL,
    TRAIN_CYCLES,
    WORD_PS,
    ZERO_BASE,
    HarnessError,
    Link,
    bits_of_words,
    prbs7_violations,
)
from model import codes as code_line
from model.bank import Bank, code_thresholds, error_levels, ideal_zero_codes, threshold_errors, zero_code_errors
from model.params import FIRST_CURSOR, NCMP, NSLICE, ModelParams

CASE_FOLDER = Path(__file__).resolve().parents[2] / "tests" / "cases"
CASES = json.loads((CASE_FOLDER / "logic_cases.json").read_text())

TRAIN_LIMIT_WORDS = 6000
CAL_LIMIT_WORDS = 2000
THRESHOLD_LIMIT_LSB = 2.5
ZERO_LIMIT_LEVELS = 1
QUIET_CAUSES = ("INPUT_NOT_QUIET", "INPUT_NOT_QUIET_WAY")

# A quiet input on a good link is refused less than once in 1000 calibrations
# (+-4 steps, one dissent in 8, each way's mean within 8 levels of the bank's):
# two refusals in a run of 50 have a chance of about 1e-3.
REFUSALS_ALLOWED = 1

# words into CAL before reset_in_cal asserts rst_n, a quarter of the calibration
CAL_WORDS_BEFORE_RESET = 400


# case set-up and records

def case_params(case):
    params = ModelParams.from_json(CASE_FOLDER / case["params"])
    for index, millivolts in case.get("offset_mv", {}).items():
        params.offsets[int(index)] += millivolts * 1e-3
    for way, factor in case.get("scale_h0", {}).items():
        params.cursors[int(way), -FIRST_CURSOR] *= factor
    if "noise_mv" in case:
        params.noise_rms = case["noise_mv"] * 1e-3
    if "settle_ns" in case:
        params.settle = case["settle_ns"] * 1e-9
    if "zero_step" in case:
        params.zero_step = case["zero_step"]
    params.check()
    return params


def make_link(dut, case, seed=None):
    bank = Bank(case_params(case), far_end=case["far_end"][0], short=case["short"],
                seed=case["seed"] if seed is None else seed)
    return Link(dut, bank, *case["far_end"], clk500_phase=case.get("clk500_phase", 0),
                clk500_skew_ps=case.get("clk500_skew_ps", 0),
                load_latencies=case.get("load_latencies", (1, 2, 3)))


# counts a case reports beside its result, such as the refusals
counts = {}


def record(name, case, passed, detail):
    line = dict(name=name, seed=case["seed"], result="pass" if passed else "miss",
                checks=case["checks"], detail=detail, **counts)
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as results:
            results.write(json.dumps(line) + "\n")
    cocotb.log.info("%s seed %d %s: %s", name, case["seed"], line["result"], detail)


def bench_case(body):
    """A cocotb test that records its case's result; a failed check is a miss."""
    name = body.__name__

    async def run(dut):
        case = CASES[name]
        counts.clear()
        try:
            detail = await body(dut, case)
            passed = True
        except (AssertionError, HarnessError) as error:
            # the first line only: assertion rewriting appends the compared values
            lines = str(error).splitlines()
            detail = lines[0] if lines else type(error).__name__
            passed = False
        record(name, case, passed, detail)
        assert passed, detail

    run.__name__ = run.__qualname__ = name
    return cocotb.test(name=name)(run)


# checks

def speculative(values):
    return np.delete(values, np.arange(NCMP - 1, len(values), NCMP))


def error_comparators(values):
    return values[NCMP - 1::NCMP]


async def train(link, limit_words=TRAIN_LIMIT_WORDS):
    status = await link.until_done(limit_words)
    assert status.state in ("TRAINED", "FAIL"), f"neither TRAINED nor FAIL within {limit_words} words: {status}"
    return status


async def check_trained(link, status):
    """TRAINED with every threshold at its target; a summary."""
    assert status.state == "TRAINED", f"ended in {status}"
    params = link.bank.params
    codes = link.latched_codes()
    driven = link.driven_codes()
    assert np.array_equal(codes, driven), f"the DACs hold {codes.tolist()} against dac_code {driven.tolist()}"
    errors = threshold_errors(params, codes)
    worst_s = np.max(np.abs(speculative(errors)))
    listed = np.round(errors, 2).tolist()
    assert worst_s <= THRESHOLD_LIMIT_LSB, f"an S threshold {worst_s:.2f} LSB from its midpoint: {listed}"

    # with background adaptation E keeps visiting its way's eight levels
    if await link.read(CTRL) & BG_ADAPT:
        e = error_comparators(code_thresholds(params, codes))
        e_errors = np.min(np.abs(e[:, None] - error_levels(params)), axis=1) / error_comparators(params.lsb)
        worst_e = np.max(e_errors)
        assert worst_e <= THRESHOLD_LIMIT_LSB, f"an E threshold {worst_e:.2f} LSB from its nearest level: {np.round(e_errors, 2).tolist()}"
    else:
        worst_e = np.max(np.abs(error_comparators(errors)))
        assert worst_e <= THRESHOLD_LIMIT_LSB, f"an E threshold {worst_e:.2f} LSB from mid + h0: {listed}"
    cycles = await link.read(TRAIN_CYCLES)
    minus_zero = int(np.count_nonzero(codes == code_line.NEGATIVE))
    return (f"TRAINED in {cycles * WORD_PS * 1e-6:.2f} us, S within {worst_s:.2f} LSB, E within {worst_e:.2f} LSB"
            f", {minus_zero} at -0")


async def check_zeros(link):
    zero = await link.register_codes(ZERO_BASE)
    worst = int(np.max(zero_code_errors(link.bank.params, zero)))
    ideal = ideal_zero_codes(link.bank.params)
    assert worst <= ZERO_LIMIT_LEVELS, (f"zero codes {worst} levels from ideal: {[code_line.text(z) for z in zero]}"
                                        f" against {[code_line.text(z) for z in ideal]}")
    return f"zero codes within {worst} of ideal"


# cases

@bench_case
async def normal_training(dut, case):
    link = make_link(dut, case)
    await link.start()
    status = await train(link)
    summary = await check_trained(link, status)
    zeros = await check_zeros(link)

    # the 20 registers read as one snapshot before background adaptation starts
    registers = await link.register_codes(CODE_BASE)
    driven = link.driven_codes()
    assert np.array_equal(registers, driven), f"CODE registers {registers.tolist()} against dac_code {driven.tolist()}"
    await link.write(CTRL, AUTO_START | BG_ADAPT)

    words = -(-case["bits"] // 32)
    await link.write(PRBS_ERRORS, 0)
    await link.write(PRBS_WORDS, 0)
    link.recording = True
    await link.words_pass(words)
    link.recording = False
    bits = bits_of_words(link.words)
    violations = prbs7_violations(bits)
    assert 0.45 < bits.mean() < 0.55, f"the data are not PRBS7: {bits.mean():.3f} ones"
    assert violations == 0, f"{violations} bits break the PRBS7 recurrence in {bits.size}"

    status = await link.status()
    errors, checked = await link.read(PRBS_ERRORS), await link.read(PRBS_WORDS)
    assert status.state == "TRAINED" and status.prbs_lock, f"after the run: {status}, lock {status.prbs_lock}"
    assert errors == 0, f"PRBS_ERRORS {errors}"
    assert checked >= words, f"PRBS_WORDS {checked} for {words} words"
    return f"{summary}, {zeros}, {bits.size} bits 0 errors (PRBS_WORDS {checked})"


async def expect_fail(link, causes, limit_words, indices=None):
    status = await train(link, limit_words)
    assert status.state == "FAIL", f"ended in {status}, not FAIL"
    assert status.cause in causes, f"cause {status.cause} index {status.index}, not {' or '.join(causes)}"
    if indices is not None:
        assert status.index in indices, f"{status.cause} names {status.index}, not {sorted(indices)}"
    return f"FAIL {status.cause} index {status.index}"


@bench_case
async def offset_beyond_reach(dut, case):
    link = make_link(dut, case)
    await link.start()
    return await expect_fail(link, ("ZERO_OUT_OF_REACH",), CAL_LIMIT_WORDS, {7})


async def train_through_short(dut, case):
    link = make_link(dut, case)
    await link.start()
    status = await train(link)
    summary = await check_trained(link, status)
    return f"{summary}, {await check_zeros(link)}"


@bench_case
async def static1_through_short(dut, case):
    return await train_through_short(dut, case)


@bench_case
async def pattern_1010_through_short(dut, case):
    return await train_through_short(dut, case)


@bench_case
async def prbs_through_failed_short(dut, case):
    link = make_link(dut, case)
    await link.start()
    return await expect_fail(link, QUIET_CAUSES, CAL_LIMIT_WORDS)


@bench_case
async def far_end_absent(dut, case):
    link = make_link(dut, case)
    await link.start()
    await link.write(TIMEOUT_ADAPT, case["timeout_adapt"])
    return await expect_fail(link, ("NO_SIGNAL",), case["timeout_adapt"] + TRAIN_LIMIT_WORDS)


# resets

async def reach_state(link, state):
    if state == "RESET":
        # auto_start 0 holds the sequence in RESET after a restart
        await link.write(CTRL, RESTART)
        await link.words_pass(16)
        status = await link.status()
    elif state == "FAIL":
        await link.write(TIMEOUT_CAL, 8)
        status = await link.until_done(200)
    elif state == "TRAINED":
        status = await train(link)
    else:
        status = await link.until_state((state,), TRAIN_LIMIT_WORDS, every=2)
        if state == "CAL":
            # far enough into the search that comparators have left +0
            await link.words_pass(CAL_WORDS_BEFORE_RESET)
            status = await link.status()
    assert status is not None and status.state == state, f"never held in {state}: {status}"


async def reset_in_state(dut, case):
    link = make_link(dut, case)
    await link.start()
    await reach_state(link, case["state"])
    if case["state"] == "RESET":
        # codes that are not +0 in the DACs, through the override's load sequence
        await link.write(CTRL, CODE_OVERRIDE)
        written = np.random.default_rng(case["seed"]).integers(1, code_line.FIELDS, NSLICE)
        for i, field in enumerate(written):
            await link.write(CODE_BASE + 4 * i, int(field))
        await link.words_pass(8)
        held = link.latched_codes()
        assert np.array_equal(held, written), f"overridden codes {held.tolist()} in the DACs against {written.tolist()}"
    held = link.latched_codes()
    assert np.count_nonzero(held), "every DAC at +0 before the reset: the case tests nothing"

    await link.assert_reset()
    codes, loads, cal_en = link.driven_codes(), int(dut.code_load.value), int(dut.cal_en.value)
    assert not codes.any() and not loads and cal_en == 0, \
        f"with rst_n low: dac_code {codes.tolist()}, code_load {loads}, cal_en {cal_en}"

    # A load under way when rst_n fell may still write the reset's +0 while the
    # DACs' retimed load shuts; nothing else moves the latches.
    await link.words_pass(2)
    latched = link.latched_codes()
    moved = (latched != held) & (latched != 0)
    assert not moved.any(), f"the DACs' latches took {latched[moved].tolist()} while rst_n was low"
    await link.release_reset()

    status = await train(link)
    return f"reset in {case['state']} with {np.count_nonzero(held)} codes not +0, then {await check_trained(link, status)}"


@bench_case
async def reset_in_reset(dut, case):
    return await reset_in_state(dut, case)


@bench_case
async def reset_in_cal(dut, case):
    return await reset_in_state(dut, case)


@bench_case
async def reset_in_adapt(dut, case):
    return await reset_in_state(dut, case)


@bench_case
async def reset_in_check(dut, case):
    return await reset_in_state(dut, case)


@bench_case
async def reset_in_trained(dut, case):
    return await reset_in_state(dut, case)


@bench_case
async def reset_in_fail(dut, case):
    return await reset_in_state(dut, case)


async def restart_in_state(dut, case):
    link = make_link(dut, case)
    await link.start()
    await reach_state(link, case["state"])
    if case["state"] == "FAIL":
        await link.write(TIMEOUT_CAL, 4096)

    await link.write(CTRL, RESTART | AUTO_START)
    status = await link.until_state(("CAL",), 20, every=1)
    assert status is not None and status.cause == "NONE", f"after the restart: {status}"

    status = await train(link)
    return f"restart in {case['state']}, then {await check_trained(link, status)}"


@bench_case
async def restart_in_trained(dut, case):
    return await restart_in_state(dut, case)


@bench_case
async def restart_in_fail(dut, case):
    return await restart_in_state(dut, case)


# clocks, offsets, reach and settling

@bench_case
async def clk500_late(dut, case):
    link = make_link(dut, case)
    await link.start(clk500_late_cycles=case["clk500_late_cycles"])
    status = await train(link)
    return await check_trained(link, status)


@bench_case
async def error_comparator_offset(dut, case):
    return await train_and_check(dut, case)


@bench_case
async def level_past_reach(dut, case):
    link = make_link(dut, case)
    await link.start()
    way = int(next(iter(case["scale_h0"])))
    status = await train(link)
    assert status.state == "FAIL", f"ended in {status}"
    named = {"LEVEL_PAST_REACH": {way}, "CODE_PAST_REACH": set(range(NCMP * way, NCMP * way + NCMP))}
    assert status.cause in named, f"cause {status.cause} index {status.index}"
    assert status.index in named[status.cause], f"{status.cause} names {status.index}, not way {way}"
    return f"FAIL {status.cause} index {status.index}"


@bench_case
async def settling(dut, case):
    link = make_link(dut, case)
    await link.start()
    status = await train(link)
    assert status.state == "TRAINED", f"ended in {status}"
    return f"{await check_zeros(link)}, {await check_trained(link, status)}"


@bench_case
async def word_phase_early(dut, case):
    return await train_and_check(dut, case)


@bench_case
async def word_phase_late(dut, case):
    return await train_and_check(dut, case)


@bench_case
async def normal_training_half_unit(dut, case):
    link = make_link(dut, case)
    await link.start()
    status = await train(link)
    return f"{await check_trained(link, status)}, {await check_zeros(link)}"


@bench_case
async def error_comparator_offset_half_unit(dut, case):
    return await train_and_check(dut, case)


async def train_and_check(dut, case):
    link = make_link(dut, case)
    await link.start()
    status = await train(link)
    return await check_trained(link, status)


@bench_case
async def calibration_noise(dut, case):
    refusals, others, zero_gaps = [], [], []
    for run in range(case["runs"]):
        seed = case["seed"] + run
        link = make_link(dut, case, seed=seed)
        await link.start()
        status = await link.until_state(("ADAPT", "CHECK", "TRAINED", "FAIL"), CAL_LIMIT_WORDS, every=8)
        if status is not None and status.state == "FAIL" and status.cause in QUIET_CAUSES:
            refusals.append(f"seed {seed} {status.cause} {status.index}")
        elif status is None or status.state == "FAIL":
            others.append(f"seed {seed} {status}")
        else:
            zero = await link.register_codes(ZERO_BASE)
            zero_gaps.append(int(np.max(zero_code_errors(link.bank.params, zero))))
        counts["refusals"] = len(refusals)
        link.stop()
        await Timer(WORD_PS, unit="ps")

    summary = (f"{case['runs']} calibrations, {len(refusals)} refusals (at most {REFUSALS_ALLOWED}: fewer than 1 in"
               f" 1000 expected), {len(others)} other ends")
    if zero_gaps:
        summary += f", zero codes within {max(zero_gaps)} of ideal"
    assert len(refusals) <= REFUSALS_ALLOWED, f"{summary}: {'; '.join(refusals[:4])}"
    assert not others, f"{summary}: {'; '.join(others[:4])}"
    assert zero_gaps and max(zero_gaps) <= ZERO_LIMIT_LEVELS, f"{summary}: a zero code past {ZERO_LIMIT_LEVELS} level"
    return summary
