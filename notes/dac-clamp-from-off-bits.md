# Units steered at the drain node gave a compressive reference

**Seen.** A `ref_dac7` whose unit stacks ran continuously and were steered either to
xm or to vdd by a switch at their drain settled within one clock period, but its
thresholds bent by about 1 LSB (INL at +16 and +32 against the line through +-63)
and its step per code came out 5 % below today's design at tt. Removing the pull-ups
from today's in-stack switches bent it the same way.

**Cause.** When dp and dn fall late in an evaluation, x, z and xm follow them towards
0 V. In today's DAC the upper devices of the off bits, whose middle nodes sit at
vdd, then conduct from vdd into xm in proportion to the number of off units, and the
all-off dummy does the same on the other side: this late current is part of the
step per code and straightens the curve. With steering at the drain nothing
supplies it, and the on units' drain nodes also load xm by a code-dependent amount.

**Fix.** The units keep their upper device's drain on xm for every code, with the
switch between the two stacked devices and the middle node pulled to vdd when off
(bits of 4 units and more), as in the old array. rx_bias's replica carries a closed
copy of the switch so that a unit matches it.

The rebuilt DAC of this revision switches its branches at the drain again. Its
48-unit pedestal under each side keeps xm and the cascodes at one operating point
for every code, and the carry steps are taken from direct bisections on the
comparator, where this bend would show.
