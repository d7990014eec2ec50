# A threshold bisected with the latches open is not the held one

**Seen.** With its thresholds bisected while code_load was held high, the bank
decks' default, the update run at tt on 8ce7e72 counted 7 wrong decisions, all on
changed comparators while their latches held. w2k2 read more than 0.7 LSB (2 mV)
below its bisected threshold at +63 from the first trial after ld fell, and more
than half an LSB below it at +62; w0k4 at +25 and w3k3 at -8 read more than half
an LSB off. Through the load word the same comparators decided on the bisected
thresholds, and the quiet comparators, at codes of -7 to +25, made no wrong
decision.

**Cause.** While ld is low the DAC's code gates float. In precharge they sit about
30 mV below their refreshed level (g5 of w2k2 at +62: 0.677 V held, 0.710 V
refreshed, 0.667 V in evaluation either way), so the array starts each evaluation
from another state. The held gates also droop: g1 of w2k2 fell from 0.708 to
0.696 V in evaluation over 2.5 ns.

**Fix.** The update bench bisects its thresholds with the codes loaded once and then
held, as between loads. The shift between a refreshed and a held code, and the
droop, are the DAC's.
