# daybreak-flash

A 16 Gb/s NRZ receiver slice for the line ports of a network switch, on the ASAP7
predictive FinFET kit at 0.7 V (±5 %), −40 to 105 C. It takes the pad to a 32-bit
word at 500 MHz: a tapped 100 Ω termination with a calibration switch, a low-gain
three-stage CML CTLE, and a quarter-rate flash bank with a two-tap loop-unrolled
DFE. Each of the four ways (four 4 GHz phases) holds five StrongARM comparators:
four at the speculative thresholds T(a,b) ≈ a·h1 + b·h2 and an error comparator at
the upper data level. Every comparator carries its own 7-bit sign-magnitude current
DAC at its integration nodes, so the references, not a summer, do the equalising,
and each reference absorbs its comparator's offset, the front end's nonlinearity
and its way's path mismatch. Circuits are hand-written SPICE, the logic is
SystemVerilog and the model and benches are Python. It is a pre-layout design: the
analog blocks stay schematic.

```
bench TX ─ channel ─ pad/term ─ cal sw ─ CTLE1 ─ CTLE2 ─ CTLE3 ─┬─ way0: 5 × [DAC ─ StrongARM ─ SR ─ 2 latches] ─┐
0.8 Vppd   RLGC       200 fF     PMOS    boost   boost   flat   ├─ way1 (4 GHz, 90°)                              ├─ 40 lines ─ logic ─ 32 b @ 500 MHz
100 Ω      −16 dB     taps 0.35  short                          ├─ way2 (180°)                                    │
15 ps      @ 8 GHz                                              └─ way3 (270°)                                    ┘
```

## Results

RESULTS_TABLE

## Two commands

On a fresh machine of this kind (ngspice 45, Icarus, Yosys and `signoff` on PATH,
the kit under `$PDK_ROOT`):

    make lane     # the main job: the lane on transistors at the typical corner, through `signoff sim`
    make check    # the unit tests, then the whole `signoff run signoff/rx.toml`

`make lane` prints the lane's figures (errors, bits, margin, energy, capture window,
CPU time a bit) with the front end's cursors and a table of the 20 comparators:
the offset drawn for each, its zero code, target, code and measured threshold.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`): it
runs the benches at the typical, slow and fast corners and holds each figure to the
locked limits in `signoff/rx.limits.toml` (a copy of the specification's lock,
included by `signoff/rx.toml`). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
on `signoff/pending`, the list of rows not met and of parts not built yet, each with
its reason; CI prints it at the end of every run.

## Layout

- `spice/` one leaf block a file (`rx_term`, `cal_switch`, `ctle_boost`, `ctle_flat`,
  `rx_bias`, `sa_comp`, `ref_dac7`, `sr_latch`, `demux_latch`, `clkbuf`) and the
  levels above (`ctle.sp`, `slicer.sp`, `way.sp`, `rx_slice.sp`).
- `benches/` ngspice decks and characterisation scripts (`ctle.sp`).
- `model/` Python: the channel (`channel.py`), block simulations (`blocks.py`), the
  lane (`lane.py`), measurements (`measure.py`), the logic under Icarus (`logic_sim.py`).
- `logic/` SystemVerilog (`dfe_select.sv`).
- `signoff/` configuration, the locked limits' copy and `pending`.
- `tests/` unit tests (`cases/` for inputs the project writes, `fixtures/` for files taken from elsewhere).
- `notes/` design failures met on the way, each with its cause and fix.
- `docs/` the review table (`review.md`) and plots.
