# daybreak-flash datasheet

16 Gb/s NRZ receiver slice, ASAP7 (predictive FinFET), pre-layout: every analog
block is a transistor schematic with estimated wire loads; nothing is drawn.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply vdd | 0.665 V | 0.70 V | 0.735 V |
| temperature | −40 C (ff) | 25 C (tt) | 105 C (ss) |
| passives (ideal R and C) | −15 % (ff) | nominal | +15 % (ss) |
| wire load | 0.15 fF a local net; k × 0.15 fF for a net of k µm | | |
| line common mode (set by the far end, DC-coupled) | | 0.50 V | |
| bias current into `ibias` (100 kΩ across its source) | | 50 µA | |

## Interface (`spice/rx_slice.sp`, subcircuit `rx_slice`)

| port | direction | what |
|---|---|---|
| padp, padn | in | receiver pads: 200 fF each, 100 Ω differential termination tapped at 0.35 |
| cal_en | in | high: the calibration switch shorts the taps |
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
decision delay; `logic/dfe_select.sv` picks S(d[n−1], d[n−2]) across the 32-UI word.

## Performance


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

![channel loss](channel_loss.png) ![lane eye at tt](lane_eye_tt.png)

The eye is the bank's input in the lane at tt (signoff 6238eeb), folded on each
way's clock edge, red for a 1 sent and blue for a 0; the dashed line is the
comparators' mean sampling instant, measured in the lane's block simulation.

