# NMOS steering moved the neighbours' references through the way's clock

**Seen.** With the array steered into dp and dn by NMOS switches on the way's clock
(a pedestal of 48 units in place), a comparator's threshold moved by 3.5 to 4.5 mV
at tt when the other four comparators of its way changed code, and 15 to 16
stepped 5.2 mV. Each slicer on a clock buffer of its own removed the dependence on
the neighbours.

**Cause.** The steering gates drew a charge from the way's shared 4 GHz clock that
followed the current they carried, so the clock's edge, and with it the
integration window of every comparator in the way, moved with the way's codes.
The step per code is sensitive to the clock's edge rate.

**Fix.** The steering is a transmission gate a side, its pmos half on the DAC's own
clock complement, so that the charge drawn from the way's clock no longer follows
the code (spice/ref_dac7.sp). With it the move stayed under the 2 mV resolution of
the same staircase at tt, and 0.5 mV with all 16 neighbours taken from 0 to +63
(scratch staircase at code 32, tt).
