"""Statistical eye of the bank from the model's pulse response."""

import dataclasses
import itertools

import numpy as np
from scipy.special import ndtr

from . import codes
from .params import FIRST_CURSOR, NCMP, NSLICE, NWAY, ModelParams, ParamsError

JITTER = 0.3e-12               # random jitter, s rms
TARGET = 1e-12                 # error probability of the opening and of the eye halves
VOLTAGE_STEP = 0.05e-3         # grid of the remaining ISI, V
PHASE_STEP = 0.25e-12          # grid of the bathtub, s
JITTER_SPAN = 8                # the jitter kernel reaches this many sigma


@dataclasses.dataclass
class Eye:
    phases: np.ndarray         # s, against the bench clock phase
    bathtub: np.ndarray        # [way, phase] error probability
    opening: np.ndarray        # [way] width at TARGET around the bench phase, s
    halves: np.ndarray         # [way, 0] worst 1 over its threshold, [way, 1] worst 0 under it, V, at TARGET
    ui: float

    @property
    def height(self):
        """The eye height at TARGET: the smallest of the eight eye halves, V."""
        return float(np.min(self.halves))

    @property
    def h_open_ui(self):
        return float(np.min(self.opening) / self.ui)

    @property
    def worst_way(self):
        return int(np.argmin(self.opening))


@dataclasses.dataclass
class IdealCodes:
    zero: np.ndarray           # field of the code whose threshold lies nearest the shorted input (mid)
    codes: np.ndarray          # fields nearest S(a, b) at mid + a h1 + b h2 and E at mid + h0
    targets: np.ndarray        # the thresholds aimed at, V


def branch(a, b):
    """The speculative comparator k of a way for previous decisions a = d[n-1], b = d[n-2]."""
    return 2 * (a == -1) + (b == -1)


def check(params):
    if not isinstance(params, ModelParams):
        raise ParamsError(f"the eye needs ModelParams, not {type(params).__name__}")
    params.check()
    if params.pulse_t is None or params.instants is None:
        raise ParamsError("the eye needs the pulse response and each way's sampling instant")
    if params.pulse_t.ndim != 1 or params.pulse_t.shape != params.pulse_v.shape or params.pulse_t.size < 2:
        raise ParamsError("the pulse response needs equal, one-dimensional times and values")
    if np.any(np.diff(params.pulse_t) <= 0) or not np.all(np.isfinite(params.pulse_v)):
        raise ParamsError("the pulse response's times must increase and its values be finite")
    if params.instants.shape != (NWAY,) or not np.all(np.isfinite(params.instants)):
        raise ParamsError("each of the four ways needs its sampling instant")


def thresholds(params, fields):
    """Each comparator's threshold at its code's field, V."""
    try:
        fields = codes.check(fields)
    except codes.CodeError as error:
        raise ParamsError(f"the eye needs 20 code fields: {error}") from None
    if fields.shape != (NSLICE,):
        raise ParamsError(f"the eye needs 20 code fields, not {fields.size}")
    return params.threshold(np.arange(NSLICE), fields)


def cursors_at(params, way, phase):
    """The cursors of a way's table, FIRST_CURSOR on, sampled `phase` after its instant
    from the pulse response: h[j] is cursor FIRST_CURSOR + j."""
    k = FIRST_CURSOR + np.arange(params.cursors.shape[1])
    when = params.instants[way] + phase + k * params.ui
    if when[0] < params.pulse_t[0] or when[-1] > params.pulse_t[-1]:
        raise ParamsError(f"the pulse response does not reach cursors {k[0]} to {k[-1]} at {phase * 1e12:.2f} ps")
    return np.interp(when, params.pulse_t, params.pulse_v)


def move(p, shift):
    """A distribution on a grid moved by `shift` grid steps, a fraction split between
    the two nearest points."""
    whole = int(np.floor(shift))
    part = shift - whole
    out = np.zeros_like(p)
    for offset, weight in ((whole, 1 - part), (whole + 1, part)):
        if offset >= 0:
            out[offset:] += weight * p[:p.size - offset]
        else:
            out[:offset] += weight * p[-offset:]
    return out


def isi_distribution(rest, step=VOLTAGE_STEP):
    """The distribution of sum_k d_k h_k over the cursors `rest`, each d_k = +-1
    with equal probability: (values, probabilities) on a grid of `step`."""
    half = int(np.ceil(np.sum(np.abs(rest)) / step)) + 2
    p = np.zeros(2 * half + 1)
    p[half] = 1.0
    for h in rest:
        p = (move(p, h / step) + move(p, -h / step)) / 2
    return step * np.arange(-half, half + 1), p


def below(values, p, limit, sigma, inclusive=False):
    """P(v + n < limit) for v distributed as (values, p) and n Gaussian of sigma;
    without noise, `inclusive` counts v = limit in."""
    if sigma > 0:
        return float(p @ ndtr((limit - values) / sigma))
    return float(p[values <= limit].sum() if inclusive else p[values < limit].sum())


def patterns(params, way, phase, threshold):
    """For each pattern (d0, a, b) of a way at a phase: its level, the threshold of the
    branch a and b choose, and the distribution of the remaining ISI."""
    h = cursors_at(params, way, phase)
    main = {k: h[k - FIRST_CURSOR] for k in (0, 1, 2)}
    rest = np.delete(h, [k - FIRST_CURSOR for k in (0, 1, 2)])
    values, p = isi_distribution(rest)
    out = []
    for d0, a, b in itertools.product((1, -1), repeat=3):
        level = params.mid + d0 * main[0] + a * main[1] + b * main[2]
        out.append((d0, level, threshold[way * NCMP + branch(a, b)]))
    return out, values, p


