# A 2 ps step in the lane's deck changed error-comparator decisions

**Seen.** The lane's deck at a largest step of 2 ps against 1.5 ps, on the same
codes and thresholds (`make lane_step`, doc/lane_step.md), took 16 to 18 % fewer
time points and 13 to 14 % fewer Newton iterations, and no data bit changed. But
error-comparator decisions differed at tt (w0k4 at UI 76, w3k4 at UI 123) and at
ff (three), the eye halves moved by 0.100 / 0.121 / 0.121 mV at tt / ss / ff and
the margin by 0.111 mV at ff. The same deck at 1 ps gave every decision of 1.5 ps,
with the eye halves within 0.073 mV.

**Cause.** An error comparator sits at the data level by design, so some of its
inputs fall within a millivolt of its threshold, where the decision follows the
fine timing of the integration. At those two UIs the bank's input differed by only
0.03 mV between the runs. The 2 ps step is coarser than the deck's levels allow,
while 1.5 ps agrees with 1 ps.

**Fix.** The lane keeps its 1.5 ps step (`TSTEP_LINE`). `make lane_step` repeats
the comparison on a changed design.
