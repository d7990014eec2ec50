"""Reference codes as the DACs take them: a sign and a magnitude, -0 included.

A code travels as its 7-bit field s * 64 + m (s = 1 for the negative side), never
as a signed integer, so that -0 (field 64) and +0 (field 0) stay apart. Along the
DAC's 128 levels, -63 is level 0, -0 level 63, +0 level 64 and +63 level 127. A
code's threshold lies position(field) LSB from the comparator's offset, the
midpoint between -0 and +0: +-(m + zero_step / 2), where zero_step is the DAC's
step from -0 to +0 in LSB (0 with the pedestals swapped by the sign, 1 with the
half unit on the code side).
"""

import numpy as np

CODE_MAX = 63
FIELDS = 128
NEGATIVE = 64


class CodeError(ValueError):
    """A code that is not a 7-bit sign-magnitude field, or past the end of reach."""


def check(fields):
    """The fields as an int array; CodeError unless every one is a whole number in 0..127."""
    array = np.asarray(fields)
    if array.dtype.kind == "f":
        if not np.all(np.isfinite(array)) or not np.all(array == np.round(array)):
            raise CodeError(f"code fields must be whole numbers: {array.tolist()}")
    elif array.dtype.kind not in "iu":
        raise CodeError(f"code fields must be integers, not {array.dtype}")
    array = array.astype(int)
    if np.any((array < 0) | (array >= FIELDS)):
        raise CodeError(f"code fields must lie in 0..127: {array.tolist()}")
    return array


def field(sign, magnitude):
    """The field of a sign (1 negative) and a magnitude 0..63."""
    sign, magnitude = np.asarray(sign, int), np.asarray(magnitude, int)
    if np.any((sign != 0) & (sign != 1)) or np.any((magnitude < 0) | (magnitude > CODE_MAX)):
        raise CodeError("a code is a sign of 0 or 1 and a magnitude of 0..63")
    return NEGATIVE * sign + magnitude


def sign(fields):
    return check(fields) >> 6


def magnitude(fields):
    return check(fields) & CODE_MAX


def level(fields):
    """Index along the DAC's 128 levels: -63 at 0, -0 at 63, +0 at 64, +63 at 127."""
    f = check(fields)
    return np.where(f & NEGATIVE, CODE_MAX - (f & CODE_MAX), NEGATIVE + (f & CODE_MAX))


def from_level(levels):
    """The field of a level index 0..127."""
    n = np.asarray(levels)
    if np.any((n < 0) | (n >= FIELDS)) or not np.all(n == np.round(n)):
        raise CodeError(f"levels must be whole numbers in 0..127: {np.asarray(levels).tolist()}")
    n = n.astype(int)
    return np.where(n >= NEGATIVE, n - NEGATIVE, NEGATIVE + CODE_MAX - n)


def position(fields, zero_step):
    """A code's threshold from the comparator's offset, in LSB."""
    f = check(fields)
    sides = np.where(f & NEGATIVE, -1.0, 1.0)
    return sides * ((f & CODE_MAX) + 0.5 * zero_step)


def nearest(steps, zero_step):
    """The field whose position lies nearest `steps` LSB from the offset; a tie
    takes the code farther from the offset. CodeError past +-63."""
    steps = np.asarray(steps, float)
    if not np.all(np.isfinite(steps)):
        raise CodeError("a target is NaN or infinite")
    magnitudes = np.floor(np.abs(steps) - 0.5 * zero_step + 0.5)
    magnitudes = np.maximum(magnitudes, 0).astype(int)
    if np.any(magnitudes > CODE_MAX):
        raise CodeError(f"end of reach: {np.max(np.abs(steps)):.1f} LSB needs a magnitude past {CODE_MAX}")
    return field(np.signbit(steps).astype(int), magnitudes)


def bits(code):
    """(s, m5..m0) of one field, as a DAC's pins take them."""
    f = int(check(code))
    return [f >> 6] + [(f >> b) & 1 for b in range(5, -1, -1)]


def text(code):
    """'+5', '-0', '-63': one field as it is written in tables."""
    f = int(check(code))
    return f"{'-' if f & NEGATIVE else '+'}{f & CODE_MAX}"


def from_text(written):
    """The field of a code written as text with its sign: '+5', '-0'."""
    written = str(written).strip()
    if len(written) < 2 or written[0] not in "+-" or not written[1:].isdigit():
        raise CodeError(f"a code is written with its sign, as +5 or -0: {written!r}")
    return int(field(int(written[0] == "-"), int(written[1:])))


def from_signed(values):
    """The fields of signed codes in -63..63, a float -0.0 taken as -0, as the benches
    that search thresholds at chosen codes hold them."""
    array = np.asarray(values)
    if array.dtype.kind == "f":
        if not np.all(np.isfinite(array)) or not np.all(array == np.round(array)):
            raise CodeError(f"signed codes must be whole numbers: {array.tolist()}")
        negative = np.signbit(array)
    elif array.dtype.kind in "iu":
        negative = array < 0
    else:
        raise CodeError(f"signed codes must be numbers, not {array.dtype}")
    magnitudes = np.abs(array)
    if np.any(magnitudes > CODE_MAX):
        raise CodeError(f"signed codes must lie in -63..63: {array.tolist()}")
    return field(negative.astype(int), magnitudes.astype(int))
