# Speculative thresholds 3 LSB off with the model's noise

**Seen.** With 3.0 mV rms of noise at a decision, the model bench's figure at tt
(comparator and CTLE together, the CTLE's output noise integrated to 100 GHz), the
logic bench's case of a 1010 at the far end through the working short trained, but
one speculative threshold landed 2.98 LSB from its midpoint against the 2.5 LSB
that calibration, rounding and dither may take together. At 2.3 mV every case had
passed.

**Cause.** The calibration search took the upper of its last two codes as the zero
code, so every zero carried 0 to 1 LSB of residual, more once noise moved a vote,
and T subtracted the error comparator's own. ss_adapt also rounded each level
before rounding T, which raised every S threshold by about a quarter of a step on
average.

**Fix.** After the search, `offset_cal` counts the ones in 32 decisions at each of
the last two codes and keeps the nearer one, so the residual lies within half a
step. `ss_adapt` keeps each level's mean to a sixteenth of a code and rounds T
once. The worst S threshold over the bench's cases is now 1.61 LSB.
