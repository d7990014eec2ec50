import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "logic" / "tb"))

from harness import bits_of_words, prbs7_violations  # noqa: E402
from model.bank import (  # noqa: E402
    Bank,
    decode_codes,
    encode_codes,
    ideal_zero_codes,
    speculation,
    target_thresholds,
    threshold_errors,
    zero_code_errors,
)
from model import codes  # noqa: E402
from model.measure import prbs7  # noqa: E402
from model.params import ModelParams, ParamsError  # noqa: E402

LSB = 3.35e-3
NS = 1e-9


def flat_params(h0=0.0, mid=0.0, offsets=None, noise=0.0, leak=0.0, settle=1e-9, cursors=None):
    if cursors is None:
        cursors = np.zeros((4, 4))
        cursors[:, 1] = h0
    return ModelParams(corner="tt", cursors=cursors, mid=mid,
                       offsets=np.zeros(20) if offsets is None else offsets,
                       lsb=np.full(20, LSB), noise_rms=noise, settle=settle, cal_leak=leak)


def decide_once(bank, codes, time=10 * NS, cal_en=False):
    bank.set_codes(codes, 0.0)
    return bank.decide(bank.draw(1), [time], cal_en)[0]


# codes

def test_dac_code_sign_magnitude():
    value = (0b1000101 << 21) | (0b0000101 << 28) | (0b0111111 << 133)
    fields = decode_codes(value)
    assert codes.text(fields[3]) == "-5" and codes.text(fields[4]) == "+5" and codes.text(fields[19]) == "+63"
    assert np.count_nonzero(fields) == 3
    assert codes.text(decode_codes(1 << 6)[0]) == "-0"      # -0 stays apart from +0
    roundtrip = np.arange(0, 128, 6)[:20]
    assert np.array_equal(decode_codes(encode_codes(roundtrip)), roundtrip)


def test_dac_code_out_of_range_raises():
    with pytest.raises(ValueError):
        decode_codes(1 << 140)
    with pytest.raises(ValueError):
        encode_codes(np.full(20, 128))


# thresholds

def test_level_above_and_below_threshold():
    offsets = np.zeros(20)
    offsets[:10] = -2e-3
    offsets[10:] = +2e-3
    bank = Bank(flat_params(mid=0.0, offsets=offsets), far_end="idle", seed=1)
    decision = decide_once(bank, np.zeros(20, int))
    assert decision[:10].all() and not decision[10:].any()


def test_positive_code_raises_threshold():
    bank = Bank(flat_params(h0=5e-3), far_end="static1", seed=1)
    assert decide_once(bank, np.full(20, 1)).all()           # 3.35 mV under 5 mV
    bank = Bank(flat_params(h0=5e-3), far_end="static1", seed=1)
    assert not decide_once(bank, np.full(20, 2)).any()       # 6.7 mV over it
    bank = Bank(flat_params(h0=-5e-3), far_end="static1", seed=1)
    assert decide_once(bank, np.full(20, codes.from_text("-2"))).all()
    bank = Bank(flat_params(h0=-5e-3), far_end="static1", seed=1)
    assert not decide_once(bank, np.full(20, codes.from_text("-1"))).any()


def test_ideal_zero_codes_and_targets():
    offsets = np.zeros(20)
    offsets[0], offsets[1] = -10e-3, 10e-3
    params = flat_params(mid=1e-3, offsets=offsets)
    zero = [codes.text(z) for z in ideal_zero_codes(params)]
    assert zero[:3] == ["+4", "-2", "+1"]                    # 11/3.35 = 3.3, -9/3.35 = -2.7, 1/3.35
    cursors = np.zeros((4, 4))
    cursors[:, 1:4] = [80e-3, -16e-3, -4e-3]
    targets = target_thresholds(flat_params(mid=-1e-3, cursors=cursors))
    assert speculation(0) == (1, 1) and speculation(1) == (1, -1) and speculation(2) == (-1, 1)
    assert targets[5] == pytest.approx(-1e-3 - 16e-3 - 4e-3)        # S(+,+) of way 1
    assert targets[6] == pytest.approx(-1e-3 - 16e-3 + 4e-3)        # S(+,-)
    assert targets[7] == pytest.approx(-1e-3 + 16e-3 - 4e-3)        # S(-,+)
    assert targets[9] == pytest.approx(-1e-3 + 80e-3)               # E


