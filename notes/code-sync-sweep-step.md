# The metastability runs jumped by half a ps near the balance point

**Seen.** With a 0.5 ps largest step the first master's delay at 0.3 to 3 fs from
the balance point jumped by about 0.5 ps from its log-linear course (local slopes
of 1.4 and 1.8 ps against 2.2), and with a 1 ps step or reltol 1e-3 by 1 ps.

**Cause.** An offset of a tenth of a fs is a few microvolts at the master's node;
the integration error of a coarser step varies from run to run by as much.

**Fix.** The sweep's runs use a 0.25 ps largest step, reltol 1e-4 and vntol 10 nV,
with which the local slopes hold within 3 % from 0.3 fs to 30 fs. A run costs
1.5 to 1.9 CPU-seconds; the cell runs alone on the way's clock recorded at its pin,
thinned to 2 mV, since every point of a PWL source is a breakpoint that costs steps.
