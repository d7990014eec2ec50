"""One reference DAC's settled current at both codes of every carry:
`python -m model.dac_static`, the quick check that the DAC's current moves with
its code (the fault dac_bit4_units). The thresholds themselves come from the
`dac` bench; a settled current misses the charge of an evaluation's end."""

import re
import sys

import numpy as np

from . import blocks, spicerun
from .dac import CARRIES, label, word
from .measure import MeasureError

LEVEL = 0.6                    # of vdd, dp and dn held while the current is read
LOADED = 300e-12               # the code latches load in this first precharge
WINDOW = (1.5e-9, 2.0e-9)      # evaluation, where the current is averaged


def carry_codes():
    """(lower, upper) words of every carry on both sides, -1 to -0 and +0 to +1 included."""
    pairs = []
    for a, b in CARRIES:
        pairs.append((word(0, a), word(0, b)))
        pairs.append((word(1, b), word(1, a)))
    return pairs


def bits_of(code):
    return [(code >> 6) & 1] + [(code >> b) & 1 for b in range(5, -1, -1)]


def deck(corner, codes):
    lines = [spicerun.preamble(corner, "dac static", levels=[]), ".options rshunt=1e9", ".options klu",
             "Vdd vdd_ip 0 {vdd}", *blocks.bias_lines(),
             f"Vclk clk 0 PULSE(0 {{vdd}} {LOADED:.3g} 15p 15p 10n 20n)", "Vld ld 0 {vdd}",
             f"Vlevel level 0 {{{LEVEL}*vdd}}"]
    for i, code in enumerate(codes):
        nets = []
        for name, bit in zip(("s", "m5", "m4", "m3", "m2", "m1", "m0"), bits_of(code)):
            nets.append("vdd_ip" if bit else "0")
        lines += [f"Vp{i} level p{i} 0", f"Vn{i} level n{i} 0",
                  f"Xd{i} p{i} n{i} clk ld {' '.join(nets)} vbn_dac vcas vdd_ip 0 ref_dac7"]
    lines += [f".tran 5p {WINDOW[1]:.3g} 0 5p", ".control", "run"]
    lines += [f"meas tran dac{side}{i} avg i(v{side}{i}) from={WINDOW[0]:.3g} to={WINDOW[1]:.3g}"
              for i in range(len(codes)) for side in "pn"]
    lines += [*spicerun.ENDING, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(text, count):
    """Each DAC's differential current, dp's less dn's, from the log."""
    found = dict(re.findall(r"(?m)^dac([pn]\d+)\s*=\s*(\S+)", text))
    try:
        return np.array([float(found[f"p{i}"]) - float(found[f"n{i}"]) for i in range(count)])
    except (KeyError, ValueError):
        raise MeasureError(f"the log holds {len(found)} of {2 * count} currents, or one that is not a number") from None


def reversals(pairs, current):
    """The carries whose current moves against the code, the direction taken from
    -63 to +63. current maps each word to its differential current."""
    direction = np.sign(current[word(0, 63)] - current[word(1, 63)])
    if direction == 0:
        raise MeasureError("the current at +63 equals that at -63")
    return [(low, high) for low, high in pairs if direction * (current[high] - current[low]) <= 0]


def main():
    corner = spicerun.corner_from_env()
    pairs = carry_codes()
    codes = sorted({code for pair in pairs for code in pair})
    text, cpu = spicerun.run(corner, "dac_static", deck(corner, codes))
    current = dict(zip(codes, read_currents(text, len(codes))))
    unit = abs(current[word(0, 63)] - current[word(1, 63)]) / 126
    print(f"dac_static at corner {corner.name}: one ref_dac7, dp and dn held at {LEVEL} vdd, current averaged "
          f"over {WINDOW[0] * 1e9:.1f} to {WINDOW[1] * 1e9:.1f} ns of an evaluation")
    direction = np.sign(current[word(0, 63)] - current[word(1, 63)])
    for low, high in pairs:
        print(f"  {label(low):>4} to {label(high):>4}: {direction * (current[high] - current[low]) / unit:+.3f} units")
    fallen = reversals(pairs, current)
    print(f"unit = {unit * 1e6:.4f} uA")
    print(f"reversals = {len(fallen)}")
    print(f"cpu_s = {cpu:.1f}")
    if fallen:
        print("the DAC's current falls from " + ", ".join(f"{label(a)} to {label(b)}" for a, b in fallen))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError) as error:
        print(f"dac_static failed: {error}", file=sys.stderr)
        sys.exit(2)
