# The DAC's code latches did not hold a code between loads

**Seen.** The update bench on the load protocol (bfa82de's DAC, whose one-fin
transmission-gate latches e2073c8 kept) counted 23 / 4 / 45 wrong decisions at
tt / ss / ff, none of them a bit passing closed latches. A code's threshold moved
by up to 1 LSB between its refreshed state (ld high, the latches open in every
precharge) and its held state, and drifted while held: g1 of a comparator at +63
fell 12 mV in 2.5 ns at tt, and at ff the held thresholds at +25 and +31 moved by
more than half an LSB within the bench's 4 ns.

**Cause.** Each bit was kept on the gates of its drain switches behind a one-fin
transmission gate, a dynamic node. The kit's models carry gate-to-channel tunnelling,
so a held 1 on tens of fins of switch gates leaks, and with ld low for words at a
time the node is coupled by the array's swings and loses charge that the closed gate
does not put back. The array then starts each evaluation from another state and the
code slowly leaves it.

**Fix.** Static latches: each bit is a two-fin transmission gate into a pair of
one-fin inverters, which write in about 25 ps at ss against the loop (35 ps with a
one-fin gate, in a scratch deck of one latch on 64 fins of switch gates) and drive the
switch gates between loads. The sign latch's second inverter is the old sign
complement, and segment c's gate became a nor of the latches' complements, so the
DAC grew from 60 to 84 devices (listed as `plan_dac_devices`). With the latches
static the update bench counted 4 / 4 / 26 wrong decisions (make update on the DAC
of this change); what is left is the probes' own bias
(notes/update-probe-memory-bias.md). The static gates also brought ss's largest
step at +62/+63 from 4.12 to 3.85 mV.
