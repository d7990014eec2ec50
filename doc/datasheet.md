# daybreak-flash datasheet

daybreak-flash is a 16 Gb/s NRZ receiver slice on ASAP7 (predictive FinFET) at
0.7 V. A tapped 100 Ω termination and a three-stage CML CTLE drive a quarter-rate
bank of 20 StrongARM comparators, five a way on four 4 GHz phases, four at the
speculative thresholds of a two-tap loop-unrolled DFE and one at the upper data
level. Every comparator has its own 7-bit reference at its integration nodes,
which the logic trains, and the logic delivers a 32-bit word at 500 MHz. The
design is pre-layout: every analog block is a transistor schematic with estimated
wire loads, and nothing is drawn.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply vdd | 0.665 V | 0.70 V | 0.735 V |
| temperature | −40 C (ff) | 25 C (tt) | 105 C (ss) |
| passives (ideal R and C) | −15 % (ff) | nominal | +15 % (ss) |
| wire load | 0.15 fF a local net; k × 0.15 fF for a net of k µm | | |
| line common mode (set by the far end, DC-coupled) | | 0.50 V | |
| bias current into `ibias` (100 kΩ across its source) | | 50 µA | |

## Analog interface (`spice/rx_slice.sp`, subcircuit `rx_slice`)

| port | direction | what |
|---|---|---|
| padp, padn | in | receiver pads: 200 fF each, 100 Ω differential termination tapped at 0.35 |
| cal_en | in | high: the calibration switch takes CTLE1 off the taps and ties its inputs to the centre tap |
| ibias | in | 50 µA bias current |
| ck4_0 … ck4_3 | in | the four ways' 4 GHz clocks, 62.5 ps apart; way w samples UI n = w mod 4 on its rising edge |
| ck2a_w, ck2b_w | in | way w's complementary 2 GHz latch clocks: ck2a rises with the way's even edges |
| cwks, cwkm5 … cwkm0 | in | 7-bit sign-magnitude code of comparator k of way w (s = 1 negative); a positive code raises the threshold |
| qwka, qwkb | out | comparator k of way w: latch a holds even decisions, latch b odd ones, each for 500 ps |
| vdd, vss | supply | |

Comparator k of a way: k = 0..3 the speculative S(a,b), k = 2·(a = −1) + (b = −1),
with a = d[n−1] and b = d[n−2]; k = 4 the error comparator at the upper data level.
The logic takes the even lines of all ways on the rising edge of its 2 GHz clock and
the odd lines on the falling edge, each in a common window of 312.5 ps less the
decision delay plus the latch's own delay.

## Logic (`logic/rx_logic.sv`)

The logic takes the 40 latch lines at 2 GHz, the even lines (latch a) on the
rising edge of `clk2g` and the odd lines (latch b) on the falling edge, and builds
a 160-bit word of 32 UIs on each rising edge of `clk500`. `dfe_select` picks
S(d[n−1], d[n−2]) for every UI, carrying the last two decisions across words, and
the word leaves on `data`. A PRBS7 checker watches the data. After reset the
training sequencer calibrates every comparator's zero code with the input short
on, adapts each way's speculative thresholds from its error comparator, checks the
link on PRBS7 and drives the 20 codes on `dac_code`.

| port | direction | width | what |
|---|---|---|---|
| clk2g | in | 1 | capture clock, 2 GHz; each rising edge of clk500 falls on one of its falling edges |
| clk500 | in | 1 | word clock, 500 MHz; may start after reset release |
| rst_n | in | 1 | asynchronous reset, released in step with each clock |
| din | in | 40 | `din[10w + 2k]` latch line a of comparator k of way w, `din[10w + 2k + 1]` its line b |
| dac_code | out | 140 | `dac_code[7i +: 7]` = {s, m5 … m0} of comparator i = 5w + k, sign-magnitude, s = 1 negative |
| cal_en | out | 1 | high: input short on, for calibration |
| data | out | 32 | `data[u]` the decision of UI u of the word, u = 0 earliest |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB on clk500 |
| prdata[31:0], pready, pslverr | out | | APB; no wait states; pslverr on an unmapped or misaligned address |
| trained, fail | out | 1 | the sequencer's state |

### Training

