"""The comparator bank as the logic sees it: 20 decisions a firing, from the far
end's levels plus noise against each comparator's threshold at its code."""

import dataclasses

import numpy as np

from model.measure import prbs7
from model.params import NCMP, NSLICE, NWAY, ModelParams, ParamsError

FAR_ENDS = ("prbs7", "static1", "1010", "idle", "absent")
SHORTS = ("working", "failed")
CODE_BITS = 7
CODE_MAX = 63


# codes

def decode_codes(value):
    """The 20 signed codes carried by dac_code, {s, m5..m0} in bits 7i..7i+6."""
    value = int(value)
    if value < 0 or value >> (CODE_BITS * NSLICE):
        raise ValueError("dac_code is 140 bits")
    codes = np.empty(NSLICE, int)
    for i in range(NSLICE):
        field = (value >> (CODE_BITS * i)) & 0x7F
        magnitude = field & 0x3F
        codes[i] = -magnitude if field & 0x40 else magnitude
    return codes


def encode_codes(codes):
    """dac_code for 20 signed codes; a negative zero is never produced."""
    codes = np.asarray(codes, int)
    if codes.shape != (NSLICE,) or np.any(np.abs(codes) > CODE_MAX):
        raise ValueError("20 codes within -63..63")
    value = 0
    for i, code in enumerate(codes):
        field = (0x40 if code < 0 else 0) | abs(int(code))
        value |= field << (CODE_BITS * i)
    return value


# comparator roles

def speculation(k):
    """(a, b) of speculative comparator k: k = 2*(a == -1) + (b == -1)."""
    return (-1 if k & 2 else 1), (-1 if k & 1 else 1)


def ideal_zero_codes(params, level=None):
    """The code each comparator's search ends on for a steady input (mid by default):
    the lowest code whose threshold is not below the input."""
    level = params.mid if level is None else level
    steps = np.round((level - params.offsets) / params.lsb, 6)
    return np.ceil(steps).astype(int)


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


def threshold_errors(params, codes):
    """Each threshold's distance from its target at these codes, in LSB."""
    codes = np.asarray(codes)
    return (params.offsets + params.lsb * codes - target_thresholds(params)) / params.lsb


def zero_code_errors(params, zero):
    """How many codes each zero code lies from the ideal one."""
    return np.abs(np.asarray(zero) - ideal_zero_codes(params))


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

        self.codes = np.zeros(NSLICE, int)
        self.settle_low = np.zeros(NSLICE, int)
        self.settle_high = np.zeros(NSLICE, int)
        self.changed_at = np.full(NSLICE, -np.inf)

    def send(self, pattern):
        self.far_end.send(pattern)

    def set_codes(self, codes, time):
        """The codes that reach the bank at `time` (seconds)."""
        codes = np.array(codes, int)
        changed = codes != self.codes
        if not changed.any():
            return

        # a change inside an earlier settling widens that span
        settling = time - self.changed_at < self.params.settle
        low = np.where(settling, np.minimum(self.settle_low, codes), np.minimum(self.codes, codes))
        high = np.where(settling, np.maximum(self.settle_high, codes), np.maximum(self.codes, codes))

        self.settle_low = np.where(changed, low, self.settle_low)
        self.settle_high = np.where(changed, high, self.settle_high)
        self.changed_at = np.where(changed, time, self.changed_at)
        self.codes = codes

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
        decision = level > offsets + lsb * self.codes
        if times[0, 0] - self.changed_at.max() >= self.params.settle:
            return decision

        # while settling, an input inside the span gets the answer the new code would not give
        settling = (times >= self.changed_at) & (times - self.changed_at < self.params.settle)
        low = offsets + lsb * (self.settle_low - 0.5)
        high = offsets + lsb * (self.settle_high + 0.5)
        inside = settling & (level > low) & (level < high)
        return np.where(inside, ~decision, decision)
