# A reference moves with the codes of the other DACs on its bias

**Seen.** At tt, with the DAC of c312404, w0k2's threshold at +63 read 155.4 mV
with the eight other slicers of its bank deck at +63, and above 162.2 mV (the end
of its bracket) with them at 0; at +62 it read below 152.8 and 159.6 mV. The first
cut of the direct `dac` bench, which packed its searches into decks whatever their
codes, searched +62 in one deck and +63 in another and found w0k2 falling 2.6 to
2.8 mV from 62 to 63 on both sides, a reversal that was not the DAC's own.

**Cause.** The ten DACs of a bank deck share rx_bias's vbn_dac and vcas, and the
five of a way share its clock buffer. A DAC's threshold at full scale falls by
about 0.85 mV for each neighbour taken from 0 to +63, 0.34 LSB, and that adds up
over the deck. The lane puts all twenty on one bias.

**Fix.** The `dac` bench searches both codes of every carry, and -1, -0, +0 and +1,
in one deck, and takes the codes in order of magnitude, so that a deck holds codes
close together; +-63 of the 20 are searched beside codes of +-62 and +-63, which
gives the least reach. The coupling itself is left to the DAC and its bias: one
neighbour stays inside the 0.5 LSB that a code change may move another reference,
but ten together move it by over 2 LSB.
