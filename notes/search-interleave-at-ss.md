# The lane's threshold search ran to its last grid at ss

**Seen.** At ss the lane's search at the trained codes took four grids of the
20-comparator bank where two were planned, about 6 CPU-minutes more a run.

**Cause.** Near its threshold a comparator's decisions interleave over about
0.6 mV at ss, since it remembers its previous trial. The search widens its band
to cover the interleaving, so the band never fell under the 0.35 mV resolution
and the search went on to its limit of grids.

**Fix.** The lane asks for 1 mV (`model/lane.py`, `SEARCH_RESOLUTION`): one
coarse grid of 2 mV steps about the model's prediction and one fine grid of
0.2 mV steps, the threshold taken at the middle of the band. The margin and the
model's agreement need no finer threshold.