| state | what happens | ends |
|---|---|---|
| RESET | every code 0 | after reset release, with CTRL.auto_start set |
| CAL | cal_en high. Each comparator's zero code by binary search, each vote the 8 decisions of one word; the nearer of the last two codes from 32 decisions at each; a quiet check at ±4 codes with one dissent in 8 allowed; each way's mean zero within ±6 codes of the bank's and the bank's within ±6 of 0 | ADAPT, or FAIL with ZERO_OUT_OF_REACH or INPUT_NOT_QUIET |
| ADAPT | each way's error comparator tracks the eight levels L(d0, a, b) by sign-sign steps (8 halving to 1, then 16 steps of 1 averaged); T(a, b) = (cE(+1, a, b) + cE(−1, a, b))/2 − zE; S code = zS + T; E at the mean upper level | CHECK, or FAIL with LEVEL_PAST_REACH, CODE_PAST_REACH or NO_SIGNAL |
| CHECK | PRBS7 lock, then CHECK_WORDS words without an error | TRAINED, or FAIL with NO_LOCK or CHECK_ERRORS |
| TRAINED | codes held; with CTRL.bg_adapt set, adaptation keeps sweeping | a restart or reset |
| FAIL | codes held, CAUSE names the reason and the comparator or way | a restart or reset |

Every decision that calibration or adaptation uses is taken WAIT words after the
last change of that comparator's code, so a reference still settling, and the
decisions already in the capture pipeline, are never counted. A code that would
pass the end of the reference's reach is a cause, never a clamp. Each state has a
time-out in clk500 cycles.

### Registers

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x8 | [0] restart (write 1, reads 0), [1] bg_adapt, [2] code_override, [3] auto_start |
| 0x04 | STATUS | ro | 0 | [2:0] state (0 RESET, 1 CAL, 2 ADAPT, 3 CHECK, 4 TRAINED, 5 FAIL), [3] trained, [4] fail, [5] prbs_lock, [6] cal_en |
| 0x08 | CAUSE | ro | 0 | [3:0] cause, [12:8] index (comparator, way, or 31 for the bank) |
| 0x0C | WAIT | rw | 4 | [7:0] clk500 cycles after a code change before a decision counts |
| 0x10 | TIMEOUT_CAL | rw | 4096 | [15:0] clk500 cycles |
| 0x14 | TIMEOUT_ADAPT | rw | 65535 | [15:0] |
| 0x18 | TIMEOUT_CHECK | rw | 4096 | [15:0] |
| 0x1C | CHECK_WORDS | rw | 64 | [15:0] |
| 0x20 | MIN_EYE | rw | 8 | [6:0] least upper-to-lower level span, codes |
| 0x24 | PRBS_ERRORS | ro, write clears | 0 | [31:0] bit errors while locked, saturating |
| 0x28 | PRBS_WORDS | ro, write clears | 0 | [31:0] words checked while locked, saturating |
| 0x2C | TRAIN_CYCLES | ro | 0 | [31:0] clk500 cycles from reset release to TRAINED |
| 0x40 + 4i | CODE[i] | rw | 0 | read: [6:0] the code driven now; write: the override code, driven while CTRL.code_override is set |
| 0x90 + 4i | ZERO[i] | ro | 0 | [6:0] the zero code found by calibration |

CTRL.bg_adapt stays 0 until a live code update has been simulated on the
transistors and shown to leave every threshold between its old and new code: the
reference's code is not yet retimed at the DAC.

| cause | name | index |
|---|---|---|
| 1 | ZERO_OUT_OF_REACH | comparator |
| 2 | INPUT_NOT_QUIET | comparator (quiet check) |
| 3 | INPUT_NOT_QUIET | way, or 31 for the bank's mean |
| 4 | LEVEL_PAST_REACH | way |
| 5 | CODE_PAST_REACH | comparator |
| 6 | NO_SIGNAL | way |
| 7 | NO_LOCK | |
| 8 | CHECK_ERRORS | |
| 9, 10 | TIMEOUT_CAL, TIMEOUT_ADAPT | |

## Performance

Each figure names where it comes from: **lane** is the lane on transistors (every
block of the data path as ASAP7 transistors, schematic with estimated wire loads,
no layout), **schematic** one block's own bench on transistors, **model** the
Python model, with the RTL trained on it under Icarus, **RTL** the logic's own
bench. The runs: *CI c6fa193* is the whole `signoff run signoff/rx.toml` of
`.ci/run` on commit c6fa193 (the `model` and `lane` benches at tt, ss and ff, the
`ctle` bench at ss, the `logic` bench and both faults); *ctle-sim* is `signoff sim
signoff/rx.toml ctle --corner tt` and `--corner ff` on the same commit. Each lane
run simulates 128 compared bits; that shows the lane working at each corner and
proves no low error rate. A figure from the model is an estimate, with 0.3 ps rms
random jitter, 1 ps of interleave skew and the noise at a decision listed below.

