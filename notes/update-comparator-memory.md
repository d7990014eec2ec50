# Probes half an LSB from a bisected threshold read the comparator's memory

**Seen.** The first `update` run at tt that finished, with every comparator probed
half an LSB (1.48 mV) from its plain bisected threshold, counted 5 wrong decisions:
changed comparators off their old code before the load (w1k1 at +31, w2k2 at +63),
one on neither code, and w2k2's +62 to +63 never settled. The wrong decisions of
the changed comparators fell on the probes that followed a 0 and never on those that
followed a 1, and the same quiet thresholds read up to 1 mV apart between two
bisections of one context.

**Cause.** The comparator remembers its last decision: the dac bench measured 0.46
mV at tt and 2.0 mV at ss on w0k2 at +63, more than half an LSB at ss. A plain
bisection lands anywhere in that band, and a probe decides on the threshold that its
previous decision leaves.

**Fix.** Every searched trial and every probe follows a trial forced to the same
decision, each slicer with its own (0 for a changed comparator, alternating 0 and 1
along a way for the quiet ones), so that the thresholds and the probes meet the
same memory.
