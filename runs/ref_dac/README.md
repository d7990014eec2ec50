# The references' steps on the rebuilt DAC

**Figures.** `ref_step` (largest step between adjacent codes, at most 4 mV),
`ref_monotonic` (no reversal) and `ref_range` (reach of at least 150 mV), from
thresholds bisected directly on the comparators of the lane's mismatch draw: both
codes of every carry on the three comparators with the most positive, the most
negative and the smallest offset, and ±63 on all 20 (`model/dac.py`). Each attempt
was run as

    signoff sim signoff/rx.toml dac --corner tt|ss|ff --out /tmp/runs/NAME_CORNER

on the sources named, at one corner a process.

## Attempt 1: the first cut (c312404)

Units of one fin switched at their sources, steering by nmos on the way's clock,
the bench of 8a3bfed (plain bisection).

| | tt | ss | ff |
|---|---|---|---|
| reach | 130.2 mV | 115.6 | not run |
| largest step | 3.56 mV | 4.74 | not run |
| LSB | 2.48 mV | 2.23 | not run |

Reach fails by a fifth. Between this cut and the next, scratch decks tried
static code latches with merged feet (a 47/48 step of −21 mV), floating feet
under one array cascode (7.2 mV from 0 to 1, and a memory of earlier codes), feet
pulled up to vdd (expansive), drain switches without a pedestal (31 to 32 at
−1.1 mV) and nmos steering with a pedestal (5.2 mV at 15/16, neighbours' codes
moving a threshold by up to 4.5 mV); each is in notes/.

## Attempt 2: degenerated units, drain switches, pedestal, transmission-gate steering (bfa82de)

Units of 6 fins on 167 kΩ, three 16-unit segments, a 48-unit pedestal a side,
per-side cascode on `vcas`, rx_bias's dV = 0.059·vdd + 0.084·cm.

