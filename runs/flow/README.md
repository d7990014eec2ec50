# The flow's CPU time

**Figure.** The CPU time of the kit's stock OpenROAD flow on `rx_logic` through
`flow/Makefile`, from synthesis to a routed layout and its timing at both kit
corners, against the 15 CPU-minutes that CI can give the `flow` bench. Each run
here is `make -f flow/Makefile OUT=FOLDER NUM_CORES=2` by hand on the lean logic of
c055f75, outside signoff; the CPU is the flow's own per-step figure (`CPU time`
in each step's log, user and system), summed.

## Attempt 1: the stock settings of `flow/config.mk`

Core 45 % full, placement density 0.55, placement neither timing- nor
routability-driven, the repair after global routing on. Run beside a CI run at
nice 19.

| step | CPU-minutes |
|---|---|
| synthesis to clock tree | 2.6 |
| global routing (6.5 of it the detailed router's pin access) | 8.9 |
| detailed routing, five passes: 1,978, 208, 155, 4 and 0 violations | 43.6 |
| fill and reports | 1.5 |
| in all | 56.6 |

The layout routed with 0 violations, and `flow/timing.tcl` read +0.077 / +0.030 ns
of setup / hold slack at the slow corner and +0.096 / +0.019 ns at the fast, with
the 5 % derate.

## Attempt 2: placement driven by routability, no repair after global routing

`GPL_ROUTABILITY_DRIVEN = 1` and `SKIP_INCREMENTAL_REPAIR = 1` on the settings
above, at nice 19 beside another flow run and a CI run.

| step | CPU-minutes |
|---|---|
| global routing | 6.9 |
| detailed routing, five passes: 2,080, 180, 147, 3 and 0 violations | 49.3 |
| in all | 60.4 |

Routed with 0 violations; +0.017 / +0.030 ns of setup / hold slack at the slow
corner, +0.096 / +0.018 ns at the fast.

## Attempt 3: a core 30 % full, placement density 0.40

`CORE_UTILIZATION = 30`, `PLACE_DENSITY = 0.40` and `SKIP_INCREMENTAL_REPAIR = 1`,
beside the same runs.

| step | CPU-minutes |
|---|---|
| global routing | 6.2 |
| detailed routing, six passes: 1,653, 207, 57, 1, 1 and 0 violations | 49.2 |
| in all | 60.2 |

Routed with 0 violations; +0.017 / +0.028 ns at the slow corner, +0.096 /
+0.021 ns at the fast.

## Analysis

Every attempt routes the lean logic cleanly and meets both corners' slack, and
every one spends 44 to 49 CPU-minutes in the detailed router: its first pass
leaves 1,650 to 2,080 violations whether the core is 45 or 30 % full and whether
placement is driven by routability, and the router's pin access on the kit's
cells takes about 6.5 CPU-minutes of global routing before it. The three runs
shared the machine with other runs, which raises their CPU a little. The flow
stays outside CI for now: at about 57 CPU-minutes it would take CI past its 150.