def test_threshold_and_zero_errors():
    cursors = np.zeros((4, 4))
    cursors[:, 1:4] = [80e-3, -16e-3, -4e-3]
    exact = np.arange(20) - 10                                   # a code a comparator, both signs
    targets = target_thresholds(flat_params(mid=-1e-3, cursors=cursors))
    params = flat_params(mid=-1e-3, offsets=targets - LSB * exact, cursors=cursors)
    assert np.allclose(threshold_errors(params, codes.from_signed(exact)), 0.0)
    moved = np.array([3, -2] * 10)
    errors = threshold_errors(params, codes.from_signed(exact + moved))
    assert np.allclose(errors, moved)                             # a higher code, a higher threshold
    zero = ideal_zero_codes(params)
    gaps = zero_code_errors(params, codes.from_level(codes.level(zero) + np.array([0, 1, -1, 2] * 5)))
    assert gaps.tolist() == [0, 1, 1, 2] * 5
    # on the half-unit line -0 and +0 lie half a step either side of the offset
    half = flat_params(mid=-1e-3, offsets=targets, cursors=cursors)
    half.zero_step = 1.0
    assert np.allclose(threshold_errors(half, np.full(20, codes.from_text("-0"))), -0.5)


# the bench's data checks

def test_bits_of_words_in_time_order():
    bits = bits_of_words([0x1, 0x80000000])
    assert bits.size == 64 and bits[0] == 1 and bits[63] == 1 and bits.sum() == 2


def test_prbs7_violations():
    clean = prbs7(640, state=0x5A)
    assert prbs7_violations(clean) == 0
    hit = clean.copy()
    hit[300] ^= 1
    assert prbs7_violations(hit) == 3                            # the bit and the two that use it
    assert prbs7_violations(1 - clean) > 100
    assert prbs7_violations(np.zeros(640, np.uint8)) == 0        # why the bench also counts the ones


# levels

def cursor_signal(column, way_scale=1.0, seed=3):
    cursors = np.zeros((4, 5))
    cursors[:, column] = 10e-3
    cursors[2, column] *= way_scale
    bank = Bank(flat_params(cursors=cursors), far_end="prbs7", seed=seed)
    firings = bank.draw(64)
    return firings.signal


def by_ui(signal):
    """One value a UI, UI 4f + w from way w's first comparator."""
    return signal[:, ::5].reshape(-1)


def test_cursors_take_their_own_bits():
    main = by_ui(cursor_signal(1))
    post1 = by_ui(cursor_signal(2))
    pre = by_ui(cursor_signal(0))
    assert set(np.round(main * 1e3, 6)) == {-10.0, 10.0}
    assert np.allclose(post1[1:], main[:-1])        # h1 weighs the previous bit
    assert np.allclose(pre[:-1], main[1:])          # h-1 weighs the next bit
    assert not np.allclose(post1, main)


def test_each_way_has_its_cursors_and_five_comparators():
    signal = cursor_signal(1, way_scale=3.0)
    for w in range(4):
        assert np.allclose(signal[:, 5 * w:5 * w + 5], signal[:, [5 * w]])
    assert np.allclose(np.abs(signal[:, 10]), 30e-3)
    assert np.allclose(np.abs(signal[:, 15]), 10e-3)


def test_patterns_reach_each_way_as_a_constant():
    params = flat_params(h0=10e-3)
    one = Bank(params, far_end="static1").draw(8).signal
    alternating = Bank(params, far_end="1010").draw(8).signal
    assert np.allclose(one, 10e-3)
    for w in range(4):
        column = alternating[:, 5 * w]
        assert np.allclose(column, column[0])
    ways = alternating[0, ::5]
    assert np.allclose(np.abs(ways), 10e-3) and np.allclose(ways[1:], -ways[:-1])
    assert np.allclose(Bank(params, far_end="absent").draw(8).signal, 0.0)


def test_far_end_switches_to_data():
    bank = Bank(flat_params(h0=10e-3), far_end="idle", seed=2)
    assert np.allclose(bank.draw(4).signal, 0.0)
    bank.send("prbs7")
    data = by_ui(bank.draw(64).signal)
    assert np.count_nonzero(data > 0) == pytest.approx(128, abs=20)
    with pytest.raises(ValueError):
        bank.send("prbs9")


# settling

def settling_bank(level):
    # the latches start at random codes: +0 loaded and settled well before
    bank = Bank(flat_params(h0=level), far_end="static1", seed=1)
    bank.set_codes(np.zeros(20, int), -1e-6)
    return bank


def test_latches_start_at_random_codes_that_a_load_replaces():
    first = Bank(flat_params(), seed=1).codes
    assert np.count_nonzero(first) > 10 and not np.array_equal(first, Bank(flat_params(), seed=2).codes)
    assert np.array_equal(first, Bank(flat_params(), seed=1).codes)
    bank = Bank(flat_params(), seed=1)
    bank.set_codes(np.zeros(20, int), 0.0)
    assert not bank.codes.any()
    with pytest.raises(codes.CodeError):
        bank.set_codes(np.full(20, -1), 0.0)


