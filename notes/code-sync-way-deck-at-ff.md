# The code_sync function run stopped at ff with a 5 ps step

**Seen.** The function run of `code_sync` (bench clock through clkbuf into the way's
comparators and DACs, 41 ns) stopped at ff after 18 ns with "Timestep too small"
at rx_bias's ibias node, with a 5 ps largest step.

**Cause.** The same deck ran to its end with 4 ps, with 2 ps and with 5 ps at reltol
1e-4: the stop is a numerical one of gear integration at that step, not a fault of
the bias.

**Fix.** The function run uses a 4 ps largest step and is run once more at 2 ps
where ngspice stops with "Timestep too small", as the lane's line decks are.
