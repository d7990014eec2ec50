# The lane deck stopped at tt with the DAC's latch nodes floating

**Seen.** With the rebuilt DAC the tt lane deck ran 21 Newton iterations a time
point and stopped at 3.59 ns with "Timestep too small" at vlo#branch, after
singular-matrix warnings on nodes inside the DACs and code_sync; the retry at a
1 ps step went on from the start. The same deck cut to 4.2 ns ran 3.3 iterations
a point with `rshunt=1e9`, and also with code_load held high.

**Cause.** Once code_load falls, each DAC's latch nodes and its enable float
between loads, held by junctions alone. With 1 Tohm as their only conductance to
ground the matrix was near singular on them.

**Fix.** The lane deck takes `.options rshunt=1e9` as the bank's decks do: 0.7 nA
at most on a node, against tens of microamperes in the DAC (model/lane.py).
