# daybreak-flash datasheet

daybreak-flash is a 16 Gb/s NRZ receiver slice on ASAP7 (predictive FinFET) at
0.7 V. A tapped 100 Ω termination and a three-stage CML CTLE drive a quarter-rate
bank of 20 StrongARM comparators, five a way on four 4 GHz phases, four at the
speculative thresholds of a two-tap loop-unrolled DFE and one at the upper data
level. Every comparator has its own 7-bit reference at its integration nodes,
which the logic trains, and the logic delivers a 32-bit word at 500 MHz. The
design is pre-layout: every analog block is a transistor schematic with estimated
wire loads, and nothing is drawn.

## Block diagram

```
bench TX ─ channel ─ pad/term ─ cal sw ─ CTLE1 ─ CTLE2 ─ CTLE3 ─┬─ way0: 5 × [DAC ─ StrongARM ─ SR ─ 2 latches] ─┐
0.8 Vppd   RLGC       200 fF     input   boost   boost   flat   ├─ way1 (4 GHz, 90°)                              ├─ din[39:0]
100 Ω      −16 dB     taps 0.35  short                          ├─ way2 (180°)                                    │
15 ps      @ 8 GHz                                              └─ way3 (270°)                                    ┘
                                                                          ▲ dac_code[139:0], code_load[3:0], cal_en
rx_logic:                                                                 │
din ─ rx_deser (clk2g, both edges) ─ 160-bit word @ clk500 ─┬─ dfe_select ─ data[31:0] ─ prbs7 checker
                                                            ├─ offset_cal (one engine, 20 comparators in turn)
                                                            ├─ ss_adapt (one datapath, four ways)
                                                            └─ train_seq, rx_regs (APB) ─ ref_codes (codes and loads) ─ dac_code, code_load
```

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
| code_load0 … code_load3 | in | way w's load request: while it is high (retimed onto the way's clock by `code_sync`), each precharge loads the way's five codes |
| cwks, cwkm5 … cwkm0 | in | 7-bit sign-magnitude code of comparator k of way w (s = 1 negative); a positive code raises the threshold; taken only while the way's load is high |
| qwka, qwkb | out | comparator k of way w: latch a holds even decisions, latch b odd ones, each for 500 ps |
| vdd, vss | supply | |

Comparator k of a way: k = 0..3 the speculative S(a,b), k = 2·(a = −1) + (b = −1),
with a = d[n−1] and b = d[n−2]; k = 4 the error comparator at the upper data level.
The logic takes the even lines of all ways on the rising edge of its 2 GHz clock and
the odd lines on the falling edge, each in a common window of 312.5 ps less the
decision delay plus the latch's own delay.

## Logic (`logic/rx_logic.sv`)

The logic takes the 40 latch lines at 2 GHz, the even lines (latch a) on the
rising edge of `clk2g` and the odd lines (latch b) on the falling edge, and shifts
them through four slots on every rising edge of `clk2g`. On each rising edge of
`clk500` the word register takes the last four, a 160-bit word of 32 UIs.
`dfe_select` picks S(d[n−1], d[n−2]) for every UI, carrying the last two decisions
across words, and the word leaves on `data`. A PRBS7 checker watches the data.
After reset the training sequencer calibrates every comparator's zero with the
input short on, adapts each way's speculative thresholds from its error
comparator and checks the link on PRBS7. `ref_codes` holds each of the 20 codes
once and drives them on `dac_code` with each way's `code_load`.

| port | direction | width | what |
|---|---|---|---|
| clk2g | in | 1 | capture clock, 2 GHz |
| clk500 | in | 1 | word clock, 500 MHz; its rising edge within ±50 ps of a falling edge of clk2g at the pins; may start after reset release |
| rst_n | in | 1 | asynchronous reset; released through two flip-flops on clk500 |
| din | in | 40 | `din[10w + 2k]` latch line a of comparator k of way w, `din[10w + 2k + 1]` its line b |
| dac_code | out | 140 | `dac_code[7i +: 7]` = {s, m5 … m0} of comparator i = 5w + k, sign-magnitude, s = 1 negative, −0 (0x40) apart from +0 (0x00); from registers on clk500, +0 at once while rst_n is low; a max-delay path of a word |
| code_load | out | 4 | way w's load: high for one word, a word after its codes change, the codes held a word after it falls; low at once while rst_n is low; a max-delay path of half a word |
| cal_en | out | 1 | high: input short on, for calibration |
| data | out | 32 | `data[u]` the decision of UI u of the word, u = 0 earliest |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB on clk500 |
| prdata[31:0], pready, pslverr | out | | APB; pready low only while an overridden code waits for its way's load; pslverr on an unmapped or misaligned address, or a code written without CTRL.code_override |
| trained, fail | out | 1 | the sequencer's state |

The logic counts codes along the DAC's 128 levels: −63 is level 0, −0 level 63,
+0 level 64 and +63 level 127, so −0 and +0 are two levels in every sum, mean and
comparison, and `ref_codes` writes the sign-magnitude field that the DAC takes.
"Code 0" is +0 (s = 0, m = 0): the reset load, the search's first trial and the
value that a CODE register override writes for 0x00; −0 is written as 0x40.

### Code load

A way's codes change on a word edge, one code a write. `code_load[w]` rises on
the next word edge for one word, and the way's codes hold for a word after it
falls. The DAC's `code_sync` retimes the load on the way's own clock, so its
latches take all seven bits together at the start of a precharge (see the
reference DAC below). A reset loads every way with +0; a restart writes +0
through the 20 codes, a code a word, and each way loads after its last. Every
decision that calibration or adaptation uses was made after its way's
`code_load` fell: a way's decisions count from the third word after the fall (the
word register and dfe_select's or the calibration engine's own register) plus
WAIT words. The update bench found every step settled 1.5 ns before `ld` fell at
tt and ss, so WAIT is 0 at reset.

### Training

| state | what happens | ends |
|---|---|---|
| RESET | every code +0, every way loaded | after reset release, with CTRL.auto_start set |
| CAL | cal_en high. One engine walks the comparators a way at a time in turn (w0k0, w1k0, w2k0, w3k0, w0k1, …). Each zero by a binary search along the 128 levels from +0, each vote the majority of the comparator's 8 decisions in one word; then four words of decisions at each of the two levels about the crossing, the pair moved a level (at most twice) while its upper level reads mostly 1 or its lower mostly 0, and the nearer level kept; a quiet check at ±4 levels with one dissent in 8 allowed; then each way's mean zero within ±8 levels of the bank's and the bank's within ±6 of the middle | ADAPT, or FAIL with ZERO_OUT_OF_REACH, INPUT_NOT_QUIET or INPUT_NOT_QUIET_WAY |
| ADAPT | One datapath serves the four ways, a way a word in turn. Each way's error comparator tracks its levels in pairs, L(+1, a, b) then L(−1, a, b), for the four S comparators in turn: sign-sign steps from 8, halved at each reversal to 1, then 32 steps of 1 whose levels are averaged. When a pair is done, T(a, b) = (L(+1, a, b) + L(−1, a, b))/2 − zE is rounded to the nearest level, a half away from zero, and S(a, b) = zS + T is written. E ends at zE plus half the last pair's span | CHECK, or FAIL with LEVEL_PAST_REACH, CODE_PAST_REACH or NO_SIGNAL |
| CHECK | once every way has settled after its last load, PRBS7 lock, then CHECK_WORDS words without an error | TRAINED, or FAIL with NO_LOCK or CHECK_ERRORS |
| TRAINED | with CTRL.bg_adapt set, adaptation keeps sweeping and the codes follow it; clear (the reset value), the codes are held | a restart or reset |
| FAIL | codes held, CAUSE names the reason and the comparator or way | a restart or reset |

