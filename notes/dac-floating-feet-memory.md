# Floating branch nodes gave the reference a memory

**Seen.** A rebuild with the branch switches at the sources, the feet left floating
when off, and one cascode over the whole array stepped 7.2 mV from 0 to 1 at tt
and compressed near full scale; its thresholds depended on the codes of earlier
evaluations.

**Cause.** A floating foot kept the charge of the last evaluation in which its
branch was on, and gave it back to the array the next time the branch turned on
or when the array's node fell. Pulling the off feet up to vdd instead made the
reference expansive, since the pull-ups then fed the array in proportion to the
number of off units.

**Fix.** No node of an off branch floats at the array: every source runs on its
own resistor and the switch is at the drain (spice/ref_dac7.sp).
