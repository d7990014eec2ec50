# A forced search cannot force across a wide first bracket

**Seen.** The first `update` run with forced searches stopped in its first search:
w0k0 decided 1 in trial 1, forced to 0, 5 mV past its level.

**Cause.** The first search of a context starts at code times 3.35 mV with a bracket
of up to 33 mV, and w0k0's threshold at +15 lay 6.6 mV below that start, so a force
5 mV below the level still lay above the threshold.

**Fix.** The update bench forces 60 mV past the probe, in its searches (a `force`
parameter of `sar.run_search`) and in its runs alike.
