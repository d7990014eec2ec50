# A zero code read before calibration reached it was unknown

**Seen.** After the zero codes lost their reset (to save cells), the reset test
counted 56 unknown output bits: it reads ZERO[7] after a calibration that fails
at an earlier comparator, and `prdata` carried the unwritten register.

**Cause.** A zero code is written only when its comparator passes; until then its
flip-flops hold whatever they powered up with.

**Fix.** `offset_cal` keeps a bit a comparator, set when its zero is written and
cleared with the engine, and `rx_regs` reads ZERO[i] as +0 until that bit is set.
