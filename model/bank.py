"""The comparator bank as the logic sees it: 20 decisions a firing, from the far
end's levels plus noise against each comparator's threshold at its code."""

import dataclasses

import numpy as np

from model import codes
from model.measure import prbs7
from model.params import NCMP, NSLICE, NWAY, ModelParams, ParamsError

FAR_ENDS = ("prbs7", "static1", "1010", "idle", "absent")
SHORTS = ("working", "failed")
CODE_BITS = 7


# codes

def decode_codes(value):
    """The 20 fields carried by dac_code, {s, m5..m0} in bits 7i..7i+6."""
    value = int(value)
    if value < 0 or value >> (CODE_BITS * NSLICE):
        raise ValueError("dac_code is 140 bits")
    return np.array([(value >> (CODE_BITS * i)) & 0x7F for i in range(NSLICE)])


def encode_codes(fields):
    """dac_code for 20 fields, -0 (64) kept apart from +0 (0)."""
    fields = codes.check(fields)
    if fields.shape != (NSLICE,):
        raise ValueError("20 code fields")
    value = 0
    for i, field in enumerate(fields):
        value |= int(field) << (CODE_BITS * i)
    return value


# comparator roles

def speculation(k):
    """(a, b) of speculative comparator k: k = 2*(a == -1) + (b == -1)."""
    return (-1 if k & 2 else 1), (-1 if k & 1 else 1)


def code_thresholds(params, fields):
    """Each comparator's threshold at its field, volts."""
    return params.threshold(np.arange(NSLICE), codes.check(fields))


def ideal_zero_codes(params, level=None):
    """The field on which each comparator's search ends for a steady input (mid by
    default): the lowest of the DAC's 128 levels whose threshold is not below it."""
    level = params.mid if level is None else level
    line = np.arange(codes.FIELDS)
    fields = codes.from_level(line)
    zero = np.empty(NSLICE, int)
    for i in range(NSLICE):
        above = params.threshold(i, fields) >= level - 1e-12
        zero[i] = fields[np.argmax(above)] if above.any() else fields[-1]
    return zero


def target_thresholds(params):
    """Where training should put each threshold: S(a,b) at mid + a h1 + b h2 of its
    way, E at mid + h0."""
    targets = np.empty(NSLICE)
    for w in range(NWAY):
        for k in range(NCMP - 1):
            a, b = speculation(k)
            targets[NCMP * w + k] = params.mid + a * params.h(w, 1) + b * params.h(w, 2)
        targets[NCMP * w + NCMP - 1] = params.mid + params.h(w, 0)
    return targets


def error_levels(params):
    """The eight levels mid + d0 h0 + a h1 + b h2 that each way's E tracks, (NWAY, 8)."""
    signs = [(d0, a, b) for d0 in (1, -1) for a in (1, -1) for b in (1, -1)]
    return np.array([[params.mid + d0 * params.h(w, 0) + a * params.h(w, 1) + b * params.h(w, 2)
                      for d0, a, b in signs] for w in range(NWAY)])


def threshold_errors(params, fields):
    """Each threshold's distance from its target at these fields, in LSB."""
    return (code_thresholds(params, fields) - target_thresholds(params)) / params.lsb


def zero_code_errors(params, zero):
    """How many of the DAC's levels each zero code lies from the ideal one."""
    return np.abs(codes.level(zero) - codes.level(ideal_zero_codes(params)))


# far end

class FarEnd:
    """The far end's symbols, +1 and -1 for bits, 0 while it sends nothing."""

    def __init__(self, pattern, rng):
        self.rng = rng
        self.index = 0
        self.pattern = None
        self.send(pattern)

    def send(self, pattern):
        if pattern not in FAR_ENDS:
            raise ValueError(f"far end {pattern!r} is none of {FAR_ENDS}")
        if pattern == "prbs7" and self.pattern != "prbs7":
            state = int(self.rng.integers(1, 128))
            self.period = 2.0 * prbs7(127, state) - 1.0
        self.pattern = pattern

    def symbols(self, count):
        n = self.index + np.arange(count)
        self.index += count
        if self.pattern == "prbs7":
            return self.period[n % 127]
        if self.pattern == "static1":
            return np.ones(count)
        if self.pattern == "1010":
            return np.where(n % 2 == 0, 1.0, -1.0)
        return np.zeros(count)


# the bank

