# The reference's first readout remembers the warm-up's decision

**Seen.** With KLU in the bank decks the model at tt found the threshold's
sensitivity to delvtrand at -1.000 / +1.000 on the inp / inn device, where the
Sparse solver had given -1.008 / +0.992. The comparators' offsets moved by up to
0.28 mV, the zero code of w1k1 went from -1 to -2 and its trained code from -5 to
-6. Every counted decision of the model's three bank runs stayed the same.

**Cause.** In the second round of the reference search, the two slicers with
20 mV of delvtrand warm up 0.5 mV below their threshold, on a copy of their first
trial. Under Sparse that warm-up decided 0 and under KLU 1, as the first
evaluation after the operating point leans to 1. The comparator remembers the
trial before: after a 0 its first counted readout was 1.8 mV higher, 0.16 mV at
the input, and the readout search took that as the threshold's shift.

**Fix.** Not made with the solver change, since it moves the model's figures at
every corner. The warm-up of a readout round should sit well below the
threshold, so that its decision is a firm 0 under any solver and every counted
readout follows the same decision.
