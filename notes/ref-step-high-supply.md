# The references' end steps pass 4 mV with slow transistors at the high supply

**Seen.** `make dac-ends` (one nominal reference on the whole bank's bias, the other
19 at +0, every searched trial after a forced 1) read the step from +62 to +63 at
4.48 mV at ss, −40 C and 0.735 V and 5.42 mV at ss, 105 C and 0.735 V, against the
4 mV row that tt, ss and ff meet. The `dac` bench runs ss at 0.665 V only, and the
crossed corners had taken slow transistors at −40 C with 0.665 V alone, so no run
had put slow transistors at the high supply.

**Cause.** Two things add. `rx_bias` sets the unit from dV = 0.158·vdd − 0.057·cm,
which rises about 1.3 times as fast as vdd so as to follow the process at CI's
corners, where ss runs at 0.665 V and ff at 0.735 V; slow transistors at 0.735 V take
both, and +63 reaches 220 mV. There the input pair's transconductance has fallen
with the steering, so each unit of a linear current DAC costs more input: the last
steps were 1.2 to 1.3 times the mean one.

**Fix.** The code units' resistors meet on one node 650 Ω above vss (`ref_dac7`), so
the code current bends under full scale as the pair's gain does; `rx_bias` sinks its
replica's current through eight units instead of ten to keep ±63 where it was, and
the pedestal has 38 units a side to keep its current (notes/dac-pedestal-current.md).
`make dac-ends` on 1c789b2 reads 3.96 mV at −40 C and 3.97 mV at 105 C, and the reach
with fast transistors at 0.665 V is 157.2 / 168.7 mV; the `dac` bench meets its rows
at tt, ss and ff with INL 0.49 / 0.92 / 1.37 LSB (runs/ref_dac/, attempt 12). The
margin to 4 mV at the crossing is under the bench's repeatability at ss.
