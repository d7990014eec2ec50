# The DAC's code sweep fell back to gmin stepping at every code

**Seen.** A `.dc` sweep of one `ref_dac7` over its 128 codes, the bits driven from the
swept value, took 1 to 2 CPU-minutes: every code needed dynamic gmin stepping, and
raising the iteration limit made it slower.

**Cause.** A step from one code to the next jumps several gates by the whole supply
at once (all seven at 63 to -0), and Newton iteration does not follow that from the
previous solution. The servo loops of `rx_bias` made it worse, since every change of
the DACs' gate load moves vbn_dac through them.

**Fix.** The sweep walks the codes in Gray order, so that one bit changes between
neighbours, and each bit moves as a ramp over 0.9 of a code, 18 points of the sweep.
The DAC takes vbn_dac from `rx_bias` through a unity buffer, since the full sweep
moved vbn_dac by less than 0.1 uV. It now costs about 20 CPU-seconds with two DACs.
