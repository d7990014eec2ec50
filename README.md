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
and its way's path mismatch. The logic trains the 20 references itself: one engine
calibrates each comparator's zero in turn with CTLE1's inputs tied together, one
datapath adapts each way's speculative thresholds from its error comparator by
sign-sign steps, and the link is checked on PRBS7. It counts codes along the DAC's
128 levels, −0 and +0 apart, holds each code once, and changes a way's codes only
through that way's `code_load`. Circuits are hand-written SPICE, the logic is SystemVerilog, and the
model and benches are Python. It is a pre-layout design: the analog blocks stay
schematic. The [datasheet](doc/datasheet.md) has the interface, the registers and
every figure.

```
bench TX ─ channel ─ pad/term ─ cal sw ─ CTLE1 ─ CTLE2 ─ CTLE3 ─┬─ way0: 5 × [DAC ─ StrongARM ─ SR ─ 2 latches] ─┐
0.8 Vppd   RLGC       200 fF     input   boost   boost   flat   ├─ way1 (4 GHz, 90°)                              ├─ 40 lines ─ logic ─ 32 b @ 500 MHz
100 Ω      −16 dB     taps 0.35  short                          ├─ way2 (180°)                                    │
15 ps      @ 8 GHz                                              └─ way3 (270°)                                    ┘
```

## Results

Each figure names where it comes from: **lane** is the lane on transistors (every
block of the data path as ASAP7 transistors, schematic with estimated wire loads,
no layout), **schematic** one block's own bench on transistors, **model** the
Python model with the logic's RTL trained on it under Icarus, **layout** the logic
routed by the kit's stock OpenROAD flow. The lane, model, reference, CTLE and logic
figures come from *CI 2d8d4ef* (the whole `.ci/run` on a clean clone, 1248 s and
121.5 CPU-minutes, SIGNOFF OPEN) with the lean logic on the DAC whose code units
share a source resistor; the offset after calibration comes from `make offset` on
1c789b2 (the same circuits), and the layout figures from `make flow` on 7cabe23, on the logic before the lean one. In
every lane run the codes are those that the RTL found on the model at the same
corner.

| figure | tt | ss | ff | limit | from |
|---|---|---|---|---|---|
| PRBS7 errors through pads and channel | 0 | 0 | 0 | 0 | lane |
| bits compared, in one run | 128 | 128 | 128 | ≥ 127 | lane |
| vertical margin, worst over the bits | 64.4 mV | 51.9 | 47.4 | ≥ 20 mV | lane |
| analog energy (all that the IP draws from vdd) | 0.308 pJ/bit | 0.246 | 0.378 | ≤ 1.2 at tt | lane |
| model against lane, worst of the eight eye halves | 12.2 % | 16.2 | 15.5 | ≤ 20 % | model and lane |
| horizontal opening at an estimated 1e-12 | 0.670 UI | 0.615 | 0.623 | ≥ 0.2 UI | model |
| eye height at an estimated 1e-12, trained codes against exact thresholds | 94.4 % | 91.1 | 87.6 | (95 % aimed at) | model |
| training time, reset to TRAINED | 7.68 µs | 7.50 | 7.71 | < 10 µs (plan; stretch row) | model |
| CTLE boost at 8 GHz over DC, into the bank | | 14.9 dB | | ≥ 12 at ss | schematic |
| references: reach from 0 V; reversals; largest step | 170 mV; 0; 3.63 mV | 176; 0; 3.69 | 157; 0; 3.22 | ≥ 150; 0; ≤ 4 | schematic |
| comparator offset after calibration, worst of 60 | 3.46 mV | 5.54 | 3.76 | ≤ 8 | schematic |
| logic bench: failures in 23 cases; outputs unknown after reset | 0; 0 | | | 0; 0 | RTL under Icarus |
| logic size by the stock flow's synthesis step | 9,792 asap7 cells | | | ≤ 10,000 | synthesis |
| logic of 7cabe23 after global routing (not yet routed): worst setup / hold slack at the kit's slow and fast corners, 5 % derate | slow −0.247 / +0.045 ns; fast −0.079 / +0.004 ns | | | routed: 0 violations; ≥ 0 ns | layout |
Only 128 bits are simulated in each lane run: that shows the lane working at a
corner and proves no low error rate. The horizontal opening is a model estimate
with 0.3 ps rms random jitter, 1 ps of interleave skew and 3.3 mV rms of noise at a
decision at tt. The offset bench, the live code-update bench and the flow run
outside CI for their cost (`make offset`, `make update`, `make flow`); their rows
stand on `signoff/pending` with these figures. The references meet their rows at
tt, ss and ff, and with slow transistors at 0.735 V their end step is 3.96 / 3.97 mV
at −40 / 105 C (`make dac-ends` on 1c789b2, schematic), within the 4 mV row by less
than the bench's repeatability at ss.

