# One gain from +-63 misplaces the mid codes by over a step

**Seen.** With each comparator's gain taken from its thresholds at 0 and +-63 and
the DAC's current from the `.dc` sweep, the thresholds at +-16, +-32 and +-48 that
bisection found directly at tt lay 2.3 to 4.7 mV nearer zero than that line in the
current, for all 20 comparators. The INL read from that line was +0.6 LSB at +32,
where the thresholds found gave -0.75 LSB.

**Cause.** The two curves bend opposite ways. The DAC's differential current is
compressive (a step of 1.036 units at code 1 and 0.961 at code 63, as its stacked
units lose headroom on the shared drain node). The comparator's threshold against
injected current is expansive, 3.5 to 3.7 % less threshold per ampere at 16 and 32
than at 63. Together they leave the threshold against code closer to straight than
either.

**Fix.** The `dac` bench also searches +-32 and fits each side with odd terms in the
current (x and x cubed) through the zero, 32 and 63. At tt that curve lands within
1.0 mV of the thresholds found at +-16 and +-48. It costs two runs of the bank,
12 trials, 2.5 to 3.8 CPU-minutes a corner (tt to ff).
