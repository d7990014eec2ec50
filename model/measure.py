"""Measurements of the lane: reading ngspice's output, crossings, sampling at
capture instants, PRBS7 and its sync, errors, margin, energy and code bits.

Each function raises MeasureError on an input it can't judge (missing, empty,
garbled, NaN, outside the run); nothing here returns a silent zero.
"""

import math
import re
from pathlib import Path

import numpy as np

from . import codes


class MeasureError(RuntimeError):
    """A measurement that could not be made from what it was given."""


# ---- ngspice output ---------------------------------------------------------------

# Lines of an ngspice log that make a run worthless. ngspice can abort a run and
# still exit 0, so the log is read, never the exit code alone.
_FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open|doAnalyses: .*failed", re.M)


def check_log(text, done_marker="lane-run-complete"):
    """Raise unless the log shows a finished run: no error line, and the marker echoed at its end."""
    if not text or not text.strip():
        raise MeasureError("the ngspice log is empty")
    found = _FATAL.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0]
        raise MeasureError(f"ngspice reported: {line.strip()[:160]}")
    if done_marker not in text:
        raise MeasureError(f"the ngspice log has no '{done_marker}': the run stopped before its end")
    return True


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file of len(names) vectors on one time axis.

    wrdata writes a time column before each vector. Returns (t, {name: values}).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, not {2 * len(names)} for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


# ---- time and level ---------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings need two equal arrays of two points or more")
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def sample(t, v, instants):
    """The values of v at the given instants (linear interpolation); each must lie inside the run."""
    t, v, instants = np.asarray(t, float), np.asarray(v, float), np.atleast_1d(np.asarray(instants, float))
    if instants.size == 0:
        raise MeasureError("no instant to sample at")
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise MeasureError(f"a sampling instant lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return np.interp(instants, t, v)


def to_bits(values, vdd, band=0.25):
    """Logic levels of sampled lines. A value within band*vdd of mid-rail is unsettled.

    Returns (bits, unsettled): bits as 0/1 (an unsettled value reads as its nearer
    rail) and a boolean mask of the unsettled ones.
    """
    values = np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sampled line is NaN")
    bits = (values > vdd / 2).astype(np.uint8)
    unsettled = np.abs(values - vdd / 2) < band * vdd
    return bits, unsettled


def transitions(t, v, vdd):
    """Times at which a logic line crosses mid-rail, either way, sorted."""
    return np.sort(np.concatenate([crossings(t, v, vdd / 2, "rise"), crossings(t, v, vdd / 2, "fall")]))


def capture_slack(change_times, instants):
    """For capture instants and the times at which any captured line changed:
    (setup, hold) worst over the instants: the least time from the last change to
    an instant, and from an instant to the next change. No change on a side gives inf."""
    changes = np.sort(np.asarray(change_times, float))
    instants = np.atleast_1d(np.asarray(instants, float))
    if instants.size == 0:
        raise MeasureError("no capture instant")
    setup, hold = math.inf, math.inf
    for when in instants:
        before = changes[changes <= when]
        after = changes[changes > when]
        if before.size:
            setup = min(setup, when - before[-1])
        if after.size:
            hold = min(hold, after[0] - when)
    return setup, hold


# ---- the pattern ------------------------------------------------------------------

def prbs7(n, state=0x7F):
    """n bits of PRBS7, x^7 + x^6 + 1, from a non-zero 7-bit state (Fibonacci form)."""
    if not 0 < state < 128:
        raise MeasureError("a PRBS7 state is 7 bits and not zero")
    out = np.empty(n, np.uint8)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out[k] = bit
        state = ((state << 1) | bit) & 0x7F
    return out


def sync_lag(received, sent, start, span=7):
    """The lag L such that received[start + i] = sent[start + i - L], found from the
    `span` bits at start (PRBS7 is fixed by any 7 bits in a row). Raises if none fits."""
    received, sent = np.asarray(received, np.uint8), np.asarray(sent, np.uint8)
    if start + span > received.size:
        raise MeasureError("too few received bits to sync on")
    window = received[start:start + span]
    fits = [lag for lag in range(0, start + 1)
            if start - lag + span <= sent.size and np.array_equal(sent[start - lag:start - lag + span], window)]
    if not fits:
        raise MeasureError("the received bits match no stretch of the sent pattern: no sync")
    return fits[0]


def count_errors(received, sent, lag, start):
    """Errors and bits compared from received[start] on, against sent shifted by lag."""
    received, sent = np.asarray(received, np.uint8), np.asarray(sent, np.uint8)
    if lag < 0 or start < lag:
        raise MeasureError("the compared stretch starts before the pattern")
    stop = min(received.size, sent.size + lag)
    if stop <= start:
        raise MeasureError("nothing left to compare after the sync")
    got = received[start:stop]
    want = sent[start - lag:stop - lag]
    return int(np.count_nonzero(got != want)), int(got.size)


# ---- margin, energy and codes -------------------------------------------------------

def worst_margin(signal, thresholds, bits):
    """Vertical margin: for each bit, the sampled signal's distance past the threshold
    of the comparator that decided it, positive when on the side of the bit sent.
    Returns (worst margin, index of the worst bit)."""
    signal, thresholds = np.asarray(signal, float), np.asarray(thresholds, float)
    bits = np.asarray(bits)
    if not (signal.shape == thresholds.shape == bits.shape) or signal.size == 0:
        raise MeasureError("margin needs equal, non-empty arrays of signal, threshold and bit")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(thresholds)):
        raise MeasureError("a signal or threshold is NaN")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    margins = np.where(bits == 1, 1.0, -1.0) * (signal - thresholds)
    worst = int(np.argmin(margins))
    return float(margins[worst]), worst