The 20 comparators of the lane at tt (CI c055f75, on the DAC before 1c789b2): the offset drawn for each
(delvtrand σ 10.6 mV on each input device, seed 20261, dvtp − dvtn), the zero code
and the code that the logic found on the model, the threshold that the model
predicts at that code and the threshold measured on transistors. Comparator wNkM
is comparator M of way N: M = 0..3 the speculative S(a,b) with
M = 2·(a = −1) + (b = −1), M = 4 the error comparator.

| comparator | offset drawn (mV) | zero code | code | predicted (mV) | measured (mV) |
|---|---|---|---|---|---|
| w0k0 | +24.20 | +8 | +1 | -21.30 | -20.81 |
| w0k1 | -3.74 | -2 | -6 | -13.02 | -13.32 |
| w0k2 | -0.12 | -0 | +3 | +8.89 | +9.18 |
| w0k3 | +12.00 | +4 | +13 | +25.04 | +23.20 |
| w0k4 | -17.47 | -6 | +22 | +79.98 | +78.91 |
| w1k0 | +15.40 | +5 | -0 | -15.35 | -15.26 |
| w1k1 | -4.17 | -2 | -6 | -12.56 | -12.07 |
| w1k2 | +14.21 | +5 | +11 | +17.10 | +15.45 |
| w1k3 | +5.07 | +2 | +11 | +26.32 | +24.68 |
| w1k4 | -16.70 | -6 | +21 | +76.44 | +74.79 |
| w2k0 | +3.78 | +1 | -6 | -20.62 | -20.14 |
| w2k1 | +12.63 | +4 | -1 | -15.31 | -15.22 |
| w2k2 | +4.02 | +1 | +5 | +10.26 | +10.36 |
| w2k3 | -2.19 | -1 | +6 | +19.36 | +18.30 |
| w2k4 | +25.09 | +9 | +37 | +79.70 | +81.74 |
| w3k0 | -23.83 | -9 | -17 | -23.83 | -23.35 |
| w3k1 | +9.16 | +3 | -1 | -11.75 | -12.81 |
| w3k2 | +13.01 | +5 | +9 | +12.79 | +11.15 |
| w3k3 | -19.71 | -7 | -0 | +20.08 | +19.01 |
| w3k4 | +8.40 | +3 | +31 | +79.64 | +80.12 |

![lane eye at tt](doc/lane_eye_tt.png) ![model bathtub at tt](doc/model_bathtub_tt.png)

## Two commands

On a fresh machine of this kind (ngspice 45, Icarus 13, Yosys and `signoff` on
PATH, the kit under `$PDK_ROOT`):

    make lane     # the main job: the lane on transistors at the typical corner, through `signoff sim`
    make check    # the unit tests, then the whole `signoff run signoff/rx.toml`

