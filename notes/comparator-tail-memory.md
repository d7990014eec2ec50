# The comparator's memory sits on its tail node

**Seen.** One slicer at +63 at tt (the DAC with fixed pedestals, a scratch deck of
one slicer on its own bias) decided probes set 0.5 mV apart after runs of forced
trials 25 mV past its threshold: the threshold after one forced 1 lay about 2.25 mV
over the deck's plain bisection, after one forced 0 about 0.75 mV over it, and after
six forced 0s about 1.25 mV. At the start of each probe's evaluation the tail node
sat at 479.8 mV after a 1 and 475.8 mV after a 0; dp differed by 0.17 mV, the DAC's
nodes by under 0.1 mV, vbn_dac and vcas by under 0.02 mV.

**Cause.** In precharge the tail switch is off and the tail is pulled up through the
input pair, towards the higher gate less a threshold, by a device that can only
charge it and ends the precharge in weak inversion. Where it stands when the next
evaluation starts follows what the inputs and the decision left it, and at a large
code the pair is far from balance, so a few millivolts on the tail move the
threshold by a millivolt or two. This is the memory that the `dac` bench forces a
decision ahead of every searched trial for (notes/comparator-memory-with-code.md)
and that biases the update bench's probes (notes/update-probe-memory-bias.md).

**Fix.** Not built. A one-fin pmos resetting the tail to vdd in precharge held it at
699.94 mV whatever the history, but the comparator then turns one side on at a
time as the tail falls from vdd at 180 mV of input: its plain bisection read 3.5 mV
higher, and the probes of a deck that moved its levels 80 ps before each edge
instead of 40 ps read it more than 6 mV higher again, after either history. A reset
that leaves the pair's start the same at every input (the tail to a fixed level
held below the pair's turn-on) is the next thing to try, with the lane's delay and
energy beside it.
