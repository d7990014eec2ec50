# Under the DAC's own mismatch the references reverse from -0 to +0

**Seen.** `make dac-full` at tt (the DAC of eaf4e91) searched every carry of all 20
comparators as drawn and with delvtrand on every device of each ref_dac7 at
18.4 mV / sqrt(nfin), three seeds. As drawn no step reversed and the largest was
3.87 mV. Under mismatch 6 of the 20 reversed at each seed, all of them from -0 to
+0, down to -3.87 mV, and the largest step was 6.19 mV, also at -0 to +0. The other
carries held their sign; the largest of them was 4.65 mV (+47 to +48). A scratch
operating-point Monte Carlo of the DAC alone had looked only at the magnitude
carries and found none reversed at 3.25 sigma.

**Cause.** At a code of magnitude 0 the only current difference between the sides
is that of the two 48-unit pedestals, the code side's on xm and the dummy's on xmd,
and the sign bit swaps which of them reaches dp. The step from -0 to +0 is then twice
the pedestals' difference plus what the array adds as drawn (1.0 to 1.3 mV). The
pedestals' difference, with the cascodes, sign switches and steering of each side,
is about half a unit of sigma, so the step's sigma is about one LSB, and about a
third of the references reverse there.

**Fix.** Built and run on the branch `dac-half-unit` (37b875b), not in this
revision. The pedestals are fixed to their sides, on zp and zn below the cascodes,
so that the sign switches swap only the code's current, and a half unit (3 fins on
334 kOhm) always sits on the code side: -0 and +0 then lie half an LSB either side
of the offset, the pedestals' difference is an offset of the comparator, and the
step at the sign is one unit, of the half unit's own matching. There make dac-full
at tt found no reversal in any of the 60 references of three seeds, and -0 to +0
stepped 2.88 mV as drawn.

A first cut also took out the dummy node xmd with its sign switches and junction
load: at tt the comparator then read -0 and +0 more than 16 mV apart, both
searches at their brackets' ends, because xm's junctions then swap sides with no
counterpart. xmd stays, with 82 fins of junctions (the drain switches' 79 and the
half unit's 3).

What keeps it out: the codes then run along a line of 128 levels with -0 a step
under +0, and the logic computes its S codes from the error comparator's levels in
sign-magnitude values, whose line runs through 0. On that branch's CI its S codes
lay up to 2.63 LSB from their targets (logic bench, 5 of 19 cases failed against
2.5 LSB) and the lane's margins fell by 3 to 6 mV. The logic (ss_adapt's and
offset_cal's conversions) and the model's codes have to count along the DAC's 128
levels, -0 included, before the DAC can land.
