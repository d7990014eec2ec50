# The shared adaptation datapath first came to 4,400 cells

**Seen.** The first lean logic came to 11,877 asap7 cells by the stock flow's
synthesis (`make logic-cells`), against 10,000. Of them `ss_adapt` was 4,447 by a
hierarchical run of the same step, though it kept only one datapath for the four
ways.

**Cause.** Its 32 stored levels (eight a way, 11 bits each) cost about six cells
a bit: a flip-flop, an enable multiplexer, and a share of two 32-way read
multiplexers. Writes into the array by a variable index added a shifter until they
were written as a loop of enables. Flip-flops with an asynchronous reset map to
the kit's one such cell, whose inverted output takes an inverter more.

**Fix.** E tracks each way's levels in pairs, L(+1, a, b) then L(-1, a, b), and
writes S(a, b) as soon as a pair is done, so a way keeps one upper level, not
eight. The deserialiser's slots shift on every clk2g edge in place of taking a
slot enable, the datapath's registers have no asynchronous reset where they are
set before they are read, the calibration engine's bank check takes a way a word,
and the PRBS counters and the training timer are 16, 24 and 20 bits wide. The
logic is 9,792 cells (the logic bench, by the same step).
