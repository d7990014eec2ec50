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

Every figure below names the run that made it and what it is: **lane** = the lane
on transistors (all blocks of the data path as ASAP7 transistors, schematic with
estimated wire loads, no layout); **schematic** = one block's own bench on
transistors; **model** = Python. Runs: *signoff 6238eeb* is the whole `signoff run
signoff/rx.toml` of CI on commit 6238eeb (the lane bench at tt, ss and ff, the
ctle bench at ss); *ctle-sim* is `signoff sim signoff/rx.toml ctle --corner tt,ff`
on the same sources; *wire2-tt* is `signoff sim signoff/rx.toml lane --corner tt
--at cwire=0.3e-15` on the same sources (0 errors in 128 bits, h0 78.1 mV, 0.276
pJ/bit); *pytest* is `make test`. A second CI run, on commit 26f3aa7 (same
circuits and scripts), gave the same lane figures.

| figure | tt | ss | ff | limit | from | run |
|---|---|---|---|---|---|---|
| PRBS7 errors through pads and channel | 0 | 0 | 0 | 0 | lane | signoff 6238eeb |
| bits compared (after the sync, in one run) | 128 | 128 | 128 | ≥ 127 | lane | signoff 6238eeb |
| vertical margin, worst over the bits | 66.2 mV | 59.0 mV | 55.0 mV | ≥ 20 mV | lane | signoff 6238eeb |
| analog energy (all that the IP draws from vdd) | 0.268 pJ/bit | 0.219 | 0.322 | ≤ 1.2 at tt | lane | signoff 6238eeb |
| main cursor h0 / h1 / h2 at the bank | 79.7 / −16.1 / −4.1 mV | 70.6 / −10.6 / −7.5 | 67.7 / −12.4 / 0.4 | h0 70–80 (plan) | lane's block simulation | signoff 6238eeb |
| capture window at the logic's instants (setup + hold) | 257 ps (112 + 145) | 234 (79 + 154) | 269 (130 + 139) | > 0 | lane | signoff 6238eeb |
| vertical margin with every wire load doubled | 60.3 mV | not run | not run | (report) | lane | wire2-tt |
| CPU time a bit of the lane deck | 4.97 s | 4.74 s | 5.29 s | — | lane | signoff 6238eeb |
| CTLE boost at 8 GHz over DC, into the bank | 16.2 dB | 15.3 dB | 15.6 dB | ≥ 12 at ss | schematic | ss: signoff 6238eeb; tt, ff: ctle-sim |
| CTLE per-stage boost (1 / 2) | 8.1 / 8.2 dB | 7.7 / 7.7 | 7.9 / 7.9 | ≥ 7.5 (plan) | schematic | as above |
| CTLE compression at ±400 mV at the pad | 0.15 dB | 0.28 dB | 0.06 dB | ≤ 1 (plan) | schematic | as above |
| front-end DC gain, pad to bank | −14.7 dB | −16.2 dB | −14.6 dB | — | schematic | as above |
| CTLE output common mode | 0.503 V | 0.483 V | 0.517 V | 0.50 ± 0.03 (plan) | schematic | as above |
| CTLE power / output noise (rms) | 2.68 mW / 1.67 mV | 2.28 / 1.67 | 3.03 / 1.43 | — | schematic | as above |
| channel SDD21 at 8 GHz | −16.0 dB | | | −16.0 ± 0.3 | model | pytest (`tests/test_channel.py`) |

Only 128 bits are simulated in each lane run: that shows the lane working at
each corner, and proves no low error rate. The lane's codes come from threshold
searches in block simulations at the corner plus T(a,b) = mid + a·h1 + b·h2 from
the front end's full-swing pulse responses (E at mid + h0), not yet from the
logic trained on the model; the mismatch is one fixed draw (delvtrand, σ 10.6 mV on
each comparator input device, seed 20261, the same at every corner). Not built
yet, and so not reported: the statistical eye (horizontal opening at 1e-12, model
agreement), the offset and DAC benches, the training logic and its flow. Each is
on `signoff/pending` with its reason.

The 20 comparators of the lane at tt (signoff 6238eeb): the offset drawn for each
(dvtp − dvtn), its zero code, the target threshold, the code it ran with and the
threshold measured at that code.

Comparator wNkM is comparator M of way N: M = 0..3 the speculative S(a,b) with
M = 2·(a = −1) + (b = −1), M = 4 the error comparator.

| comparator | offset drawn (mV) | zero code | target (mV) | code | threshold (mV) |
|---|---|---|---|---|---|
| w0k0 | +24.20 | +7 | -20.86 | +1 | -20.84 |
| w0k1 | -3.74 | -1 | -12.61 | -5 | -13.88 |
| w0k2 | -0.12 | +0 | +11.24 | +3 | +10.74 |
| w0k3 | +12.00 | +3 | +19.49 | +9 | +19.50 |
| w0k4 | -17.47 | -5 | +79.04 | +18 | +79.77 |
| w1k0 | +15.40 | +4 | -20.86 | -2 | -22.53 |
| w1k1 | -4.17 | -1 | -12.61 | -5 | -13.52 |
| w1k2 | +14.21 | +4 | +11.24 | +7 | +10.20 |
| w1k3 | +5.07 | +1 | +19.49 | +7 | +19.55 |
| w1k4 | -16.70 | -5 | +79.04 | +18 | +78.78 |
| w2k0 | +3.78 | +1 | -20.86 | -5 | -21.47 |
| w2k1 | +12.63 | +4 | -12.61 | +0 | -12.65 |
| w2k2 | +4.02 | +1 | +11.24 | +4 | +10.01 |
| w2k3 | -2.19 | +0 | +19.49 | +5 | +19.70 |
| w2k4 | +25.09 | +7 | +79.04 | +30 | +78.18 |
| w3k0 | -23.83 | -7 | -20.86 | -13 | -21.55 |
| w3k1 | +9.16 | +3 | -12.61 | -1 | -12.66 |
| w3k2 | +13.01 | +4 | +11.24 | +7 | +11.43 |
| w3k3 | -19.71 | -6 | +19.49 | +0 | +19.50 |
| w3k4 | +8.40 | +2 | +79.04 | +25 | +77.66 |

![channel loss](doc/channel_loss.png) ![lane eye at tt](doc/lane_eye_tt.png)

The eye is the bank's input in the lane at tt (signoff 6238eeb), folded on each
way's clock edge, red for a 1 sent and blue for a 0; the dashed line is the
comparators' mean sampling instant, measured in the lane's block simulation.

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
- `doc/` the datasheet (`datasheet.md`: conditions, interface, the figures above), the review table (`review.md`) and plots.
