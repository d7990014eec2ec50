# Live code updates

The `update` bench runs the lane's bank with no mismatch as two decks, ways 0-1 and
2-3, each on its own rx_bias, through the code_load protocol. The new bits of a
changed comparator arrive at random instants within a word while its way's
code_load is low. code_load is then high for a word, and the codes hold for a word
after it falls. Both ways of a deck load together, one comparator each. The steps
are +15 to +16 and back, +31 to +32 and back, +62 to +63 and back, -8 to -4 and
back, +4 to -4, and +25 to -25 on an error comparator.

Each threshold is bisected beforehand on the same deck, with the deck's codes as
they stand before and after each round, loaded once and then held as between
loads. The comparator remembers its last decision by up to 2 mV at ss, more than
half an LSB, so every searched trial and every probe of the update run follows a
trial forced to the same decision, 60 mV past the probe. A quiet comparator is
probed half an LSB above or below its threshold. A changed comparator is probed
half an LSB outside both of its thresholds and between them, each probe after a
trial forced to 0 60 mV below the lowest probe, so that for the error comparator's
jump a probe at the upper threshold follows a force about 210 mV below it.

A wrong decision is a quiet comparator's wrong decision, a changed comparator's
decision off its old code before its latches open, or one on neither code after
they open. Settling runs from ld's fall at the DAC to the first trial from which
the changed comparator decides on its new code and every quiet comparator of its
deck is right, and is negative where that came before ld fell. The neighbour move is
the largest shift of a quiet comparator's threshold across a round, in LSB, taken
between two bisections and so including their own spread.

| corner | wrong decisions | settling (ps) | neighbour move (LSB) | LSB (mV) | CPU (min) | commit |
|---|---|---|---|---|---|---|
| tt | 4 | -1538 | 0.045 | 2.824 | 41.39 | 1bcd985 with local changes |
| ss | 4 | -1550 | 0.033 | 2.886 | 40.65 | 1bcd985 with local changes |
| ff | 26 | not printed | 0.035 | 2.699 | 41.76 | 1bcd985 with local changes |

Runs that ended in an error:

- ff: update bench failed: not on the new code by the end of its round: w0k0 +16 -> +15, w1k1 +32 -> +31, w0k4 +25 -> -25, w1k2 +4 -> -4

`make update` writes the rows from each corner's log, each on the commit that it names.
