# Off bits conducting backwards reversed the 47/48 carry

**Seen.** A first rebuild of `ref_dac7` with static five-transistor code latches and
the feet of the binary branches merged (60 devices) gave a 47 to 48 step of
-21 mV at tt on a direct bisection, a reversal of six LSB.

**Cause.** With the feet merged, a branch whose switch was off still shared its
source node with branches that were on. Late in an evaluation, as dp or dn fell
and pulled the array's drains down, the off branches' devices conducted from their
drains back into the shared node, so a carry that turned 15 binary units off did
not remove their current.

**Fix.** Each branch has its own degenerated source and its switch at the drain, so
an off branch is open at the array's node and its source stays at its own bias
(spice/ref_dac7.sp).