@dataclasses.dataclass
class Firings:
    """The inputs of consecutive firings of the bank, (count, 20) volts each: the far
    end's part through the cursors, and each comparator's noise."""
    signal: np.ndarray
    noise: np.ndarray

    def tail(self, start):
        return Firings(self.signal[start:], self.noise[start:])


class Bank:
    """Firing j of way w samples UI 4j + w; all 20 comparators fire once a firing."""

    def __init__(self, params, far_end="idle", short="working", seed=1):
        if not isinstance(params, ModelParams):
            raise ParamsError("the bank needs a ModelParams")
        if short not in SHORTS:
            raise ValueError(f"short {short!r} is none of {SHORTS}")
        self.params = params
        self.leak = params.cal_leak if short == "working" else 1.0
        pattern_seed, noise_seed = np.random.SeedSequence(seed).spawn(2)
        self.far_end = FarEnd(far_end, np.random.default_rng(pattern_seed))
        self.noise_rng = np.random.default_rng(noise_seed)

        # the last K - 1 symbols sent
        self.depth = params.cursors.shape[1]
        self.history = self.far_end.symbols(self.depth - 1)
        self.taps = {}

        # The DACs' latches have no reset: they start at random codes.
        latch_seed, self.load_seed = np.random.SeedSequence(seed).spawn(3)[2].spawn(2)
        self.codes = np.random.default_rng(latch_seed).integers(0, codes.FIELDS, NSLICE)
        self.position = codes.position(self.codes, params.zero_step)
        self.settle_low = self.position.copy()
        self.settle_high = self.position.copy()
        self.changed_at = np.full(NSLICE, -np.inf)

    def send(self, pattern):
        self.far_end.send(pattern)

    def set_codes(self, fields, time):
        """The fields that the DACs' latches take at `time` (seconds)."""
        fields = codes.check(fields)
        if fields.shape != (NSLICE,):
            raise ValueError("20 code fields")
        changed = fields != self.codes
        if not changed.any():
            return
        position = codes.position(fields, self.params.zero_step)

        # a change inside an earlier settling widens that span
        settling = time - self.changed_at < self.params.settle
        low = np.where(settling, np.minimum(self.settle_low, position), np.minimum(self.position, position))
        high = np.where(settling, np.maximum(self.settle_high, position), np.maximum(self.position, position))

        self.settle_low = np.where(changed, low, self.settle_low)
        self.settle_high = np.where(changed, high, self.settle_high)
        self.changed_at = np.where(changed, time, self.changed_at)
        self.codes = fields
        self.position = position

    def draw(self, count):
        """The inputs of the next `count` firings."""
        uis = NWAY * count
        symbols = np.concatenate([self.history, self.far_end.symbols(uis)])
        self.history = symbols[uis:]

        # level of UI n: sum over k of h[w, k] d[n - k], k from FIRST_CURSOR on
        window, cursors = self._taps(count)
        signal = np.sum(symbols[window] * cursors, axis=1).reshape(count, NWAY)

        signal = np.repeat(signal, NCMP, axis=1)
        noise = self.noise_rng.normal(0.0, self.params.noise_rms, (count, NSLICE))
        return Firings(signal, noise)

    def _taps(self, count):
        """For `count` firings: where each UI's symbols d[n - k] sit in the drawn
        symbols, column j for k = j + FIRST_CURSOR, and the cursors of its way."""
        if count not in self.taps:
            ui = np.arange(NWAY * count)[:, None]
            window = ui + self.depth - 1 - np.arange(self.depth)[None, :]
            self.taps[count] = window, np.tile(self.params.cursors, (count, 1))
        return self.taps[count]

    def decide(self, firings, times, cal_en):
        """Decisions (count, 20) of bool for firings at `times` (seconds)."""
        times = np.asarray(times, float)[:, None]
        gain = self.leak if cal_en else 1.0
        level = self.params.mid + gain * firings.signal + firings.noise

        offsets, lsb = self.params.offsets, self.params.lsb
        decision = level > offsets + lsb * self.position
        if times[0, 0] - self.changed_at.max() >= self.params.settle:
            return decision

        # while settling, an input inside the span gets the answer the new code would not give
        settling = (times >= self.changed_at) & (times - self.changed_at < self.params.settle)
        low = offsets + lsb * (self.settle_low - 0.5)
        high = offsets + lsb * (self.settle_high + 0.5)
        inside = settling & (level > low) & (level < high)
        return np.where(inside, ~decision, decision)
