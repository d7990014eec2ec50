# The DAC's code latches do not hold a code between loads

**Seen.** The update bench on the load protocol (bfa82de's DAC, whose latches this
revision keeps) counted 23 / 4 / 45 wrong decisions at tt / ss / ff, none of them
a bit passing closed latches. A code's threshold moved by up to 1 LSB between its
refreshed state (ld high, the latches open in every precharge) and its held state,
and drifted while held: g1 of a comparator at +63 fell 12 mV in 2.5 ns at tt, and
at ff the held thresholds at +25 and +31 moved by more than half an LSB within the
bench's 4 ns.

**Cause.** Each bit is kept on the gates of its drain switches behind a one-fin
transmission gate, a dynamic node. With ld low for words at a time the node is
coupled down by the array's swings and loses charge that the closed gate does not
put back, so the array starts each evaluation from another state and the code
slowly leaves it. A static latch a bit, the usual answer, takes about 28 more
devices, past the 60 that the DAC may have.

**Fix.** None in this revision. Either storage that holds (static latches in a
larger device budget, or a smaller array that makes room for them), or a load
protocol that refreshes every word in which no code changes, which is the logic's
part. The lane's deck holds its codes for 9 ns from one load and meets its rows;
the update bench's figures stand on the pending list (`dac_code_hold`,
`bench_update_ci`).