A code that would pass the end of the reference's reach is a cause, never a clamp.
Each state has a time-out in clk500 cycles.

### Registers

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x8 | [0] restart (write 1, reads 0), [1] bg_adapt, [2] code_override, [3] auto_start |
| 0x04 | STATUS | ro | 0 | [2:0] state (0 RESET, 1 CAL, 2 ADAPT, 3 CHECK, 4 TRAINED, 5 FAIL), [3] trained, [4] fail, [5] prbs_lock, [6] cal_en |
| 0x08 | CAUSE | ro | 0 | [3:0] cause, [12:8] index (comparator, way, or 31 for the bank) |
| 0x0C | WAIT | rw | 0 | [3:0] words after the third word from code_load's fall before a decision counts |
| 0x10 | TIMEOUT_CAL | rw | 4096 | [15:0] clk500 cycles |
| 0x14 | TIMEOUT_ADAPT | rw | 65535 | [15:0] |
| 0x18 | TIMEOUT_CHECK | rw | 4096 | [15:0] |
| 0x1C | CHECK_WORDS | rw | 64 | [15:0] |
| 0x20 | MIN_EYE | rw | 8 | [6:0] least span of a pair, L(+1, a, b) − L(−1, a, b), in levels |
| 0x24 | PRBS_ERRORS | ro, write clears | 0 | [15:0] bit errors while locked, saturating |
| 0x28 | PRBS_WORDS | ro, write clears | 0 | [23:0] words checked while locked, saturating |
| 0x2C | TRAIN_CYCLES | ro | 0 | [19:0] clk500 cycles from reset release to TRAINED, saturating |
| 0x40 + 4i | CODE[i] | rw | 0 | [6:0] the field on dac_code; a write needs CTRL.code_override (else pslverr), holds the engines, waits with pready low until the way's last load is done, and goes out through the load sequence |
| 0x90 + 4i | ZERO[i] | ro | 0 | [6:0] the zero that calibration found, as a field; +0 until calibration has passed comparator i |