| bench | tt | ss | ff |
|---|---|---|---|
| plain bisection (8a3bfed's bench): largest step | 5.31 mV | bench stopped (a forced trial 5 mV past its level turned) | 3.95 |
| carries after a forced 1 (this revision's bench): largest step | 3.92 mV | 4.32 | 3.50 |
| reach | 175.5 mV | 184.8 | 158.7 |
| LSB | 3.20 mV | 3.34 | 2.92 |

The plain bisection's outliers came from the comparator's memory, which grows with
the code (notes/comparator-memory-with-code.md); with every carry searched after a
forced 1 the steps of the three comparators agree to a few tenths of a mV. The
steps grow towards full scale, where the input pair's transconductance falls, and
the largest lie at ±62/63 on the comparator whose offset adds to the code. At ss
the LSB is 14 % above ff's.

## Attempt 3: 10-fin units, and dV rising faster than vdd

With 10 fins a unit (for matching) and the old dV, tt gave a largest step of
4.21 mV at an LSB of 3.48 mV. With dV = 0.149·vdd − 0.054·cm the LSB came within
3.09 to 3.26 mV over the corners and the reach 168 to 178 mV, but the largest
steps were 4.28 / 3.52 / 4.03 mV at tt / ss / ff. With dV 8.5 % lower (0.136·vdd −
0.049·cm) tt gave 4.11 mV at an LSB of 2.99 mV, ss 3.30 mV, and ff's bench stopped
on an operating point that did not converge. The 10-fin array's steps at ±62/63
stood 1.3 to 1.4 LSB, against 1.2 to 1.3 with 6 fins.

## Attempt 4: 6-fin units with dV rising faster than vdd (6d9d660, bench of 6c13123)

The array of attempt 2 with rx_bias's dV = 0.149·vdd − 0.054·cm. With the bench of
6d9d660 (carries in runs of sixteen about the straight line) tt gave 3.64 mV and
ss 5.06 mV, one search of w0k2's −62/−63 pair 1.7 mV off the line of its other
codes, and ff's bench stopped on an operating point that converged only on the
sparse solver. With the bench of 6c13123 (runs of twelve about the bowed line,
a deck whose operating point fails on KLU run once more on sparse):

| | tt | ss | ff |
|---|---|---|---|
| largest step | 3.84 mV (w2k4, −63 to −62) | 4.10 (w3k0, +62 to +63) | 3.69 (w2k4, −63 to −62) |
| reach | 162.3 mV | 164.0 | 153.0 |
| reversals | 0 | 0 | 0 |
| LSB | 3.00 mV | 3.03 | 2.83 |

## Attempt 5: the latch enable as a nand of ld and the clock complement (cb6a352)

The array and bias of attempt 4 with the enable built from gates (60 devices), so
that ld no longer shares its charge with the enables and no enable floats
(notes/dac-enable-loads-ld.md):

| | tt | ss | ff |
|---|---|---|---|
| largest step | 3.49 mV (w3k0, −63 to −62) | 3.53 (w3k0, +62 to +63) | 3.36 (w2k4, +47 to +48) |
| reach | 154.5 mV | 155.1 | 143.6 |
| reversals | 0 | 0 | 0 |
| LSB | 2.86 mV | 2.88 | 2.67 |

Every step is within 4 mV, and the LSB fell by 5 %, which takes ff's reach under
150 mV.

## Attempt 6: dV 6 % higher (e2073c8)

The DAC of attempt 5 with dV = 0.158·vdd − 0.057·cm, 82.1 mV at tt:

| | tt | ss | ff |
|---|---|---|---|
| largest step | 3.61 mV (w3k0, −63 to −62) | 4.12 (w3k0, +62 to +63) | 3.54 (w2k4, −48 to −47) |
| reach | 164.3 mV | 167.4 | 152.6 |
| reversals | 0 | 0 | 0 |
| LSB | 3.02 mV | 3.07 | 2.82 |

## Attempt 7: static code latches (eaf4e91)

The array and bias of attempt 6 with each bit held in a static latch (a two-fin
transmission gate into a pair of one-fin inverters) instead of on the switch gates
behind a one-fin gate, 84 devices (notes/dac-dynamic-code-hold.md):

| | tt | ss | ff |
|---|---|---|---|
| largest step | 3.61 mV (w3k0, −63 to −62) | 3.85 (w2k4, −63 to −62) | 3.45 (w2k4, −63 to −62) |
| reach | 165.5 mV | 168.3 | 153.4 |
| reversals | 0 | 0 | 0 |
| LSB | 3.03 mV | 3.08 | 2.83 |
| INL | 2.03 LSB | 2.06 | 1.56 |

w3k0's +62 to +63 at ss, 4.12 mV in attempt 6, is 3.46 mV. The one change is
that the switch gates are driven between loads instead of floating (floating, they
sat about 30 mV low in precharge, notes/update-held-threshold.md); which node
carried the extra 0.66 mV was not traced. Every step is within 4 mV at every corner. These runs shared
the machine with the update bench (8 ngspice processes), so their CPU figures
(21.5 / 29.5 / 22.3 minutes) are inflated; one bank deck of the dac bench alone
took 77.4 CPU-s with attempt 6's DAC and 91.4 with this one, 18 % more.

## Attempt 8: pedestals fixed to their sides and a half unit (37b875b, branch dac-half-unit)

The DAC of attempt 7 with the pedestals on zp and zn below the sign switches and a
half unit always on the code side, 85 devices, for the matching at −0/+0
(notes/dac-zero-step-mismatch.md). The whole `.ci/run` on a clean clone of 37b875b
(1561 s, 154.1 CPU-minutes, exit 2):

| | tt | ss | ff |
|---|---|---|---|
| reach | 165.0 mV | 168.8 | 152.3 |
| largest step | 3.82 mV (w3k0, +62 to +63) | 4.10 (w0k2, −63 to −62) | 3.40 |
| reversals | 0 | 0 | 0 |
| LSB | 2.99 mV | 3.06 | 2.79 |
| INL | 2.17 LSB | 2.12 | 1.58 |

ss's 4.10 mV is one step: w0k2's other end steps 3.58 mV, and the other two
comparators 3.56 to 3.69 mV at ±62/63. With the DAC's own mismatch (`make dac-full`
at tt, 421 CPU-minutes) no reference of the 60 reversed. Not landed: the logic's
sign-magnitude arithmetic does not know the half unit, so its S codes lay up to
2.63 LSB from their targets (the logic bench failed 5 of 19 cases) and the lane's
margins were 58.9 / 49.6 / 50.8 mV against 64.7 / 53.3 / 53.6 in attempt 7. Main
keeps attempt 7's DAC.

## At the crossings of supply and temperature (make dac-ends)

The rows hold at tt, ss and ff, but not where slow transistors meet the high supply.
`make dac-ends` reads the end steps of a nominal reference on the whole bank's bias
with the other 19 at +0. At ss and 0.735 V, +62 to +63 steps 4.48 mV at −40 C and
5.42 mV at 105 C (doc/dac_ends.md; a first run at −40 C read 4.43 mV). The three
attempts below ran on scratch copies of 37d1960, not kept: a scratch bench of one
way (five nominal slicers on one `rx_bias`) bisected +16, +32, +48, +62 and +63
after forced 1s at the nine crossings of tt, ss and ff with 0.665 and 0.735 V and
−40 and 105 C, and `make dac-static`'s deck gave the unit current. They give
estimates, not the row's figure. That bench read 4.25 mV at ss, 105 C and 0.735 V,
where make dac-ends reads 5.42 mV, with four neighbours at +16 to +63 instead of
nineteen at +0; at ss the step after forced 1s moves by about a millivolt with how
it is read (W3 of the review).

### Attempt 9: a comparator whose gain holds to full scale

The end steps grow because the input pair's transconductance falls as it is steered
(the bow, the endpoint INL of 2 LSB). A larger tail switch keeps the common source
down and the pair nearly pseudo-differential:

| sa_comp | +63 over the nine crossings | largest +62 to +63 | slope at +63 over the mean step |
|---|---|---|---|
| as drawn: pair 3 fins, tail 12 fins lvt | 153.1 to 222.8 mV | 4.47 mV (ss, −40 C, 0.735 V) | 1.08 to 1.19 |
| tail 24 fins lvt | 121.5 to 190.1 mV | 3.31 mV | 1.02 to 1.13 |
| tail 36 fins lvt | 99.1 to 166.2 mV | 2.76 mV | 0.96 to 1.15 |
| pair 2 fins, tail 36 fins slvt | 127.5 to 229.6 mV | 3.96 mV | 0.96 to 1.13 |

The bow falls, least at ss and −40 C, where the pair's own threshold limits it, but
the spread of +63 over the crossings widens from 1.46 to between 1.56 and 1.80: the
bias's dV rises with vdd to make up for the comparator's gain, which with a stiff
tail no longer follows the supply. Scaled so that the least reach is 180 mV, every
variant steps over 4 mV at ss and 0.735 V. A larger tail also loads the way's clock:
at ss its 20 to 80 % rise went from 12.0 ps to 15.9 ps with a 36-fin tail and 17.8
ps with a 48-fin one (both with a 2-fin pair).

### Attempt 10: a unit that tracks the process and not the supply

On the same runs, the threshold at +63 over dV is a process constant: 2.51 to 2.55
at ss, 2.33 at tt and 2.00 to 2.16 at ff, within 4 % over supply and temperature at
each. A dV flat in supply and temperature, less 0.18 times the change of the CTLE's
reference diode (`vbn_ctle`, lvt at 25 µA a fin) for each 100 mV of dV, would hold
+63 within 1.06 over the nine crossings (a fit to the measured curves). The bias has
no voltage flat in supply: built from vdd and cm through resistors, the fit needs a
cm coefficient of 0.25, so ±30 mV of line common mode would move the unit by 9 %.
Keeping today's share of the supply (dV rising 1.0 to 1.34 times as fast as vdd)
gives 1.17 to 1.22, and 4.1 to 4.3 mV at ss, −40 C and 0.735 V. Not built.

### Attempt 11: a threshold-difference reference in the bias

An rvt diode and an slvt follower in a loop through a stacked pmos mirror (0.5 µA a
fin each, so I·R is the flavours' threshold difference, 130 mV), the CTLE's diode
through 1.8 MΩ into the follower's source, and the replica's gates at m and at m −
dV. Operating points at the nine crossings, with the comparator's measured curves:
dV 65.5 to 91.5 mV and +63 from 168.7 mV (ff, −40 C, 0.665 V) to 207.3 mV (ff, 105
C, 0.735 V), a spread of 1.23 against 1.46 today. The reference still rose 5 % from
−40 to 105 C and dV 5 % from 0.665 to 0.735 V. The estimated largest step was 3.9 to
4.0 mV at ss, 105 C and 0.735 V, and +63 at ss, −40 C and 0.735 V fell from 223 to
186 mV, where the front end gains most. Not built.

### Attempt 12: the code units on a shared source resistor (1c789b2)

The threshold's step per unit grows towards full scale because the pair's
transconductance falls as it is steered; a code current that bends the other way
cancels it. The resistors of the code array's units meet on one node, 650 Ω above
vss, so every unit switched on lowers the others' current: the DAC's current step
runs from 1.22 units at +0/+1 to 0.82 at +62/+63 at tt (`make dac-static`). `rx_bias`
sinks its replica's difference current through eight units instead of ten, which
keeps ±63 where it was, and the pedestal has 38 units a side instead of 48, which
keeps its current where it was (notes/dac-pedestal-current.md).

A scratch bench on a first cut (the 48-unit pedestal; one bank deck, a nominal
comparator a code, every searched trial after a forced 1; estimates) read the steps
at ss and 0.735 V within 3.5 to 4.2 mV from +1 to +63, where the DAC of 37d1960 read
3.1 mV at the bottom and 4.3 to 4.5 mV at the top. The project's benches on 1c789b2,
`make dac-ends` and `signoff sim signoff/rx.toml dac --corner tt|ss|ff`:

| bench | crossing or corner | 37d1960 | 1c789b2 |
|---|---|---|---|
| make dac-ends: larger end step | ss, 0.735 V, −40 C | 4.48 mV | 3.96 (−62 to −63; +62 to +63 3.91) |
| make dac-ends: larger end step | ss, 0.735 V, 105 C | 5.42 mV | 3.97 (−62 to −63; +62 to +63 3.36) |
| make dac-ends: reach | ss, 0.735 V, −40 / 105 C | 223.1 / 219.6 mV | 228.6 / 226.5 |
| make dac-ends: reach | ff, 0.665 V, −40 / 105 C | 153.7 / 164.3 mV | 157.2 / 168.7 |
| dac bench: largest step | tt / ss / ff | 3.61 / 3.61 / 3.43 mV (CI a432155) | 3.63 / 3.69 / 3.22 |
| dac bench: reach, least of 20 | tt / ss / ff | 165.6 / 168.3 / 153.0 mV | 170.3 / 176.1 / 156.8 |
| dac bench: INL at the carries | tt / ss / ff | 2.04 / 1.99 / 1.55 LSB | 0.49 / 0.92 / 1.37 |
| dac bench: LSB, from ±63 | tt / ss / ff | 3.02 / 3.08 / 2.83 mV | 3.10 / 3.20 / 2.88 |

Every row is met at every corner and crossing that these benches run. The end steps
at ss and 0.735 V meet the 4 mV row by 0.03 to 0.04 mV, less than the half
millivolt that a threshold read after forced 1s moves with how it is read at ss
(W3 of the review); the largest steps of the dac bench now lie at the 15/16 carries
and at −1/−0, where the bent code current gives its largest units.

### Where the crossing stands

With the bend in the code current the end steps no longer grow towards full scale,
and `ref_step_high_supply` is met at both temperatures, by a margin smaller than the
bench's repeatability at ss. The unit cannot fall to widen it: fast transistors at
0.735 V and −40 C hold the least reach of CI's draw at 156.8 mV, and slow
transistors at the same supply reach about 1.28 times as far (the scratch bench). What would widen it is
a comparator that forgets its last decision (its tail node,
notes/comparator-tail-memory.md), so that a step reads the same whatever the search's
path. The model bench at ss, −40 C and 0.735 V has not been run on this DAC
(pending `crossed_ss_cold_high`).

## Analysis

The largest step is the last one, at ±62/63, on the comparator whose offset adds
to the code, and it grows with the input at which that comparator decides: at ss
on e2073c8 w3k0 steps 4.12 mV from +62 to +63 at 219 mV of input, where w2k4 and
w0k2 step 3.58 and 3.59 mV at 167 and 194 mV. The input pair's transconductance
falls as the pair is steered, so each unit of the DAC costs more input there. The
step scales with the LSB, and so does the least reach (63 LSB less the largest
offset, at ff): between attempts 5 and 6 ss's worst step went from 3.53 to 4.12 mV
as ff's reach went from 143.6 to 152.6 mV. By that slope ff's 150 mV needs an LSB
about 4.5 % over attempt 5's, where ss's step comes to about 3.97 mV: the two rows
share a window of a few tenths of a millivolt at one corner each, narrower than a
search's repeatability at ss. They meet only with an LSB that tracks the corners
more closely than dV's share of vdd and cm allows (2.8 to 3.1 mV here), or with a
comparator whose gain holds to 220 mV of input.

That reading held for attempts 1 to 6, whose code gates were dynamic. In attempt 7,
with static latches and the same LSB and reach, ss's worst step is 3.85 mV, so part
of the growth at 219 mV came with the floating gates, and `ref_step` is met at every
corner.
