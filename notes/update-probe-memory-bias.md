# Probes of the update run sit up to half an LSB off the bisected thresholds

**Seen.** With static code latches the update bench still counted 4 / 4 / 26 wrong
decisions at tt / ss / ff. Re-read trial by trial (a scratch reader over the run's
logs), every one but one is a comparator at a large code that decides 0 on a probe
half an LSB above its bisected threshold, or 1 half an LSB below a negative one: at
ff w0k4 at +25 (bisected 67.38 mV, deciding 0 at 68.73 mV through round 1) and w1k1
at +31 (84.03 mV, deciding 0 at 85.38 mV through round 2); at tt w0k4 twice. The
other is w3k3's first evaluation after its -4 to -8 load at tt and ss, 0.5 LSB past
the new code. At ff the same deck run again with no bit changing, with code_load
never rising, and with the changed comparators' inputs held as quiet ones gave
w0k4 and w1k1 the same wrong decisions. A bisection at ff with 40 warm-up trials
instead of 2 moved those thresholds by 0.04 and 0.09 mV, and vbn_dac and vcas sat
within 0.1 mV of each other in a threshold deck and an update deck at tt.

**Cause.** Not the code load, the bit edges, the neighbours or a drift of the bias:
the threshold a comparator shows at a large code depends on its own decisions over
more than the one trial that the bench forces. A bisected threshold is read with
the searched decisions mixed, a probe after a run of the same decision, and at +25
and +31 at ff the two part by about 1.3 mV, half an LSB. The comparator's memory
over one trial is known (notes/comparator-memory-with-code.md); this is its longer
tail, and its seat in the circuit has not been found.

**Fix.** None yet. The update bench's wrong decisions stay on the pending list
(`bench_update_ci`) with this cause. A probe that reads the threshold under its own
decision history (each quiet threshold bisected with the same run of decisions as
its probes) would separate the bench's bias from a code change's effect; a circuit
that forgets its decisions within a period would remove it.