Background adaptation (CTRL.bg_adapt) is off at reset, since the update bench
still counts wrong decisions on transistors (pending `bench_update_ci`): in
TRAINED with it set, the error comparators sweep their levels again and the
speculative codes follow them, each change through the load sequence.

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
bench, **layout** the logic routed by the kit's stock OpenROAD flow. *CI 2d8d4ef*
is the whole `.ci/run` on a clean clone of 2d8d4ef, this revision's circuits (the
DAC of 1c789b2, whose code units share a source resistor) and logic: 1248 s and
121.5 CPU-minutes on 8 cores, SIGNOFF OPEN. *signoff sim on 1c789b2* is `signoff
sim signoff/rx.toml dac` at each corner on the same circuits. *CI c055f75* is the
whole `.ci/run` on a clean clone of c055f75: the lean logic on the circuits of
a432155, whose references' figures it repeats. *CI d187eca*
is the whole `.ci/run` on a clean clone of d187eca, the DAC with static code latches
(the model's block simulations, the logic trained on the model, the statistical
eye, the lane on transistors, the references' thresholds, the CTLE bench and the
logic bench). *sim eaf4e91* is `signoff sim signoff/rx.toml dac` at each corner on
the DAC of eaf4e91, which d187eca carries unchanged. *CI a432155* is the whole
`.ci/run` on a clean clone of a432155: the circuits, model and logic of
d187eca; every row of its values.csv but the references' is the same as in CI c452f59,
which gave d187eca's figures;
its dac bench places the carries from ±63 resolved to 0.16 mV, so the references'
figures differ (ss's largest step by 0.24 mV). *CI 7cabe23* is the whole `signoff
run signoff/rx.toml` of `.ci/run` on commit 7cabe23, before the DAC's rebuild; its
CTLE and logic are this revision's. *make flow* is `signoff run signoff/flow.toml`
on 7cabe23 (doc/flow.md). Each lane run simulates 128 compared bits; that shows the
lane working at a corner and proves no low error rate. A figure from the model is
an estimate, with 0.3 ps rms random jitter, 1 ps of interleave skew and the noise
at a decision listed below.

| figure | tt | ss | ff | limit | from | run |
|---|---|---|---|---|---|---|
| PRBS7 errors through pads and channel, trained codes | 0 | 0 | 0 | 0 | lane | CI 2d8d4ef |
| bits compared after the sync, in one run | 128 | 128 | 128 | ≥ 127 | lane | CI 2d8d4ef |
| vertical margin, worst over the bits | 64.4 mV | 51.9 | 47.4 | ≥ 20 mV | lane | CI 2d8d4ef |
| analog energy, all that the IP draws from vdd | 0.308 pJ/bit | 0.246 | 0.378 | ≤ 1.2 at tt | lane | CI 2d8d4ef |
| model eye halves against the lane's, worst of eight | 12.2 % | 16.2 | 15.5 | ≤ 20 % | model and lane | CI 2d8d4ef |
| horizontal opening at an estimated 1e-12 | 0.670 UI | 0.615 | 0.623 | ≥ 0.2 UI | model | CI 2d8d4ef |
| eye height at an estimated 1e-12, trained codes; with every threshold on its target | 46.7 mV; 49.5 | 39.3; 43.2 | 33.8; 38.6 | 95 % of the exact (aim) | model | CI 2d8d4ef |
| training time, reset release to TRAINED, link time | 7.68 µs | 7.50 | 7.71 | stretch; < 10 (plan) | model | CI 2d8d4ef |
| thresholds measured at the trained codes against the model's prediction, worst | 1.06 mV | 2.03 | 1.65 | — | lane | CI 2d8d4ef |
| capture window at the logic's instants (setup + hold) | 248 ps | 208 | 265 | > 0 | lane | CI 2d8d4ef |
| main cursor h0 / h1 / h2 at the bank | 79.3 / −17.2 / −4.4 mV | 70.0 / −11.2 / −7.8 | 67.4 / −13.0 / −0.0 | h0 70–80 (plan) | model's block simulation | CI d187eca |
| reference step per code (one comparator, ±32) | 3.13 mV | 3.19 | 3.00 | 3.35 ± 8 % (plan) | schematic | CI 2d8d4ef |
| noise at a decision: CTLE output (1 MHz to 100 GHz) / total with 1.5 mV of comparator | 2.97 / 3.33 mV | 2.59 / 2.99 | 2.95 / 3.31 | — | schematic | CI d187eca |
| sampling instant after the way clock's 50 % crossing | 20.1 ps | 24.3 | 17.0 | — | schematic | CI d187eca |
| t_d, way clock to latch line at 20 mV overdrive | 94 ps | 124 | 72 | ≤ 80 at ss (plan) | schematic | CI d187eca |
| CTLE boost at 8 GHz over DC into the bank (worse of precharge and evaluation) | | 14.9 dB | | ≥ 12 at ss | schematic | CI 7cabe23 |
| CTLE per-stage boost (1 / 2); flat stage droop at 8 GHz | | 7.7 / 7.7; 0.58 dB | | ≥ 7.5; ≤ 0.8 (plan) | schematic | CI 7cabe23 |
| CTLE compression at ±400 mV at the pad | | 0.28 dB | | ≤ 1 (plan) | schematic | CI 7cabe23 |
| front-end DC gain, pad to bank | | −16.3 dB | | — | schematic | CI 7cabe23 |
| CTLE output noise, 10 MHz to 16 GHz | | 1.77 mV | | — | schematic | CI 7cabe23 |
| references: reach, reversals, largest step | 170 mV, 0, 3.63 mV | 176, 0, 3.69 | 157, 0, 3.22 | ≥ 150; 0; ≤ 4 | schematic | signoff sim on 1c789b2 |
| comparator offset after calibration, worst of 60 | 3.46 mV | 5.54 | 3.76 | ≤ 8 (stretch ≤ 4) | schematic | make offset, 1c789b2 |
| channel SDD21 at 8 GHz | −16.0 dB | | | −16.0 ± 0.3 | model | pytest (`tests/test_channel.py`) |

The CTLE at tt and ff (`signoff sim signoff/rx.toml ctle --corner tt` and `--corner
ff` on the analog design of CI 7cabe23, outside CI) boosts 15.8 and 15.2 dB at 8 GHz,
compresses 0.15 and 0.06 dB at ±400 mV and gains −14.7 and −14.6 dB at DC.

### Energy by block

The lane's energy is all that the IP draws from vdd over the compared bits (lane on
transistors, CI d187eca); the CTLE chain's share is its DC power in the ctle bench
(schematic: CI 7cabe23 at ss, `signoff sim signoff/rx.toml ctle` at tt and ff on the
same CTLE), and the rest, the bank with its references, latches and clock buffers,
`code_sync` and the bias, is the difference. The logic's power is not estimated.

| block | tt | ss | ff |
|---|---|---|---|
| CTLE chain (three stages) | 2.67 mW, 0.167 pJ/bit (54 %) | 2.27 mW, 0.142 (57 %) | 3.03 mW, 0.189 (50 %) |
| bank: 20 comparators and references, 40 latches, clock buffers, code_sync; bias | 2.29 mW, 0.143 pJ/bit | 1.68 mW, 0.105 | 3.07 mW, 0.192 |
| the IP, all it draws from vdd at 16 Gb/s | 4.96 mW, 0.310 pJ/bit | 3.95 mW, 0.247 | 6.10 mW, 0.381 |

The references draw a steady current: the pedestal's 76 units and the code's, about
70 to 115 µA a DAC at tt (a pedestal unit about 0.89 µA, a code unit 0.735 µA on
average over full scale, `make dac-static` on 1c789b2), from dp and dn in evaluation
and from vdd in precharge.

### Reference DAC

Each reference is a sign-magnitude current DAC of 84 devices into its comparator's
integration nodes (`spice/ref_dac7.sp`). Its units are 6 fins of lvt on 167 kΩ
each, degenerated so that a unit's current follows its resistor. Bits 0 to 3 are
binary branches, and the top two bits switch three 16-unit segments, so that a
15/16, 31/32 or 47/48 carry trades 15 binary units for one segment. Each branch is
switched at its drain. The code units' resistors meet on one node 650 Ω above vss,
which every unit switched on raises, so the code current bends under full scale:
its step runs from 1.22 units at +0/+1 to 0.82 at +62/+63 at tt (`make dac-static`).
The input pair needs more input per unit of current as it is steered, and the two
bends cancel, so the thresholds' steps come out even. A pedestal of 38 units, on
their own resistors, sits under each side at every code,
its copy on the other side, so that the sign switches, the cascodes and the steering
carry the same current at code 0 as near full scale; the difference between the
sides is the code. A cascode on the shared `vcas` holds the array while the
integration node falls. A transmission gate a side steers the current into dp or dn
while the comparator evaluates, and a pmos draws it from vdd while it precharges.

The unit current comes from `rx_bias`: a replica of the comparator's input pair
driven by ±dV/2 about the bank's common mode, its difference current sunk by eight
units built as the DAC's. dV = 0.158·vdd − 0.057·cm, 82.1 mV at tt, rises faster
than vdd, since the comparator's step per volt of dV falls from ss to ff. vbn_dac
holds 10 pF and vcas, 0.7·vdd from a divider, 10 pF.

The seven code bits pass transmission gates that are open only while the enable
`ld AND NOT clk`, a nand and an inverter, is high, so a code is taken only in a
precharge that starts while the way's `ld` is high, all bits together. `ld` is the way's `code_load` retimed by
`code_sync`, two static flip-flops on the way's clock, so `ld` changes only in
evaluation. Each bit is held in a static latch, the transmission gate into a pair
of one-fin inverters that drive the switch gates, so between loads a code holds for
as long as the logic keeps it, and a bit that changes while `ld` is low changes
nothing. The latches have no reset and come up at any code. Dynamic storage on the
switch gates, 24 devices fewer, drifted by more than half an LSB between loads
(notes/dac-dynamic-code-hold.md).

The `dac` bench bisects thresholds directly on the comparators of the lane's
mismatch draw: both codes of every carry (±0/±1, ±3/4, ±7/8, ±15/16, ±31/32, ±47/48
and ±62/63) on the three with the most positive, the most negative and the smallest
offset, and ±63 on all 20. Each search runs in a bank run about a prediction, after
two warm-up trials (`model/sar.py`). The comparator remembers its last decision
over a band that grows with the code, so every searched trial of a carry follows
a trial forced 25 mV to a 1, and both codes of a carry are read after the same
decision (notes/comparator-memory-with-code.md; its seat is the comparator's tail
node, which the precharge leaves where the inputs and the last decision put it,
notes/comparator-tail-memory.md): six searched trials in a run of
twelve, about the line from the offset to ±63 raised by 1 mV at mid-scale, to
0.13 mV. A threshold moves with the codes of the other DACs on its bias
(notes/dac-neighbour-codes.md), so both codes of a carry share a deck and a deck
holds codes of about one magnitude. Reach counts from 0 V with each comparator's
offset in it, and a step counts as reversed once the brackets of its two codes
part, from −0 to +0 too. Two searches of one comparator at +63, after a forced 1
and after a forced 0, bound its memory.

| dac bench (signoff sim on 1c789b2) | tt | ss | ff | limit |
|---|---|---|---|---|
| reach from 0 V, least of the 20 | 170.3 mV (w2k4 at +63) | 176.1 (w3k0 at −63) | 156.8 (w0k0 at +63) | ≥ 150 mV |
| code steps where a reference falls | 0 | 0 | 0 | 0 |
| largest step between adjacent codes | 3.63 mV (w0k2, +15 to +16) | 3.69 (w3k0, +15 to +16) | 3.22 (w0k2, −1 to −0) | ≤ 4 mV |
| smallest carry step | 0.52 mV (w3k0, −0 to +0) | 1.03 (w3k0, −0 to +0) | 0.26 (w2k4, −0 to +0) | |
| mean step (LSB), from ±63 of the 20 | 3.10 mV | 3.20 | 2.88 | 3.35 ± 8 % (plan) |
| INL at the carry codes, endpoint fit | 0.49 LSB | 0.92 | 1.37 | ≤ 1 (plan) |
| E-to-S step match within a way, worst | 0.58 % | 1.18 | 0.49 | ≤ 3 % (plan) |
| memory of the last decision, w0k2 at +63 | 1.36 mV | ≥ 2.03 (a bound) | 0.52 | |
| CPU | 20.2 CPU-min | 19.9 | 20.4 | 5 (plan) |

The carries step 2.4 to 3.7 mV, with no trend towards full scale: the largest lie
at the 15/16 carries and at −1/−0, where the bent code current gives its largest
units, and the INL is under the plan's 1 LSB at tt and ss. At ss a threshold read
after forced 1s moves by about half a millivolt with how the search reaches it (in
CI d187eca, on the DAC before this one, the searches' placing alone moved ss's
largest step from 3.85 to 3.33 mV); the comparator's memory
(notes/comparator-tail-memory.md) is the likely cause, not a measured one. The
three corners ran at once beside the `dac_ends` bench, 20 to 24 ngspice processes
on 8 cores, so their CPU figures stand above CI's.

The LSB lies within 11 % over tt, ss and ff, 4 to 14 % under the plan's 3.35 mV: it
is held where fast transistors at 0.735 V keep 150 mV of reach for the comparator
whose offset takes most from it.

With slow transistors at 0.735 V, where the unit is largest, a nominal reference
with the other 19 at +0 steps 3.96 mV at most at its ends at −40 C and 3.97 mV at
105 C, and reaches 228.6 / 226.5 mV, past the 215 mV that the upper data level and
the largest offset of the lane's draw need there (schematic, `make dac-ends` on
1c789b2, doc/dac_ends.md). Both meet the 4 mV row by less than the half millivolt
of the bench's repeatability at ss. With fast transistors at 0.665 V the nominal
reference reaches 157.2 mV at −40 C and 168.7 mV at 105 C; the least of the lane's
draw, whose offsets reach 25 mV, has not been run there (pending
`crossed_ref_range`).

`make dac-full` (doc/dac_full.md) searches every carry of all 20 comparators, as
drawn and with delvtrand on every device of each DAC at 18.4 mV / √nfin over three
seeds, each comparator with its own draw. It has run at tt only, on the DAC of
eaf4e91: 121 bank runs, 361 CPU-minutes in 48 minutes with four bank runs at once on
8 cores.

| make dac-full at tt (DAC of eaf4e91) | as drawn | seed 20271 | seed 20272 | seed 20273 |
|---|---|---|---|---|
| references with a reversed step, of 20 | 0 | 6 | 6 | 6 |
| where they reverse | | −0 to +0, all six | −0 to +0, all six | −0 to +0, all six |
| most negative step | +0.77 mV (smallest) | −3.87 mV | −2.32 | −3.36 |
| largest step | 3.87 mV | 4.90 (−0 to +0) | 4.65 (+47 to +48) | 6.19 (−0 to +0) |

As drawn every carry of all 20 holds within 4 mV. Under the DAC's own mismatch about
a third of the references reverse between −0 and +0: the sign bit swaps the code
side's pedestal with the dummy's, so that step is twice the pedestals' difference,
about an LSB of σ against the 1.0 to 1.3 mV drawn (notes/dac-zero-step-mismatch.md).
The magnitude carries hold their sign, as a scratch operating-point Monte Carlo of
the DAC alone (100 draws at tt) had found for them: the worst, 15 to 16, at 0.97 LSB
with σ 0.30 LSB. The matching target, no reversal at 3σ, is not met (pending
`dac_matching`); ss and ff are not run.

The fix was built and run on the branch `dac-half-unit` (37b875b): the pedestals
fixed to their sides below the sign switches and a half unit always on the code
side, 85 devices, so the sign swaps only the code's current and −0 to +0 is one
unit. There `make dac-full` at tt (121 bank runs, 421 CPU-minutes) found no reversal
in any of the 60 references of the three seeds (smallest step 1.15 mV) and −0 to +0
2.88 mV as drawn. It is not in this revision: the logic computes its codes in
sign-magnitude values, whose line runs through 0, so with the half unit its S
codes came out up to 2.63 LSB from their targets and the logic bench failed 5 of
19 cases; the lane's margins fell to 58.9 / 49.6 / 50.8 mV, and ss's largest step
read 4.10 mV (CI of 37b875b, runs/ref_dac/ attempt 8). It waits for the logic and
the model to count codes along the DAC's 128 levels (notes/dac-zero-step-mismatch.md).
The DAC's settled current at every carry
(`make dac-static`, 20 CPU-s) is the check that catches the fault `dac_bit4_units`.

### Calibration through the front end

In calibration the switch opens a series PMOS of 80 fins (about 155 Ω at ss)
between each tap and CTLE1's gate and closes a shunt PMOS of 80 fins from each gate
to the centre tap. A far end that keeps sending then reaches the bank only through
the open series switches.

| ctle bench, cal_en high | tt | ss | ff |
|---|---|---|---|
| static 1 at the far end, differential at the bank | 0.00003 mV | 0.0048 mV | < 0.00001 mV |
| 1010 at 16 Gb/s, worst at the bank over settled periods | 0.0002 mV | 0.031 mV | < 0.00001 mV |
| series switch, tap to CTLE1's gate at 40 GHz (normal operation) | −0.85 dB | −1.32 dB | −0.52 dB |

The bank may see 0.5 mV. These come from the ctle bench: at ss in CI 7cabe23
and at tt and ff from `signoff sim signoff/rx.toml ctle --corner tt` and
`--corner ff` on the same design. The switch's thermal noise raises the CTLE's
output noise to 16 GHz from 1.63 to 1.80 mV at tt.

The `offset` bench (`make offset`, outside CI for its cost) calibrates three dies
of 20 comparators a corner (delvtrand σ 10.6 mV on each input device, seeds 20262,
20263 and 20264) through the whole receiver with cal_en high: pads, termination,
switch, bias, CTLE and the bank on transistors, the codes chosen step by step by
offset_cal's search (a Python model that `tests/test_offset_search.py` holds to the
RTL under Icarus), one decision a step. Dies 20262 and 20263 calibrate with the far
end idle, die 20264 with a 1010 at 16 Gb/s at full swing on the pads. The residual
is each comparator's threshold at the code found, bisected on the bank with a clean
input.

| offset bench (make offset, 1c789b2) | tt | ss | ff |
|---|---|---|---|
| residual, worst of 60 (row ≤ 8 mV, stretch ≤ 4 mV) | 3.46 mV | 5.54 mV | 3.76 mV |
| die 20262 / 20263 (far end idle) | 3.46 / 2.84 mV | 5.54 / 3.50 | 3.76 / 3.38 |
| die 20264 (1010 at the far end) | 3.00 mV | 3.52 | 3.01 |
| differential at the bank in calibration, die 20264 | 0.19 mV | 0.15 | 0.24 |
| CPU | 37.6 CPU-min | 35.7 | 35.2 |

With no noise the counts at the last two codes always tie and keep the upper one,
so each residual lies between 0 and about one step; noise on silicon lets the count
keep the nearer code. One comparator of the 60 at ss, w2k4 of die 20262 (offset
+30.1 mV, code +11), kept a code one step higher, 5.54 mV from zero, where the other
comparators of that die lie 0.2 to 3.0 mV from it: over the 4 mV stretch bound,
within the 8 mV row. Its searches were not taken apart. Every run found its
operating point from scratch, since the bench's DAC sweep for the nodesets does not
give `ref_dac7` its `ld` and `vcas` ports (pending `offset_nodesets`), which doubles
the bench's CPU against the run on 725d4a4 (18.2 to 18.4 CPU-minutes a corner).

### Live code updates

A way's codes change on the logic's word clock and reach the DACs through the
load protocol: the new bits of a way's comparators arrive while its `code_load` is
low, `code_load` then stays high for a word, and the codes hold for a word after
it falls. `code_sync` retimes `code_load` onto the way's 4 GHz clock, so `ld` rises
and falls only in evaluation and the latches open in whole precharges.

| code_sync (make sync on cb6a352) | tt | ss | ff |
|---|---|---|---|
| ld edges outside the clock's high phase, in the bench's run | 0 | 0 | 0 |
| clock to ld, the first flip-flop's setup | 25.4 / 25.4 ps | 33.8 / 33.6 | 19.6 / 19.9 |
| latency from code_load to ld, in way periods | 1.13 to 2.19 | 1.17 to 2.25 | 1.10 to 2.14 |
| regeneration time constant τ of the first flip-flop | 2.21 ps | 3.18 | 1.61 |
| MTBF at one load a word, a way | 3.3e23 years | 2.2e9 | 2.3e41 |
| energy a clock period | 1.27 fJ | 1.21 | 1.53 |
| CPU | 3.0 CPU-min | 2.8 | 4.8 |

The `update` bench (`make update`, outside CI, doc/update.md) runs the bank with no
mismatch through that protocol: each changed comparator's bits arrive at seeded
random instants within a word while `code_load` is low, and the steps are 15↔16,
31↔32, 62↔63, −8↔−4, +4→−4 and an error comparator's jump from +25 to −25, while
every comparator decides half an LSB from its thresholds. It counts a quiet
comparator's wrong decision, a changed comparator's decision off its old code
before its latches open, and one on neither code after they open.

| update bench (make update on the DAC of eaf4e91, static latches; the tree was 1bcd985 with that DAC) | tt | ss | ff |
|---|---|---|---|
| wrong decisions: before the load / on neither code / quiet neighbours | 4: 1 / 1 / 2 | 4: 3 / 1 / 0 | 26: 5 / 3 / 18 |
| settling from ld's fall to the new code on every comparator | −1538 ps | −1550 ps | not reached (+16→+15, +32→+31, +25→−25, +4→−4) |
| largest move of a quiet neighbour's threshold across a code change | 0.045 LSB | 0.033 | 0.035 |
| LSB at the update codes | 2.82 mV | 2.89 | 2.70 |
| CPU, eight ngspice runs sharing the machine | 41.4 CPU-min | 40.7 | 41.8 |

A code change, the 50-code jump included, moved no neighbour's bisected threshold
by more than a few hundredths of an LSB, and at tt and ss every step was on its new
code 1.5 ns before `ld` fell. With dynamic storage on the switch gates (make update
on 6e5dd44) the same bench counted 23 / 5 / 40 wrong decisions, the held codes
drifting. Of the wrong decisions left, all but w3k3's first decision after its −4
to −8 load (0.5 LSB past the new code at tt and ss) are comparators at +25 and +31
(+63 at ss) deciding 0 on probes half an LSB above thresholds that their bisections
read about 1.3 mV lower. At ff the same deck run again with no bit changing, with
`code_load` never rising, and with the changed comparators' inputs held as quiet
ones gave them the same wrong decisions, so they are not the load's: the comparator
remembers more than the one decision the bench forces
(notes/update-probe-memory-bias.md). The bench's 0 wrong decisions is on the
pending list (`bench_update_ci`).

### Crossed corners

Each block's shortest bench was run once outside CI at the crossings that the
ranges allow: `make crossed` on the design of 725d4a4 (the `ctle` deck, the `model`
bench with its comparator characterisation and training, and the `dac` bench; the
ctle deck as the command bench `ctle_deck` of `signoff/extra.toml` where R and C
are crossed, since `signoff sim` refuses `--at rscale` on a deck). The generated
table is `doc/crossed.md`.

| crossing | CTLE boost at 8 GHz | h0 at the bank | training | opening at 1e-12 (model) | reach; largest step; INL | result |
|---|---|---|---|---|---|---|
| ss at −40 C | 17.2 dB | 113.5 mV | TRAINED, 2.37 µs | 0.690 UI | 190 mV; 3.74 mV; 0.77 LSB | works; h0 far above the plan's 70–80 mV |
| ff at 105 C and 0.665 V | 13.5 dB | 36.8 mV | TRAINED, 2.15 µs | 0.488 UI | 178 mV; 3.87 mV; 1.69 LSB | works; h0 far under the plan |
| ss with R and C −15 % | 10.8 dB | 30.0 mV | TRAINED, 2.19 µs | 0.395 UI | 180 mV; 3.95 mV; 1.56 LSB | CTLE boost under the 12 dB row |
| ff with R and C +15 % | 21.8 dB | no figure | FAIL LEVEL_PAST_REACH, way 3 | no figure | 198 mV; 3.85 mV; 1.10 LSB | training fails |
| tt, line common mode 0.47 V | 14.7 dB | | | | | works; DC gain −13.2 dB against −14.7 |
| tt, line common mode 0.53 V | 16.9 dB | | | | | works; DC gain −16.8 dB |

The leakage of a 1010 in calibration stays under 0.02 mV at every crossing, and the
CTLE's output common mode within 0.482 to 0.522 V. What fails is the front end's
gain, which follows the ratio of its resistors to its transistors' gm more than
the plan assumed: h0 runs from 30 to 114 mV over the crossings, and with fast
transistors and high resistors the CTLE over-equalises by 22 dB and the levels pass
the references' reach. Neither case is mended; both stand on the pending list
(`crossed_ss_rc_low`, `crossed_ff_rc_high`). At ff with 105 C and 0.665 V the
ctle bench first stopped because its evaluating bank settled on the wrong side;
that bench fault was mended (notes/bank-latch-side.md). The lane was not run at any
crossing.

The table takes slow transistors at −40 C with 0.665 V only, and its references'
figures are those of the DAC of 725d4a4; the references where slow transistors meet
0.735 V and fast ones 0.665 V are under the reference DAC above (`make dac-ends`). At
ss, −40 C and 0.735 V the `model` bench's training on the model (`signoff sim`, on
the circuits of 37d1960) ended in INPUT_NOT_QUIET (pending `crossed_ss_cold_high`).

### Doubled wire loads

Nothing analog is drawn on this kit, so the one layout is every wire load doubled
(`cwire` 0.3 fF in place of 0.15 fF). `make wires2x WIRES2X_RUN=build/ci/676e40f`
on 676e40f ran the `ctle`, `dac` and `lane` benches at tt, ss and ff and the
`offset` bench at ss with doubled loads, beside the estimated loads of CI 676e40f
and of an `offset` run at ss on the same commit; the generated table is
`doc/wires2x.md`. Lane figures are on transistors, 128 bits a corner; the ctle bench
runs at ss only in CI, so its tt and ff columns have no estimated value.

| figure (estimated → doubled) | tt | ss | ff | limit |
|---|---|---|---|---|
| lane errors in 128 bits | 0 → 0 | 0 → 0 | 0 → 0 | 0 |
| lane margin | 59.7 → 56.2 mV | 54.6 → 50.5 | 49.5 → 47.7 | ≥ 20 mV |
| energy | 0.285 → 0.294 pJ/bit | 0.232 → 0.240 | 0.345 → 0.355 | ≤ 1.2 at tt |
| model against lane, worst eye half | 13.6 → **20.4 %** | 11.8 → **20.3** | 15.0 → **21.1** | ≤ 20 % |
| horizontal opening (model, estimate) | 0.657 → 0.636 UI | 0.624 → 0.641 | 0.636 → 0.651 | ≥ 0.2 UI |
| CTLE boost at 8 GHz | 15.1 dB | 14.9 → 14.0 | 14.6 | ≥ 12 at ss |
| reference reach from 0 V | 187 → 196 mV | 180 → 188 | 198 → 196 | ≥ 150 mV |
| largest reference step | 3.64 → 3.91 mV | 3.87 → **4.11** | 3.89 → 3.90 | ≤ 4 mV |
| reference reversals | 0 → 0 | 0 → 0 | 0 → 0 | 0 |
| offset after calibration, worst of 60 | | 3.43 → 3.44 mV | | ≤ 8 mV |

The lane carries data with doubled loads at every corner, and loses 2 to 4 mV of
margin. Two rows fail. The model's agreement with the lane misses its 20 % row at
every corner: the lane's eye halves shrink by 1 to 11 mV and the model's by less (by 7
mV at most, and five of them, at ff, grow by up to 1 mV), since the model's pulse responses
take the bank in precharge only (pending `model_bank_load`) and so miss what the
comparators' doubled internal loads do to the bank's input in evaluation. At ss the references' largest step, -60 to -59 of w3k2,
reaches 4.11 mV: doubling the integration nodes' loads raises the LSB from 3.27 to
3.39 mV and the step near full scale with it. Both stand on the pending list
(`wire_model_agreement`, `wire_ref_step`). The first run of the target also
showed two faults of the benches at ss, both mended before this one: a threshold
search read a slow decision too early (notes/dac-search-late-decision.md), and an
offset run from its nodesets stalled at its first clock edge
(notes/offset-nodeset-stall.md); in this run that fallback ran once more.

### Lane at tt: the 20 comparators

The offset drawn for each comparator (delvtrand σ 10.6 mV on each input device,
seed 20261, the same at every corner; dvtp − dvtn), its zero code and its code as
the logic found them on the model, the threshold the model predicts at the code
and the threshold measured on transistors (CI 7cabe23). With background
adaptation on, each error comparator's code is the level it was visiting when the
codes were read. Comparator wNkM is
comparator M of way N.

| comparator | offset drawn (mV) | zero code | code | predicted (mV) | measured (mV) |
|---|---|---|---|---|---|
| w0k0 | +24.20 | +7 | +0 | -24.08 | -24.18 |
| w0k1 | -3.74 | -1 | -6 | -16.34 | -17.21 |
| w0k2 | -0.12 | +0 | +3 | +10.21 | +10.51 |
| w0k3 | +12.00 | +4 | +11 | +25.02 | +25.89 |
| w0k4 | -17.47 | -5 | +13 | +61.50 | +62.56 |
| w1k0 | +15.40 | +4 | -2 | -21.91 | -22.40 |
| w1k1 | -4.17 | -1 | -5 | -12.60 | -13.47 |
| w1k2 | +14.21 | +4 | +8 | +12.79 | +13.85 |
| w1k3 | +5.07 | +2 | +9 | +25.25 | +26.31 |
| w1k4 | -16.70 | -5 | +12 | +57.24 | +58.31 |
| w2k0 | +3.78 | +1 | -5 | -20.46 | -21.52 |
| w2k1 | +12.63 | +4 | +1 | -9.18 | -9.08 |
| w2k2 | +4.02 | +1 | +5 | +13.00 | +13.49 |
| w2k3 | -2.19 | -1 | +7 | +25.90 | +26.38 |
| w2k4 | +25.09 | +7 | +25 | +59.26 | +59.74 |
| w3k0 | -23.83 | -7 | -13 | -20.04 | -21.10 |
| w3k1 | +9.16 | +3 | -1 | -12.54 | -12.64 |
| w3k2 | +13.01 | +4 | +8 | +13.75 | +14.82 |
| w3k3 | -19.71 | -6 | +2 | +26.46 | +26.36 |
| w3k4 | +8.40 | +2 | +20 | +58.92 | +59.79 |

### The logic's bench

The `logic` bench (CI c055f75) runs rx_logic under Icarus with cocotb, every decision
of the 20 comparators computed by the bank model (`model/bank.py`) from typical
parameters (`tests/cases/bank_tt.json`: h0 79.7 mV, h1 −16.1, h2 −4.1, 3.0 mV rms
of noise). The bank model's DAC latches start at seeded random codes that no reset
clears, and take a way's codes only while its `code_load`, one to three way
periods late (seeded), is high; after each code that a latch takes, the comparator
answers for 1 ns from the worst threshold between the old and the new code. Its
code line comes from the parameters: −0 and +0 at one threshold (the DAC of this
revision), or half a step either side of the offset (the half-unit DAC). All 23
cases passed, and the reset test, which checks every output while reset is held
and on every edge of both clocks from reset release through training, and fails
on any result of its own, counted no unknown output.

| case | what it shows | result |
|---|---|---|
| normal training | reset to TRAINED, then 1e5 PRBS7 bits with background adaptation moving the codes | TRAINED in 7.60 µs, 0 errors in 1e5 bits; S thresholds within 1.43 LSB of mid + a·h1 + b·h2, E within 0.64 LSB of mid + h0 |
| offset beyond reach | comparator 7 at +250 mV | FAIL ZERO_OUT_OF_REACH, comparator 7 |
| static 1, 1010 through the working short | far end sending during calibration | both TRAINED |
| PRBS through a failed short | the quiet check refuses | FAIL INPUT_NOT_QUIET |
| far end absent | no signal | FAIL NO_SIGNAL |
| reset in each state, restart in TRAINED and FAIL | dac_code +0 and code_load low at once, the latches untouched, then the reset load | TRAINED each time; in RESET with 20 overridden codes not +0 |
| 500 MHz clock late | alignment after start | TRAINED |
| clk500 50 ps early, 50 ps late | the word phase at both ends of its budget | TRAINED both |
| error comparator at +40 mV | S thresholds without E's offset | within 1.87 LSB |
| both cases again on the half-unit code line | −0 and +0 half a step either side of the offset | both TRAINED, S within 1.51 and 1.30 LSB |
| level past reach | h0 of way 2 ×2.7 | FAIL LEVEL_PAST_REACH, way 2 |
| settling | every load three way periods late, 1.5 ns of settling, 4.5 mV of noise | every zero within a level, TRAINED |
| 50 calibrations with 3.0 mV of noise | false refusals against the bound of one in 1000 | 0 of 50, every zero within a level |

Each changed case was run once on a scratch copy with a slip that it should
catch, and each failed there: a logic whose quiet check never reports NO_SIGNAL
ended `far_end_absent` in NO_LOCK; a calibration that keeps the level below its
pair missed `calibration_noise` (19 refusals in 50, zeros 3 levels off); a logic
that skips the reset load missed `normal_training` (zeros 3 levels off); the
deserialiser of 7da0cec, which samples clk500's toggle on the clk2g edge that
coincides with clk500's, missed `word_phase_early`. The slip with the wait counted
from the code change stands in `signoff/rx.toml` as a fault.

Four slips are planted as patches on a copy (`tests/faults/`). Three stand in
`signoff/rx.toml` and were caught in CI c055f75: the wait after a code change counted
from the change instead of `code_load`'s fall fails the logic bench (23 of 23 cases fail, and the reset test misses 12 of its checks),
a boost stage's degeneration capacitor written 15f in place of 150f fails the
horizontal opening, and bit 4 of ref_dac7 with the units of bit 3 makes the DAC's
current fall at 15/16 and 47/48 (`make dac-static`). The fourth, the layout's,
stands in `signoff/flow.toml` beside the flow (below).

### The logic's size

The stock flow's own synthesis step on `flow/config.mk` (`make logic-cells`, which
prints the count from the flow's `synth_stat.txt`) maps rx_logic to 9,792 asap7
cells, 1,286 µm², in 0.8 CPU-minutes, against 25,446 cells before. The engines
that acted once in five words are one calibration engine and one adaptation
datapath, and each code is stored once. The count sits 2 % under the limit, and an
equivalent rewrite of one line moved it by 358 cells (notes/logic-cells-mapping-spread.md):
every change to the logic is counted before it lands.

| module | cells (the same step, hierarchy kept) |
|---|---|
| ss_adapt (one datapath, four ways) | 2,489 |
| offset_cal (one engine, the zero codes) | 2,130 |
| rx_regs | 1,192 |
| dfe_select | 1,104 |
| ref_codes (the 20 codes and the loads) | 1,088 |
| prbs7 | 797 |
| train_seq | 703 |
| rx_deser | 360 |
| rx_logic's own | 81 |
| in all, hierarchy kept | 9,944 |

Timed with ideal clocks and no wires at the slow Liberty with the SDC, the
synthesised netlist has +50.5 ps of setup slack on its worst path (the latch
lines' capture, held by the input delays) and +13.6 ps of hold slack; the flow below has not been run on it.
Training takes 7.83 / 7.55 / 7.83 µs from reset release to TRAINED on the model at tt / ss /
ff (`model` bench, CI c055f75), against 2.4 µs with the twenty engines.

The flow bench is not in CI yet. One run of `flow/Makefile` by hand on this logic,
outside signoff, beside a CI run at nice 19 with two OpenROAD threads, routed it
with no violation left (routing DRC, antenna, unrouted), and `flow/timing.tcl` at
each kit corner alone with the 5 % derate read it as below, by the flow bench's own
reader (`model/flow_bench.py`).

| figure (layout, run by hand) | slow | fast | limit |
|---|---|---|---|
| violations after detailed routing | 0 | | 0 |
| worst setup slack | +0.077 ns | +0.096 ns | ≥ 0 |
| worst hold slack | +0.030 ns | +0.019 ns | ≥ 0 |
| slew and capacitance violations | 0 | 0 | |
| derate applied, early and late, on cells and nets | 5.0 % | 5.0 % | ≥ 5 % |

It took 57 CPU-minutes, 44 of them in the detailed router's five passes (from
1,978 violations after the first to none) and 9 in global routing, against the 15
that CI can give it. Two more runs, with placement driven by routability or a core
30 % full, routed as cleanly and took 60 (runs/flow/).

### The logic's layout

Everything in this section is of the logic of 7cabe23, the 25,446 cells with
twenty calibration engines and the code outputs on clk2g. The lean logic of this
revision has not been through the flow.

`make flow` takes rx_logic through the kit's stock OpenROAD flow (ORFS, platform
asap7) by `flow/Makefile` with `flow/config.mk` and `flow/constraint.sdc` (ps and
fF): synthesis against the slow Liberty (CORNER = WC), repair at both kit corners
(CORNERS = slow fast, the platform's WC and BC NLDM lists), a hold margin of 10 ps,
and a 5 % on-chip-variation derate, early and late, on cells and nets. The bench
(`model/flow_bench.py`) then times the routed layout with each corner's Liberty
loaded alone, the extracted parasitics and the derate (`flow/timing.tcl`), and reads
every figure from the flow's own reports. The clocks are the bench's, in its fixed
phase: clk2g rises at 0, clk500 with clk2g's falling edge, way w's clock 116.25 +
62.5 w ps after clk2g (way 1 one ps later). The latch lines' input delays come from
the lane's capture window, the last change 76.5 ps before the capture edge at ss
and the first 138.4 ps after it at ff (CI 676e40f); the APB, word and status ports
take a fifth of the word period each side.

The `make flow` of this revision (on 7cabe23, four OpenROAD threads) had not
finished its detailed routing: it was stopped in the router's second pass with
3,419 violations left, to leave the machine to CI (doc/flow.md), and no figure
below is of a routed layout. The last figures are those after global routing,
`flow/timing.tcl` on that database with global-route parasitics in place of
extracted ones, each kit corner's Liberty alone and the SDC's derate.

| figure (layout, after global routing) | slow | fast | limit (routed) |
|---|---|---|---|
| global routing: overflow; antenna violations | 0; 0 | | violations 0 |
| detailed routing: violations after its first pass | 5,980 | | |
| worst setup slack, all paths | −0.247 ns | −0.079 ns | ≥ 0 |
| worst hold slack, all paths | +0.045 ns | +0.004 ns | ≥ 0 |
| the logic's own clock groups: setup; hold | −0.080; +0.045 ns | +0.072; +0.016 ns | |
| the code outputs against the DACs' windows: setup; hold | −0.247; +0.124 ns | −0.079; +0.004 ns | |
| slew and capacitance violations | 310 | 0 | |
| derate applied, early and late, on cells and nets | 5.0 % | 5.0 % | ≥ 5 % |

The run had the incremental repair after global routing off
(`SKIP_INCREMENTAL_REPAIR`), which left the logic's own clk500 paths 80 ps short and
310 slew and capacitance violations at the slow corner; this revision's
`flow/config.mk` turns it back on, not yet run.

The flow costs over 110 CPU-minutes on the logic's 25,446 cells: 28 to global
routing, 13 of them in the router's pin access, and the detailed router 83 more in
its pin access and its first pass with 6,000 violations to mend. CI cannot carry
it: the flow rows stay on the pending list, and the flow bench and the layout fault
live in `signoff/flow.toml`.

The reference codes are what misses. A DAC takes a comparator's seven bits
together only when all arrive from 25 ps after its way clock rises to its fall,
100 ps at the bench clock (the live code-update bench; bits half in precharge were
tried and fail at ss, runs/code_window/). The codes leave registers on clk2g, and a
register-to-port path spreads between the kit's slow and fast corners by more
than 100 ps (the clock tree alone by about 100 ps), so the flow's hold repair pads
them to the window's start at the fast corner and they then miss its end at the
slow. The logic's own paths, with the codes set aside, are the `logic` lines of the
table. The fix belongs in the DAC: a flip-flop per bit on the way clock
(notes/code-window-at-the-dacs.md).

The layout fault is a core utilisation typed as 145 in place of 45
(`tests/faults/layout_core_utilization.patch`): the flow stops at global placement
and the bench counts every net of the netlist unrouted. On a clone of 7cabe23 with
the patch, `signoff sim signoff/flow.toml flow` stopped at global placement and
printed 25,254 violations (row `route_violations` missed) in 5.1 CPU-minutes.
`signoff run signoff/flow.toml` judges the fault only once the clean flow has
passed, which this revision's run did not reach.

![logic after global routing](placed_logic.png)

No routed layout was written in this revision. The plot is rx_logic's cells where
the flow placed them, by kind, from the globally routed database of `make flow` on
7cabe23 (`python -m model.plots layout` on a DEF that `write_def` took from
5_1_grt.odb); `make flow` draws `doc/routed_logic.png` from the final DEF once the
routing finishes. The repair buffers along the right edge and at the foot are the
ports' buffers and the hold padding of the code outputs.

### CPU time

Each bench's CPU is its ngspice processes' own user and system time, read from the
kernel for each process (`model/spicerun.py`), never the wall clock.

| bench | tt | ss | ff | run |
|---|---|---|---|---|
| model | 1.3 CPU-min | 1.3 | 2.0 | CI 2d8d4ef |
| lane (model, threshold search and the transistor deck) | 14.2 | 13.9 | 15.6 | CI 2d8d4ef |
| lane deck | 11.3 | 11.0 | 11.7 | CI 2d8d4ef |
| lane deck, a bit | 5.3 CPU-s | 5.1 | 5.5 | CI 2d8d4ef |
| dac | 20.1 | 19.7 | 20.2 | CI 2d8d4ef |
| dac_static (the fault's check, at tt only) | 0.6 | | | sim eaf4e91 |
| dac_full (outside CI) | 360.8 | not run | not run | make dac-full, eaf4e91 |
| code_sync (outside CI) | 3.0 | 2.8 | 4.8 | make sync, cb6a352 |
| update (outside CI) | 41.4 | 40.7 | 41.8 | make update, DAC of eaf4e91 |
| logic (cases, reset test and the cell count) | 5.4 CPU-min | | | CI 2d8d4ef |
| flow by hand, to a routed layout (outside signoff) | 57 CPU-min | | | run by hand on the logic of c055f75 |
| flow to global routing (outside CI) | 28 CPU-min | | | make flow |
| flow, detailed routing's pin access and first pass | 83 CPU-min | | | make flow |
| offset (outside CI) | 37.6 | 35.7 | 35.2 | make offset, 1c789b2 |

The make and sim runs shared the machine's 8 cores with other ngspice runs (eight
processes for update and dac_full), which raises a run's own CPU time as well as its
wall time. The whole `.ci/run` on 2d8d4ef (every bench of `signoff/rx.toml` at its
corners, the three faults and the unit tests) took 1248 s of wall time and 121.5
CPU-minutes on 8 cores, SIGNOFF OPEN with the figures above: within 30 minutes and
the 150 CPU-minutes, 1.5 over the aim of 120, the dac bench over its share of 14 at
every corner. On c055f75, the DAC before it, CI took 1417 s and 135.1 CPU-minutes; on 0a0b348, whose logic bench's harness reads
dac_code only where it changes, 1357 s and 131.0 with the same figures. On a432155 it took 1694 s and 161.5
CPU-minutes and on d187eca 1447 s and 141.2, the same lane and dac decks on slower
turns of the host; CI 234e9a4 took 882 s and 77.2 CPU-minutes with the dynamic
latches, whose bank deck costs 18 % less (91.4 against 77.4 CPU-s, each alone on
the machine). In CI c055f75 the lane and dac benches are 114 of the 135 minutes,
each over its share of 16 and 14 a corner at tt and ff (lane) and at every corner
(dac), and the logic bench takes 5.7 against its 2.5 (pending `plan_ci_time`,
`plan_lane_cpu`, `plan_dac_cpu`, `plan_logic_cpu`).

### Plots

![channel loss](channel_loss.png) ![training at tt](training_tt.png)

![lane eye at tt](lane_eye_tt.png) ![lane eye at ss](lane_eye_ss.png)

![lane eye at ff](lane_eye_ff.png) ![model eye at tt](model_eye_tt.png)

![model bathtub at tt](model_bathtub_tt.png)

The plots come from `make plots PLOT_RUN=` a folder holding the three corners' lane
runs of CI 2d8d4ef (the generator is `model/plots.py`, and `model/channel.py` for
the loss). The lane's eyes are the bank's input in the lane on transistors, 128
bits a corner, folded on each way's clock edge, red for a 1 sent and blue for a 0;
the dashed line is the comparators' sampling instant from the model's
characterisation. The model's eye is the same bits' noiseless level at the bank
from the model's pulse responses at tt; the bathtub is the model's error
probability against the sampling phase with the trained codes (an estimate, with
the jitter and noise above), and the training trace the 20 codes that the logic
latched from reset release, on the model at tt: the calibration a way at a time in
turn, then E's level pairs and each S code when its pair is done, TRAINED at
7.68 µs.
The routed logic's plot is under the logic's layout.

### Release

`signoff run signoff/rx.toml --release` was run once, on a clean clone of 7cabe23,
while `make flow` and then the last CI ran on the same machine. Its verdict is
**SIGNOFF FAIL**: not signed off, and no release.

- spec: 12 of 22 rows passed. The lane (0 errors in 128 bits at every corner,
  margin 46.0 to 59.7 mV, energy 0.285 pJ/bit at tt, model agreement 11.5 to
  16.1 %), the CTLE's boost, the horizontal opening and the logic's three rows
  passed with the figures of CI 7cabe23. The `dac` bench ran past its 20 minutes at
  every corner on the loaded machine (14 CPU-minutes alone), so `ref_range`,
  `ref_monotonic` and `ref_step` had no value. `offset_cal` and the six flow rows
  have no bench in `signoff/rx.toml` (pending).
- faults: 2 of 3 caught; `dac_bit4_units` could not be judged, since its row had
  no value without the fault either.
- The release bars admit nothing open, and `signoff/pending` holds the rows and
  parts above.