def error_probability(params, way, phase, threshold):
    """A way's error probability at a phase without jitter, over the eight patterns
    (d0, a, b) equally likely, each against the threshold of its branch. A level
    at its threshold decides 0."""
    cases, values, p = patterns(params, way, phase, threshold)
    total = 0.0
    for d0, level, limit in cases:
        if d0 > 0:
            total += below(values, p, limit - level, params.noise_rms, inclusive=True)
        else:
            total += below(-values, p, level - limit, params.noise_rms)
    return total / len(cases)


def jitter_kernel(sigma=JITTER, step=PHASE_STEP):
    """Probabilities of the jitter falling in each phase step, out to JITTER_SPAN sigma."""
    reach = int(np.ceil(JITTER_SPAN * sigma / step))
    edges = (np.arange(-reach, reach + 2) - 0.5) * step
    kernel = np.diff(ndtr(edges / sigma))
    return kernel / kernel.sum(), reach


def bathtub(params, threshold, way, phases):
    """Error probability against sampling phase, jitter included."""
    kernel, reach = jitter_kernel()
    wide = phases[0] + PHASE_STEP * np.arange(-reach, len(phases) + reach)
    raw = np.array([error_probability(params, way, phase, threshold) for phase in wide])
    return np.convolve(raw, kernel[::-1], mode="valid")


def opening(phases, errors, target=TARGET):
    """The width around phase 0 over which errors stay below target, within the
    phases given; the crossings are interpolated on a log scale."""
    center = int(np.argmin(np.abs(phases)))
    if not errors[center] < target:
        return 0.0
    logs = np.log(np.maximum(errors, 1e-300))
    ends = []
    for direction in (-1, 1):
        i = center
        while 0 <= i + direction < len(phases) and errors[i + direction] < target:
            i += direction
        j = i + direction
        if not 0 <= j < len(phases):
            ends.append(phases[i])
            continue
        share = (np.log(target) - logs[i]) / (logs[j] - logs[i])
        ends.append(phases[i] + share * (phases[j] - phases[i]))
    return float(ends[1] - ends[0])


def eye_halves(params, threshold, way, target=TARGET):
    """A way's worst 1 over its threshold and worst 0 under it (V) at the bench phase:
    the margin that the ones (zeros) fall short of with probability `target`, each
    against the threshold of its branch, noise and jitter included."""
    kernel, reach = jitter_kernel()
    phases = PHASE_STEP * np.arange(-reach, reach + 1)
    spread = [patterns(params, way, phase, threshold) for phase in phases]

    def crossing(side, margin):
        total = 0.0
        for weight, (cases, values, p) in zip(kernel, spread):
            for d0, level, limit in cases:
                if d0 == side:
                    distance = side * (level - limit)
                    total += weight * below(side * values, p, margin - distance, params.noise_rms)
        return total / 4

    halves = []
    for side in (1, -1):
        low, high = -0.5, 0.5
        for _ in range(32):
            middle = (low + high) / 2
            low, high = (middle, high) if crossing(side, middle) <= target else (low, middle)
        halves.append(low)
    return np.array(halves)


def statistical_eye(params, fields):
    """Bathtub of each way against the phase from the bench phase, the opening at
    TARGET around it and each way's eye halves there, with the trained codes."""
    check(params)
    threshold = thresholds(params, fields)
    count = int(round(params.ui / 2 / PHASE_STEP))
    phases = PHASE_STEP * np.arange(-count, count + 1)
    tubs = np.array([bathtub(params, threshold, way, phases) for way in range(NWAY)])
    widths = np.array([opening(phases, tub) for tub in tubs])
    halves = np.array([eye_halves(params, threshold, way) for way in range(NWAY)])
    return Eye(phases, tubs, widths, halves, params.ui)


def eye_height(params, threshold):
    """The eye height at TARGET, as Eye.height, at the bench phase with thresholds
    given in volts."""
    check(params)
    threshold = np.asarray(threshold, float)
    if threshold.shape != (NSLICE,) or not np.all(np.isfinite(threshold)):
        raise ParamsError("the eye needs 20 finite thresholds, V")
    return float(min(np.min(eye_halves(params, threshold, way)) for way in range(NWAY)))


def levels(params, bits, first, stop):
    """The noiseless level at the bank at each UI n in [first, stop) for a bit
    sequence, each way from its own cursors. Before the first bit and after the
    last the transmitter holds them."""
    params.check()
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ParamsError("bits must be a non-empty sequence of 0 and 1")
    if not 0 <= first < stop <= bits.size:
        raise ParamsError(f"UIs {first} to {stop} lie outside the {bits.size} bits")
    d = 2.0 * bits - 1
    k = FIRST_CURSOR + np.arange(params.cursors.shape[1])
    out = np.empty(stop - first)
    for n in range(first, stop):
        history = d[np.clip(n - k, 0, bits.size - 1)]
        out[n - first] = params.mid + params.cursors[n % NWAY] @ history
    return out


def ideal_codes(params):
    """The codes the equations give, as fields: each comparator's zero code at the
    shorted input (mid), S(a, b) at mid + a h1 + b h2 and E at mid + h0, each way its
    own cursors. A target past the end of reach is a CodeError."""
    params.check()
    targets = np.empty(NSLICE)
    for way in range(NWAY):
        h0, h1, h2 = (params.h(way, k) for k in (0, 1, 2))
        for a, b in itertools.product((1, -1), repeat=2):
            targets[way * NCMP + branch(a, b)] = params.mid + a * h1 + b * h2
        targets[way * NCMP + NCMP - 1] = params.mid + h0

    zero = codes.nearest((params.mid - params.offsets) / params.lsb, params.zero_step)
    nearest = codes.nearest((targets - params.offsets) / params.lsb, params.zero_step)
    return IdealCodes(zero, nearest, targets)
