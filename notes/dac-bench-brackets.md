# The direct searches missed the rebuilt DAC's thresholds

**Seen.** The first runs of the direct `dac` bench at tt searched +-63 within
24 mV of 63 planned steps (3.35 mV) from each comparator's offset, and every
search reached the end of its bracket. With +-63 found, the carry codes searched
within 6 mV of the line from the offset to +-63 left 19 of 84 beyond their
brackets, and searching those again over the whole +-320 mV bracket took two more
bank runs, about 3 CPU-minutes.

**Cause.** The predictions took the DAC to be near its plan and near straight. The
rebuilt DAC's step is 2.43 to 2.54 mV, a quarter below the plan, and its codes
between 15 and 48 lie 6 to 8 mV under the line (an INL of 3.3 LSB).

**Fix.** +-63 is searched within 80 mV of the plan in 11 trials, which covers a
step 38 % off it, and every carry code within 12 mV of the line in 8 trials, both
to about 0.05 mV. The whole bracket stays as the fallback for a reference further
off, such as a bit with the wrong weight.
