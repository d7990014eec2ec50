# The ctle bench's evaluating bank settled on the wrong side

**Seen.** The ctle bench at ff with 105 C and 0.665 V stopped with "20
comparators of the evaluating bank did not resolve". The latches had resolved,
but each high output sat at 0.48 V, under the bench's 0.8 vdd test. The bench
with the old calibration switch stopped in the same way.

**Cause.** A 10 kohm resistor from one output of each latch to the clock's
complement (0 V in evaluation) is meant to settle the latch with that output low.
At this corner the operating point took the other state. The latch held that
output high while the resistor drew 48 uA from it.

**Fix.** The resistors are 1 kohm. Holding an output high against 1 kohm would
take about 0.5 mA, more than the latch's 2-fin PMOS gives, so the operating point
finds the intended state, in which the resistor carries no current. At tt, ss
and ff every boost, gain and compression figure moved by 0.0003 dB or less. At
ff with 105 C and 0.665 V the bank resolves and the bench gives its figures.
