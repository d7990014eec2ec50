# The end-step bench's forced trials turned on a wide first bracket

**Seen.** The first cut of `make dac-ends` bisected each end code once, with every
searched trial after a forced 1, over 195 ± 70 mV, a bracket wide enough for every
corner's ±62/63. At ss, −40 C and 0.735 V it stopped: "w0k0 decided 0 in trial 1,
forced to 1 (25 mV past its level)".

**Cause.** A forced trial lies 25 mV past the search's current level, not past the
threshold. The first level is the bracket's middle, 195 mV, and +63 lay near 223 mV
there, so the first forced trial was still under the threshold and decided 0.

**Fix.** The four end codes are first placed together, plainly, over ±60 to
±330 mV in one deck of the whole bank, then each is bisected with forced trials over
±8 mV about its placing, as the `dac` bench places its carries from ±63.