| figure | tt | ss | ff | limit | from | run |
|---|---|---|---|---|---|---|
| PRBS7 errors through pads and channel, trained codes | 0 | 0 | 0 | 0 | lane | CI c6fa193 |
| bits compared after the sync, in one run | 128 | 128 | 128 | ≥ 127 | lane | CI c6fa193 |
| vertical margin, worst over the bits | 60.7 mV | 55.8 mV | 49.4 mV | ≥ 20 mV | lane | CI c6fa193 |
| analog energy, all that the IP draws from vdd | 0.268 pJ/bit | 0.219 | 0.322 | ≤ 1.2 at tt | lane | CI c6fa193 |
| model eye halves against the lane's, worst of eight | 13.9 % | 12.9 % | 16.2 % | ≤ 20 % | model and lane | CI c6fa193 |
| horizontal opening at an estimated 1e-12 | 0.666 UI | 0.646 | 0.648 | ≥ 0.2 UI | model | CI c6fa193 |
| training time, reset release to TRAINED, link time | 2.78 µs | 2.74 | 2.71 | stretch | model | CI c6fa193 |
| thresholds measured at the trained codes against the model's prediction, worst | 0.70 mV | 0.50 | 2.10 | — | lane | CI c6fa193 |
| trained codes against the equations' ideal codes, worst | 2 | 1 | 2 | — | model | CI c6fa193 |
| capture window at the logic's instants (setup + hold) | 257 ps (112 + 145) | 238 (83 + 154) | 270 (131 + 139) | > 0 | lane | CI c6fa193 |
| main cursor h0 / h1 / h2 at the bank | 79.2 / −17.0 / −4.3 mV | 70.1 / −10.6 / −7.9 | 67.2 / −12.7 / −0.1 | h0 70–80 (plan) | model's block simulation | CI c6fa193 |
| reference step per code (one comparator, ±32) | 3.44 mV | 3.22 | 3.45 | 3.35 ± 8 % (plan) | schematic | CI c6fa193 |
| noise at a decision: CTLE output (1 MHz to 100 GHz) / total with 1.5 mV of comparator | 2.63 / 3.03 mV | 2.36 / 2.79 | 2.58 / 2.99 | — | schematic | CI c6fa193 |
| sampling instant after the way clock's 50 % crossing | 17.5 ps | 21.6 | 14.5 | — | schematic | CI c6fa193 |
| t_d, way clock to latch line at 20 mV overdrive | 87 ps | 116 | 67 | ≤ 80 at ss (plan) | schematic | CI c6fa193 |
| CTLE boost at 8 GHz over DC into the bank (worse of precharge and evaluation) | 15.8 dB | 14.8 dB | 15.1 dB | ≥ 12 at ss | schematic | ss: CI c6fa193; tt, ff: ctle-sim |
| CTLE per-stage boost (1 / 2); flat stage droop at 8 GHz | 8.1 / 8.2; 0.55 dB | 7.7 / 7.7; 0.58 | 7.9 / 7.9; 0.66 | ≥ 7.5; ≤ 0.8 (plan) | schematic | as above |
| CTLE compression at ±400 mV at the pad | 0.15 dB | 0.28 dB | 0.06 dB | ≤ 1 (plan) | schematic | as above |
| front-end DC gain, pad to bank | −14.7 dB | −16.2 dB | −14.6 dB | — | schematic | as above |
| CTLE output noise, 10 MHz to 16 GHz | 1.63 mV | 1.63 | 1.41 | — | schematic | as above |
| channel SDD21 at 8 GHz | −16.0 dB | | | −16.0 ± 0.3 | model | pytest (`tests/test_channel.py`) |

The model's eye halves come out 6 to 8 mV wider than the lane's on the same bits,
codes and clock phase, at every corner, while the thresholds agree within 2.1 mV:
the model builds each level from the mean full-swing pulse response by
superposition and keeps the pulse to cursor 40, so it leaves out the front end's
residual nonlinearity and the slow tail beyond. The statistical eye at 1e-12 with
noise and jitter gives eye halves of 45.2 to 53.7 mV at tt, 42.0 to 46.3 mV at ss
and 35.8 to 41.9 mV at ff (model, CI c6fa193).

### Lane at tt: the 20 comparators

The offset drawn for each comparator (delvtrand σ 10.6 mV on each input device,
seed 20261, the same at every corner; dvtp − dvtn), its zero code and its code as
the logic found them on the model, the threshold the model predicts at the code
and the threshold measured on transistors (CI c6fa193). Comparator wNkM is
comparator M of way N.

