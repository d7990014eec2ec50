# The update bench's first searches missed thresholds under the plan's LSB

**Seen.** On cb6a352 `make update` stopped at tt and ff in its first threshold
run: "threshold beyond the end of the bracket", w1k1 below +83.39 mV and w2k2
below +174.78 mV.

**Cause.** The first searches sat about code × 3.35 mV with a half-width of 8 mV
and 12 % of that, and the rebuilt DAC's LSB, 2.7 to 2.9 mV there with the mid
codes a further 5 mV under the line, put +31 and +63 below the brackets.

**Fix.** The first half-width takes 20 % of code × 3.35 mV, enough for an LSB 20 %
under the plan (model/update.py); the later searches still start from the
thresholds found.
