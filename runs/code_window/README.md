# The reference codes' window at the DACs

**Figure.** The worst slack of the logic's `dac_code` outputs against the DAC's
update rule: a comparator's seven bits must arrive from 25 ps after its way clock
rises to its fall (a window of 100 ps at the bench clock), at the kit's slow and
fast corners with the 5 % derate (rows `setup_slow`, `hold_fast`).

## Attempt 1: a wider window, bits half in precharge (update bench)

A bit that arrives in precharge takes effect at once (ref_dac7's latch), so the
bits might straddle the falling edge. `model/update.py` gained a `precharge`
schedule: each step's first bits HOLD after the rising edge, the rest SETUP
before the next rising edge.

    signoff sim signoff/extra.toml update_precharge --corner tt|ss|ff --out build/extra/update_precharge/CORNER

| HOLD, SETUP | tt | ss | ff |
|---|---|---|---|
| 10 ps, 50 ps | fails: a bit at 10 ps after the bench's rising edge still changes the threshold of that evaluation | same | same |
| 25 ps, 50 ps | 7 wrong decisions | 9 | 2 |
| 25 ps, 75 ps | 0 wrong decisions | 4 | 0 |

The DAC's latch is still open 10 ps after the bench clock's edge (its own clock
comes through `clkbuf`), and a bit that arrives even 50 ps into precharge leaves
the array unsettled at ss when the next evaluation starts. The window stays the
evaluation: 25 ps after the rise to the fall, 100 ps.

## Attempt 2: codes straight from the training engines (flow)

`dac_code` as the selection of the engines' codes, combinational from registers on
clk500, timed against the window of attempt 1's evaluation schedule (25 ps after the
rise to the fall).

    make -f flow/Makefile OUT=$PWD/build/flowdev   # on the sources before e582b0e, dac_code combinational

After the tree's repair the worst setup slack at the slow corner was -797 ps, at
`dac_code[138]`: the engines' code conversions and the selection take most of a
nanosecond at the slow corner, and their paths differ from bit to bit, so the bits
of one code would also reach a DAC apart.

## Attempt 3: codes from registers on clk2g (flow, this revision)

`dac_code` from registers on the shallow clk2g tree, each way's own enable, taking
`code_next` at the word's slot-2 edge; ways 0, 2 and 3 aim at the window that ends
at their first fall after a clk2g edge, way 1 at the next (flow/constraint.sdc).

    make flow   # signoff/flow.toml on 7cabe23; doc/flow.md

After the tree's repair the arrival at the ports spans about 400 ps at the slow
corner to under 200 at the fast; the flow's hold repair pads the outputs to the
window's start at the fast corner, and after global routing the setup slack of the
code outputs is -0.247 ns at the slow corner and -0.079 ns at the fast (way 2 at
both), with their hold slack +0.124 and +0.004 ns (`flow/timing.tcl` on that run's
5_1_grt.odb, each corner's Liberty alone; doc/flow.md). The run was stopped in
detailed routing before it finished.

## Analysis

A way's window is fixed against the logic's clock edges (every 250 ps, the way
clocks 62.5 ps apart between them) and is 100 ps wide at the bench clock. A
register-to-port path on this kit spreads between the slow and fast corners by
more than that: the clock tree alone by about 100 ps, clock to output and the
port's buffer by about as much again, and the 5 % derate widens it further. Padding
scales with the corners too, so no choice of edge or window meets every way at both
corners. Out of reach in this revision; the DAC needs a flip-flop per bit on its
way clock (notes/code-window-at-the-dacs.md).

## Since

The DAC no longer has this window. Its latches open only in precharges while the
way's `ld` is high, and `ld` is the way's `code_load` retimed onto its clock by
`code_sync`, so the codes may arrive anywhere in the word before the load. The
`update_precharge` schedule of attempt 1 belonged to the old latches and was
removed with them; the `update` bench tests the load protocol (doc/update.md).
