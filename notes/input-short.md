# The calibration switch did not short the input

**Seen.** The first `cal_switch` was one 32-fin PMOS across the taps, about
280 ohm at tt. With the switch on and the far end sending a static 1, the taps
still carried 127 mV of the 140 mV they carry with the switch off, and the bank
saw 65.9 mV. A 1010 at 16 Gb/s left 311 mV at the bank, since the CTLE boosts it.
These figures come from a scratch run of the ctle bench at tt with the switch
turned on. A comparator's zero search would have absorbed the far end's data.

**Cause.** Each tap sees about 13 ohm of source: 17.5 ohm to the centre tap in
parallel with 32.5 ohm and the line. A few hundred ohms across the taps divides
the tap voltage by only about 1 + 26/R, so about 90 % of a steady far-end signal
stays at CTLE1's gates.

**Fix.** The switch now takes CTLE1's gates off the taps. In normal operation a
series PMOS of 80 fins joins each tap to its gate (about 155 ohm at ss). In
calibration the series switches open and a shunt PMOS of 80 fins ties each gate
to the centre tap. One gate net drives both series switches and one drives both
shunts, so what the taps couple into those nets is common mode. The switch sits
at CTLE1, and the 10 um run from the termination is on the taps and the centre
tap. What still leaks is the open series switch's subthreshold current, worst
when hot.

| ctle bench | tt | ss | ff |
|---|---|---|---|
| leak_static_mv (bank, static 1) | 0.00003 | 0.0048 | 0.00000004 |
| leak_1010_mv (bank, worst \|value\|) | 0.0002 | 0.031 | 0.0000006 |
| switch_40g_db (tap to gate) | -0.85 | -1.32 | -0.52 |
| noise_out_mv, before and after | 1.63, 1.80 | 1.63, 1.77 | 1.41, 1.53 |

The worst leakage over the crossed corners is 0.017 mV, at ff with 105 C and
0.665 V. The tap-to-gate pole is at 71 GHz at ss and 95 GHz at tt. The switch
adds 0.04 to 0.08 dB of boost at 8 GHz, where CTLE1's input peaks slightly
behind the series resistance, and takes 0.02 to 0.03 dB of DC gain across the 80 kohm
of CTLE1's common-mode sense. Its thermal noise raises the CTLE's output noise
integrated to 100 GHz from 2.63 to 2.97 mV at tt. The shunts match the series
switches, so the noise in calibration is about the same (2.94 mV). With 40-fin
shunts it was 3.18 mV.
