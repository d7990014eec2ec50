# The comparator's memory grows with the reference's code

**Seen.** On the rebuilt DAC the direct `dac` bench at tt found carry steps from
1.0 to 5.3 mV where most carries stepped 3.1 to 3.2 mV, and a memory band of
2.4 mV at +63. A staircase with each level held for two trials gave decisions that
alternate over 0.5 mV at code 0 and about 1.5 to 2 mV at code 32; the DAC of
c312404 at code 32 showed none. The DAC's internal nodes (xp, xn, zp, zn, xm, xmd
and the segment drains) came back to within 0.3 mV of each other before each
evaluation whatever the decision before, and 1 uF on vbn_dac and vcas changed
nothing.

**Cause.** Not found in the DAC's nodes. A plain bisection lands anywhere inside
the band, so two searches of a carry that take different paths can part by up to
twice its width.

**Fix.** The `dac` bench searches every carry code after a trial forced to 1, so
that both codes of a carry are read with the same last decision, at twice the run
length (model/dac.py). The band itself is printed from the pair of forced searches
at +63.

A first try forced each carry's trials 5 mV past the loop's level, as the memory
pair did: at ss a forced trial still turned, since a search's first levels lie up
to its 8 to 12 mV half-width from the threshold, and the bench stopped. The force is
25 mV (model/sar.py).
