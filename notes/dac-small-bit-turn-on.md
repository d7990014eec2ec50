# The smallest bits turned on too late for the next decision

**Seen.** After a 16 -> 15 step released at the falling clock edge, the next
decision sat about 0.4 LSB below the new threshold at tt, and bit 0's middle node,
which starts from vdd, was still 25 mV above its final level at the next rising edge.

**Cause.** An off bit's middle node is pulled to vdd; turning the bit on discharges
it through the bit's own one or two unit fins, and each node carries 0.15 fF of wire
whatever the bit's size, so bit 0 needs over 100 ps.

**Fix.** Bits 0 and 1 have no pull-up: their middle node floats up only to about
vbn - Vth when off, so they turn on within a few tens of picoseconds, and the upper
device's tail after turn-off stays under 0.1 LSB. The dummy holds three fins with a
floating node to match. Bits 2-5 keep the pull-up: without it their missing late
current (see the note on the clamp from off bits) moved the 15/16 step by 0.7 LSB at ss.
