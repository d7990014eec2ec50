# A code change disturbs the reference for longer than a clock period

**Seen.** A zero-code search that stepped each comparator's code from trial to
trial (code bits moved 80 ps before the trial's edge, in precharge) gave decisions
that were not monotonic in the code: 1 at code -16, 0 at -24 and 1 again at -8.
The same codes held fixed through a whole run gave monotonic decisions.

**Cause.** A code change switches large parts of `ref_dac7`'s magnitude array; the
cascode gate and the array's drain node take of the order of a nanosecond to
return, so the next few decisions see a reference between the old code and the new.

**Fix.** The lane's searches never change a code within a run: the code is fixed
and the input level is stepped (`model/blocks.py`, `thresholds`). The same effect
bears on live code updates in the trained state (second review, case 1): a
comparator deciding while its code settles can see a wrong threshold.

**Retimed.** `ref_dac7` now holds each code bit while clk is high, so a bit that
changes during an evaluation takes effect on the falling edge, and its units no
longer switch a gate on vbn. The code-update bench (`python -m model.update`) steps
15/16, 31/32, -8/-4 and +4/-4 with the bits spread over 100 ps, the last at the
falling edge. It finds no wrong decision at tt, ss or ff, and the first or second
decision after a step already agrees with the new code.