def energy_per_bit(t, supply_current, vdd, t0, t1, bit_rate):
    """Energy per bit in joules from a supply's branch current over [t0, t1].

    ngspice gives a voltage source's current flowing into its + node from the
    circuit, so a supply that delivers power shows a negative current.
    """
    t, i = np.asarray(t, float), np.asarray(supply_current, float)
    if not t0 < t1 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError("the energy window lies outside the run or is empty")
    if not np.all(np.isfinite(i)):
        raise MeasureError("the supply current is NaN")
    grid = np.linspace(t0, t1, max(2, int((t1 - t0) / 1e-13) + 1))
    delivered = -np.interp(grid, t, i)
    power = vdd * np.trapezoid(delivered, grid) / (t1 - t0)
    if power <= 0:
        raise MeasureError(f"the supply delivered no power ({power:.3g} W): wrong source or sign")
    return power / bit_rate


def code_bits(code):
    """(s, m5..m0) of a signed code in -63..63; s = 1 for a negative code."""
    if not -63 <= code <= 63:
        raise MeasureError(f"code {code} is outside -63..63")
    return codes.bits(codes.from_signed(code))


def eye_halves(signal, thresholds, bits, ways, nway=4):
    """Each way's two eye halves: the worst 1 over its threshold and the worst 0
    under it, positive when open. Returns an array (nway, 2): column 0 the 1s,
    column 1 the 0s."""
    signal, thresholds = np.asarray(signal, float), np.asarray(thresholds, float)
    bits, ways = np.asarray(bits), np.asarray(ways)
    if not (signal.shape == thresholds.shape == bits.shape == ways.shape) or signal.size == 0:
        raise MeasureError("eye halves need equal, non-empty arrays of signal, threshold, bit and way")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(thresholds)):
        raise MeasureError("a signal or threshold is NaN")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    halves = np.empty((nway, 2))
    for w in range(nway):
        for column, bit, sign in ((0, 1, 1.0), (1, 0, -1.0)):
            mine = (ways == w) & (bits == bit)
            if not mine.any():
                raise MeasureError(f"way {w} has no {bit} among the compared bits")
            halves[w, column] = np.min(sign * (signal[mine] - thresholds[mine]))
    return halves


def eye_error_pct(model, lane):
    """The largest error of the model's eye halves against the lane's, in percent of the lane's."""
    model, lane = np.asarray(model, float), np.asarray(lane, float)
    if model.shape != lane.shape or model.size == 0:
        raise MeasureError("the model's and the lane's eye halves differ in shape")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(lane)):
        raise MeasureError("an eye half is NaN")
    if np.any(lane <= 0):
        raise MeasureError("a lane eye half is closed: no error in percent of it")
    return float(np.max(np.abs(model - lane) / lane) * 100)
