"""The model's parameters at one corner, as block simulations give them.

A level at way w's sampling instant is mid + sum_k h[w, k] d[n - k], with d = +-1
and k from FIRST_CURSOR on. Comparator i = 5 w + k decides 1 when the level plus
its noise lies above threshold(i, field) for its code's 7-bit field.
"""

import dataclasses
import json
import numbers
from pathlib import Path

import numpy as np

from . import codes

NWAY, NCMP = 4, 5
NSLICE = NWAY * NCMP
FIRST_CURSOR = -1
UI = 62.5e-12


class ParamsError(ValueError):
    """Parameters that are missing, garbled or out of their physical range."""


@dataclasses.dataclass
class ModelParams:
    corner: str
    cursors: np.ndarray          # (4, K) volts, cursor FIRST_CURSOR + j in column j, each way at its own instant
    mid: float                   # front end's offset at the bank, volts
    offsets: np.ndarray          # (20,) threshold midway between -0 and +0, volts
    lsb: np.ndarray              # (20,) threshold step per code, volts
    noise_rms: float             # comparator and CTLE noise together, volts rms at the bank
    settle: float = 1.0e-9       # a code's threshold lies between old and new for this long, seconds
    cal_leak: float = 0.0        # share of the far end's signal left at the bank with the input short on
    ui: float = UI
    pulse_t: np.ndarray | None = None    # mean full-swing pulse response: time from the main cursor, seconds
    pulse_v: np.ndarray | None = None    # and its value, volts (d = +-1 convention)
    instants: np.ndarray | None = None   # (4,) each way's sampling instant against the bench phase, seconds
    zero_step: float = 0.0       # LSB from -0 to +0: 0 with the pedestals swapped by the sign, 1 for the half-unit DAC

    def __post_init__(self):
        self.cursors = np.atleast_2d(np.asarray(self.cursors, float))
        self.offsets = np.asarray(self.offsets, float)
        self.lsb = np.asarray(self.lsb, float)
        for name in ("pulse_t", "pulse_v", "instants"):
            value = getattr(self, name)
            if value is not None:
                setattr(self, name, np.asarray(value, float))
        self.check()

    def check(self):
        if self.cursors.shape[0] != NWAY or self.cursors.shape[1] < 3 - FIRST_CURSOR:
            raise ParamsError(f"cursors must be (4, K) with K >= {3 - FIRST_CURSOR}, not {self.cursors.shape}")
        if self.offsets.shape != (NSLICE,) or self.lsb.shape != (NSLICE,):
            raise ParamsError("offsets and lsb need one value for each of the 20 comparators")
        arrays = [self.cursors, self.offsets, self.lsb]
        if not all(np.all(np.isfinite(a)) for a in arrays) or not np.isfinite(self.mid):
            raise ParamsError("a parameter is NaN or infinite")
        if not np.all(self.lsb > 0):
            raise ParamsError("every comparator's step must be positive")
        if not self.noise_rms >= 0 or not self.settle >= 0 or not 0 <= self.cal_leak <= 1:
            raise ParamsError("noise, settling and leakage must be non-negative (leakage at most 1)")
        if not isinstance(self.zero_step, numbers.Real) or not 0 <= self.zero_step <= 1:
            raise ParamsError(f"the step from -0 to +0 must lie within 0..1 LSB, not {self.zero_step}")
        if (self.pulse_t is None) != (self.pulse_v is None):
            raise ParamsError("the pulse response needs both its times and its values")

    def h(self, way, k):
        """Cursor k of way `way`, volts."""
        return float(self.cursors[way, k - FIRST_CURSOR])

    def threshold(self, i, field):
        """Comparator i's threshold at a code's field, volts."""
        return self.offsets[i] + self.lsb[i] * codes.position(field, self.zero_step)

    def to_json(self, path):
        data = {}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            data[field.name] = value.tolist() if isinstance(value, np.ndarray) else value
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParamsError(f"no parameter file {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path} is garbled: {error}") from None
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ParamsError(f"{path}: unknown parameters {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParamsError(f"{path}: {error}") from None
