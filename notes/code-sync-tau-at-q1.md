# tau read from q1 understated the first master's tau

**Seen.** Between 0.3 and 30 fs from the balance point, q1's delay at tt grows by
2.1 ps a neper of offset for a rising code_load and by 1.2 to 1.5 ps for a falling
one. The difference of the first master's nodes m1 and m1n grows by 2.2 ps a neper
over the same offsets for both edges.

**Cause.** q1 crosses mid-rail when m1 passes the slave's threshold, not when the
master leaves its balance. For a falling code_load the slave's pmos waits for ckb,
so the master's delay is hidden behind the slave's until it exceeds it by far more
than a simulation can resolve. A tau too small by a third would have put the MTBF
at ss out by many decades.

**Fix.** The bench fits tau to the time at which m1 and m1n stand half a supply
apart, over the offsets at which that comes more than 6 tau after the clock edge.
The slave's delay from that instant to q1's crossing, taken in the run nearest the
balance point, moves the fitted line onto q1 for tw.
