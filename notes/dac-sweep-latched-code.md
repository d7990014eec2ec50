# The dac bench's .dc sweep could not hold a latched code

**Seen.** With the retimed ref_dac7 the dac bench stopped at its first simulation:
"Transient op failed, timestep too small" in the current sweep, at tt, ss and ff.
The same sweep ran with the DAC before it.

**Cause.** The sweep held clk high so that each side's current flowed into dp and
dn, and stepped the code through a .dc source. The DAC now takes its code through
a transmission gate per bit that opens only while clk is low, so with clk high the
switch gates float: a static operating point has no code to hold.

**Fix.** The sweep is a clocked transient. Each of the 128 codes has a 1.5 ns
period: 0.3 ns of precharge in which the one changing bit moves and the latch
takes it, then an evaluation of 1.1 ns at whose end the current into dp and dn is
read, settled. The codes still walk in Gray order. It costs about 27 CPU-s at tt,
against about 20 for the .dc sweep.