| comparator | offset drawn (mV) | zero code | code | predicted (mV) | measured (mV) |
|---|---|---|---|---|---|
| w0k0 | +24.20 | +7 | +1 | -20.87 | -20.77 |
| w0k1 | -3.74 | -1 | -5 | -13.57 | -14.07 |
| w0k2 | -0.12 | +0 | +4 | +13.77 | +14.27 |
| w0k3 | +12.00 | +3 | +10 | +22.30 | +23.00 |
| w0k4 | -17.47 | -5 | +18 | +79.31 | +79.81 |
| w1k0 | +15.40 | +4 | -2 | -22.39 | -22.69 |
| w1k1 | -4.17 | -2 | -7 | -20.03 | -20.53 |
| w1k2 | +14.21 | +4 | +8 | +13.21 | +13.71 |
| w1k3 | +5.07 | +1 | +7 | +18.91 | +19.41 |
| w1k4 | -16.70 | -4 | +19 | +81.97 | +82.47 |
| w2k0 | +3.78 | +1 | -5 | -21.10 | -21.60 |
| w2k1 | +12.63 | +4 | +1 | -9.30 | -9.20 |
| w2k2 | +4.02 | +1 | +5 | +13.08 | +13.58 |
| w2k3 | -2.19 | -1 | +6 | +22.73 | +23.23 |
| w2k4 | +25.09 | +7 | +30 | +78.04 | +78.34 |
| w3k0 | -23.83 | -7 | -12 | -17.59 | -18.09 |
| w3k1 | +9.16 | +3 | +0 | -9.27 | -9.17 |
| w3k2 | +13.01 | +4 | +8 | +14.40 | +14.90 |
| w3k3 | -19.71 | -6 | +1 | +23.04 | +23.14 |
| w3k4 | +8.40 | +2 | +25 | +77.52 | +77.82 |

### The logic's bench

The `logic` bench (CI c6fa193) runs rx_logic under Icarus with cocotb, every
decision of the 20 comparators computed by the bank model (`model/bank.py`) from
typical parameters (`tests/cases/bank_tt.json`: h0 79.7 mV, h1 −16.1, h2 −4.1,
3.0 mV rms of noise, 1 ns of settling at the worst threshold between the old and
the new code after every change). All 19 cases passed, and the reset test, which
checks every output on every edge of both clocks from reset release through
training, counted no unknown output.

| case | what it shows | result |
|---|---|---|
| normal training | reset to TRAINED, then 1e5 PRBS7 bits | TRAINED, 0 errors; S thresholds within 2.5 LSB of mid + a·h1 + b·h2 |
| offset beyond reach | comparator 7 at +250 mV | FAIL ZERO_OUT_OF_REACH, comparator 7 |
| static 1, 1010 through the working short | far end sending during calibration | both TRAINED |
| PRBS through a failed short | the quiet check refuses | FAIL INPUT_NOT_QUIET |
| far end absent | no signal | FAIL NO_SIGNAL |
| reset in each state, restart in TRAINED and FAIL | clean restart | TRAINED each time |
| 500 MHz clock late | alignment after start | TRAINED |
| error comparator at +40 mV | S thresholds without E's offset | within 1.23 LSB |
| level past reach | h0 of way 2 ×2.7 | FAIL LEVEL_PAST_REACH, way 2 |
| settling on every code change | decisions taken after the wait | every zero code ideal |
| 50 calibrations with 3.0 mV of noise | false refusals of the quiet check | 0 of 50 |

Two slips are planted as patches on a copy (`tests/faults/`) and both were caught
in CI c6fa193: offset_cal taking its decisions without the wait after a code change
fails 16 of the 19 cases, and a boost stage's degeneration capacitor written 15f
in place of 150f closes the horizontal opening to 0 UI at every corner.

### CPU time (CI c6fa193)

| bench | tt | ss | ff |
|---|---|---|---|
| model | 1.8 CPU-min | 1.7 | 1.8 |
| lane (model, threshold search, transistor deck) | 25.9 | 24.6 | 26.7 |
| lane deck, a bit | 8.8 CPU-s | 8.2 | 8.8 |
| logic | 1.8 CPU-min | | |

The whole `.ci/run` took 1669 s on 8 cores and 93.2 CPU-minutes.

![channel loss](channel_loss.png) ![lane eye at tt](lane_eye_tt.png)

![model bathtub at tt](model_bathtub_tt.png) ![training at tt](training_tt.png)

The eye is the bank's input in the lane at tt (CI c6fa193), folded on each way's
clock edge, red for a 1 sent and blue for a 0; the dashed line is the comparators'
sampling instant from the model's characterisation. The bathtub is the model's
error probability against the sampling phase with the trained codes, and the
training trace the 20 codes that the logic drove from reset release, on the model
at tt (CI c6fa193).
