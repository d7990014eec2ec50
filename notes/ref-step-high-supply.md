# The references' end steps pass 4 mV with slow transistors at the high supply

**Seen.** `make dac-ends` (one nominal reference on the whole bank's bias, the other
19 at +0, every searched trial after a forced 1) read the step from +62 to +63 at
4.48 mV at ss, −40 C and 0.735 V and 5.42 mV at ss, 105 C and 0.735 V, against the
4 mV row that tt, ss and ff meet. The `dac` bench runs ss at 0.665 V only, and the
crossed corners had taken slow transistors at −40 C with 0.665 V alone, so no run
had put slow transistors at the high supply.

**Cause.** `rx_bias` sets the unit from dV = 0.158·vdd − 0.057·cm, which rises about
1.3 times as fast as vdd: the comparator's threshold per unit of dV is a process
constant, 2.5 at ss against 2.0 to 2.2 at ff, and the supply is the share of the
bias that follows the process at CI's corners, where ss runs at 0.665 V and ff at
0.735 V. Slow transistors at 0.735 V take both, and +63 reaches 220 mV, where the
input pair's transconductance has fallen so far that the last step is 1.19 times
the mean one. At the other crossing the unit is least: fast transistors at 0.665 V
reach 153.7 mV at −40 C.

**Fix.** Not found. A stiffer comparator tail keeps the slope at +63 within 1.10 of
the mean step, but with today's bias the unit then spreads wider over the crossings;
a unit that tracks the process and not the supply needs a voltage in the bias that
is flat with supply and temperature, and a threshold-difference reference tried for
it drifted 5 % with temperature (runs/ref_dac/, attempts 9 to 11). The row stays on
the pending list.
