# Reference DAC into a StrongARM's integration nodes

The comparator decides within ~20 ps of the clock edge while dp/dn fall from vdd to
~0.2 V. One LSB (3.35 mV) is ~0.5-1 uA, i.e. ~10 aC in that window, so any internal
DAC node whose charge reaches dp/dn in a code-dependent way swamps the LSB.

- **Clock-gated sources fail.** Unit sources switched on at the clock edge must first
  charge their own drain nodes (~0.1 fF/unit plus 0.15 fF of wire per node): at 1 uA
  that takes ~100 ps, and nodes precharged near vdd dump charge into dp/dn as those
  fall. Codes 1..63 came out at 7..24 mV. Fix: sources run continuously; the clock only
  steers each side's current into dp/dn (clk) or vdd (clkb).
- **Per-bit nodes give DNL.** Once dp/dn fall below the steering node, everything
  behind it follows and dumps charge. Per-bit nodes each carry one {cwire}, so small
  bits carry more capacitance per unit than large ones: steps at the 15/16 and 31/32
  transitions were 1.3-3x the LSB. Fix: a cascode below the steering devices, all unit
  drains on one node, bits switched at the gate of the lower device of each stacked
  unit (middle node pulled to vdd when off), and an exact all-off dummy of that node
  on the unselected side (also makes +0 and -0 identical).
- **The DAC's share of the window varies with the corner.** The steering device only
  conducts once clk exceeds its source (~0.45 V) plus Vth, later than the comparator's
  tail, and the late part of the window (dp/dn below the steering node) is lost. A
  replica of the input pair tracks the comparator's own gm to 1 %, but the DAC's share
  of the window is a further 0.83-1.14 across ss/tt/ff; the replica's dV reference
  takes part of it up (see rx_bias). Delaying the comparator's clock inside sa_comp
  removed the loss but exposed the comparator's own expansive threshold-vs-current
  curve (+35 % at 200 mV): not used.
- **Bench traps.** Read the decision after the evaluation is complete (the SR latch
  just before the next edge), not at a fixed time in evaluation: near the threshold the
  comparator is still regenerating. Give every clock buffer a full way's load (5
  slicers): with 3 slicers the faster clock edge moved the LSB by 10 %.
