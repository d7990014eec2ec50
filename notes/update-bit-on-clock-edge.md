# An update deck stalls where a code bit switches on a clock edge

**Seen.** The first `update` run at tt stopped at 1.98 ns with "Timestep too small"
(trouble at vhi#branch), at the end of the bench clock's falling ramp. Bit m4 of
w1k1 had fallen on way 1's rising clock edge at 1.85 ns, with ld low.

**Cause.** The bit's 20 ps edge and the clock's edge together left no step that
converged at the next breakpoint with the 2 ps limit. The same deck ran through at
2 ps with that edge moved 60 ps earlier or with w1k1's bits held, and at 1 ps as it
was.

**Fix.** The bits keep their random instants, since a bit that switches on a clock
edge belongs to the test. The update decks run at the bank's 2 ps and, where
ngspice stops that way, once more at 1 ps (`TSTEP_RETRY`), as the lane's decks do.
