# A decision at its threshold stopped the direct dac bench at ss

**Seen.** The direct `dac` bench at ss stopped in its first run of carry codes:
w3k0 at -4, in trial 8, had latch a at 0.444 V (vdd 0.665 V) when the loop's update
began 200 ps after the edge, read as a 1, and at 0.003 V when it ended, a 0. The
bench took it for a broken search and lost the other 19 thresholds of the run.

**Cause.** The trial's level lay within microvolts of the threshold, and at ss such
a decision regenerates past the update's start (notes/dac-search-late-decision.md).
The loop then took part of its step the wrong way, and the search lost its
schedule. With 118 searches of 8 trials at about 0.05 mV, one trial that close is
to be expected at ss.

**Fix.** `sar.run_search` keeps such a slicer apart, with its reason, where it is
asked to, and reads the rest of the run. The `dac` bench searches that slicer's
group (both codes of its carry) again on another path, its centers moved by a
third of the half-width, and fails only where a search loses its schedule on both
paths. At ss the group of w3k0 at -3 and -4 came out whole the second time.
