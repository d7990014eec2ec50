# The model's reference search forgot the side an earlier grid decided

**Seen.** With the rebuilt DAC the model bench stopped at tt: "the reference's
searches did not end in 5 rounds". The search of code +32 decided 1 on its whole
first grid (97 to 117 mV) and 0 on the whole of its second (47 to 87 mV), then
jumped to 107 to 187 mV and never turned.

**Cause.** `GridSearch` looked only at its latest grid: a grid that did not turn
sent it further out on that side, whatever the grid before had decided. The
rebuilt DAC's threshold at +32 lies 11 mV under the plan's 3.35 mV a code, just
below the first grid.

**Fix.** The search keeps the highest level decided 0 and the lowest decided 1,
and once both are known it searches between them (model/characterise.py, with a
test that starts 15 mV off on either side).