Outside CI, `make offset` and `make update` run the offset and live code-update
benches at tt, ss and ff, `make dac-full` every carry of all 20 references, on
the DAC as drawn and with mismatch on the DAC's own devices over three seeds,
`make dac-static` one reference DAC's settled current at every carry (the check
that catches the fault `dac_bit4_units`), `make sync` `code_sync`'s timing, τ and
MTBF, `make crossed` each block's shortest bench at the crossed corners, `make
dac-ends` a nominal reference's end steps and reach where slow transistors meet the
high supply and fast ones the low (`signoff/crossed.toml`), `make wires2x`
the margins with every wire load doubled and `make flow` the logic through the
kit's stock OpenROAD flow with the layout fault (`signoff/flow.toml`, about an
hour of CPU); each writes its table into `doc/`.
`make channel_delay` and `make lane_step` compare the lane's deck with its fuller
forms: the front end's pulse with and without the channel's delay line, and the
lane at a 2 ps step against 1.5 ps.

`make lane` runs the model at tt (block simulations, the logic trained on the
model, the statistical eye) and then the lane on transistors with the trained
codes. It prints the model's figures and the lane's (errors, bits, margin, energy,
eye halves against the model's, capture window, CPU time) with the table above.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`). It
runs the benches at the typical, slow and fast corners and holds each figure to the
locked limits in `signoff/rx.limits.toml`, a copy of the specification's lock that
`signoff/rx.toml` includes. Its last line is the verdict, and only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`, the list of rows not met and of parts not built yet, each with
its reason. CI prints that list, its wall time and its CPU time at the end of every
run. The one
`signoff run signoff/rx.toml --release`, on 7cabe23, ended in SIGNOFF FAIL: no
release (the datasheet's Release section).

## Layout

- `spice/` one leaf block a file (`rx_term`, `cal_switch`, `ctle_boost`, `ctle_flat`,
  `rx_bias`, `sa_comp`, `ref_dac7`, `sr_latch`, `demux_latch`, `clkbuf`, `code_sync`)
  and the levels above (`ctle.sp`, `slicer.sp`, `way.sp`, `rx_slice.sp`).
- `benches/` ngspice decks (`ctle.sp`, and `ctle_deck.sh`, which runs it as a command).
- `model/` Python: codes as the DACs take them (`codes.py`), the channel (`channel.py`), the model's block simulations
  (`characterise.py`), the statistical eye (`stateye.py`), the bank as the logic
  sees it (`bank.py`), training (`training.py`), the `model` and `lane` benches
  (`bench.py`, `lane.py`), the bank's own runs (`blocks.py`), measurements
  (`measure.py`), bisection of the bank's thresholds in one run (`sar.py`), the `dac`, `dac_ends`,
  `dac_static`, `offset`, `update` and `code_sync` benches (`dac.py`, `dac_static.py`,
  `offset.py`, `update.py`, `code_sync.py`), the logic's bench (`logic_bench.py`, `logic_sim.py`) and cell count (`logic_cells.py`), the flow
  bench (`flow_bench.py`), the lane's deck against its fuller forms (`deck_checks.py`),
  the tables of recorded runs (`records.py`) and the plots (`plots.py`).
- `logic/` SystemVerilog, one module a file, top `rx_logic`; `logic/tb/` the cocotb
  bench, the reset test and unit benches.
- `flow/` the logic's OpenROAD flow: `config.mk` and `constraint.sdc` (ps and fF)
  for the kit's stock flow, `Makefile` that runs it, and `timing.tcl` that times the
  routed layout at each kit corner alone.
- `signoff/` the configuration (`rx.toml`), the benches run outside CI
  (`extra.toml`), the references at the crossings of supply and temperature
  (`crossed.toml`), the flow and its layout fault (`flow.toml`), the locked limits'
  copy and `pending`.
- `runs/` the recorded attempts at a figure left out of reach.
- `tests/` unit tests, `cases/` for inputs the project writes, `fixtures/` for files
  taken from elsewhere, `faults/` the planted slips.
- `notes/` design failures met on the way, each with its cause and fix.
- `doc/` the datasheet, the review table (`design_review.rst`) and plots.
