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
