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

**Fix.** Not in this revision. A step at the sign that mismatch cannot reverse needs
the pedestals fixed to their sides, below the sign switches, so that the sign swaps
only the code current, and a half unit always on the code side, so that -0 and +0
lie half an LSB either side of the offset and the step is one unit whatever the
pedestals do. The model's and the logic's code-to-threshold line would then run
through the half codes.
