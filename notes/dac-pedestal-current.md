# The pedestal's current rose with the unit, and the characterisation stopped at ss

**Seen.** With the code units on their shared 650 Ω source resistor and `rx_bias`
sinking its replica's current through eight units instead of ten, the lane bench at
ss stopped in the model bench's characterisation of the comparator: at −32 its
decisions on one grid interleaved over 2.5 mV (0, 1, 0, 1, 0 between −106.4 and
−103.0 mV), more than the 2.0 mV taken as one crossing. The DAC before the change
interleaved over 1.7 mV on the same kind of grid at +-32.

**Cause.** The pedestal's units sit on their own resistors to vss and take the
unit's bias, which rose by a quarter with the eight-unit sink, so each side drew a
quarter more current at every code. The comparator's memory of its last decision
grew with it; the runs did not separate how.

**Fix.** 38 pedestal units a side (228 fins on 4.39 kΩ) in place of 48, the
pedestal's current back where it was. The same characterisation at ss, on a scratch
copy with 230 fins, interleaved over 0.8 mV at +-32 and finished, and the lane bench
at ss on 1c789b2 ran through (0 errors in 128 bits, margin 51.87 mV).