def test_settling_answers_against_the_new_code_until_its_end():
    bank = settling_bank(5e-3)
    bank.set_codes(np.full(20, 2), 1 * NS)           # 0 -> 2 across an input at 1.5 LSB
    firings = bank.draw(2)
    decision = bank.decide(firings, [1.999 * NS, 2.001 * NS], cal_en=False)
    assert decision[0].all()                          # inside the settling: the worst point
    assert not decision[1].any()                      # after it: the new code

    bank = settling_bank(5e-3)
    bank.set_codes(np.full(20, 2), 0.0)
    bank.set_codes(np.zeros(20, int), 5 * NS)        # 2 -> 0, the other way
    decision = bank.decide(bank.draw(2), [5.5 * NS, 6.5 * NS], cal_en=False)
    assert not decision[0].any() and decision[1].all()


def test_settling_span_reaches_half_an_lsb_past_the_new_code():
    bank = settling_bank(7.5e-3)                       # 2.24 LSB: over code 2, within 2.5
    bank.set_codes(np.full(20, 2), 0.0)
    decision = bank.decide(bank.draw(2), [0.5 * NS, 1.5 * NS], cal_en=False)
    assert not decision[0].any() and decision[1].all()

    bank = settling_bank(9e-3)                         # 2.69 LSB: outside the span
    bank.set_codes(np.full(20, 2), 0.0)
    assert bank.decide(bank.draw(1), [0.5 * NS], cal_en=False).all()


def test_settling_only_for_comparators_that_changed():
    bank = Bank(flat_params(h0=4e-3), far_end="static1", seed=1)
    codes = np.ones(20, int)
    bank.set_codes(codes, -10 * NS)
    codes[7] = 2
    bank.set_codes(codes, 0.0)
    assert bank.decide(bank.draw(1), [0.5 * NS], cal_en=False).all()

    bank.set_codes(codes, 0.6 * NS)                    # no change: the settling runs on
    decision = bank.decide(bank.draw(1), [1.2 * NS], cal_en=False)[0]
    assert not decision[7] and np.delete(decision, 7).all()


def test_change_within_settling_widens_the_span():
    bank = settling_bank(1e-3)
    bank.set_codes(np.full(20, 2), 0.0)
    bank.set_codes(np.full(20, 4), 0.5 * NS)
    decision = bank.decide(bank.draw(2), [1.4 * NS, 1.6 * NS], cal_en=False)
    assert decision[0].all()                           # still inside 0..4
    assert not decision[1].any()


# the input short

def test_leakage_zero_and_one():
    params = flat_params(h0=20e-3, leak=0.0)
    codes = np.full(20, 1)
    working = Bank(params, far_end="static1", short="working", seed=1)
    assert not decide_once(working, codes, cal_en=True).any()
    failed = Bank(params, far_end="static1", short="failed", seed=1)
    assert decide_once(failed, codes, cal_en=True).all()
    assert decide_once(working, codes, cal_en=False).all()

    leaky = Bank(flat_params(h0=20e-3, leak=0.25), far_end="static1", seed=1)
    assert decide_once(leaky, np.full(20, 1), cal_en=True).all()       # 5 mV over 3.35
    leaky = Bank(flat_params(h0=20e-3, leak=0.25), far_end="static1", seed=1)
    assert not decide_once(leaky, np.full(20, 2), cal_en=True).any()


# noise and seeds

def noisy_decisions(seed, count=200):
    bank = Bank(flat_params(h0=2e-3, noise=2.3e-3), far_end="prbs7", seed=seed)
    bank.set_codes(np.zeros(20, int), 0.0)
    return bank.decide(bank.draw(count), np.full(count, 10 * NS), cal_en=False)


def test_same_seed_same_decisions():
    assert np.array_equal(noisy_decisions(5), noisy_decisions(5))
    assert not np.array_equal(noisy_decisions(5), noisy_decisions(6))


def test_noise_has_its_rms():
    bank = Bank(flat_params(noise=2.3e-3), far_end="idle", seed=9)
    noise = bank.draw(5000).noise
    assert np.std(noise) == pytest.approx(2.3e-3, rel=0.02)


# parameters

def test_garbled_params_file_raises(tmp_path):
    path = tmp_path / "bank.json"
    path.write_text('{"corner": "tt", "cursors": [[0.1, 0.2')
    with pytest.raises(ParamsError):
        ModelParams.from_json(path)
    data = json.loads((ROOT / "tests" / "cases" / "bank_tt.json").read_text())
    data["offsets"] = data["offsets"][:19]
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        ModelParams.from_json(path)
    with pytest.raises(ParamsError):
        ModelParams.from_json(tmp_path / "missing.json")
    with pytest.raises(ParamsError):
        Bank(data)


def test_case_file_reads():
    params = ModelParams.from_json(ROOT / "tests" / "cases" / "bank_tt.json")
    assert params.h(0, 0) == pytest.approx(79.7e-3)
    assert params.noise_rms == pytest.approx(3.0e-3)
    assert np.std(params.offsets) == pytest.approx(15e-3, rel=0.4)
    with pytest.raises(ValueError):
        Bank(params, short="open")


def test_training_needs_model_parameters(tmp_path):
    from model.training import TrainingError, train
    with pytest.raises(TrainingError):
        train({"corner": "tt"}, tmp_path)
