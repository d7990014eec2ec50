# vbn_dac crept away from its operating point in every bank run

**Seen.** Held thresholds drifted through a bank run: at ff about 1 mV at code 32
over the first 4 ns, enough to push a comparator placed half an LSB from its
threshold across it in the code-update bench.

**Cause.** Every evaluation pulls the DACs' x, z and xm nodes towards 0 V, and the
unit devices' gate overlaps carry that onto vbn_dac: a dip of 2.6 mV a period with the
2 pF reservoir at ff. The clocked average differs from the operating point the run
starts from, and the replica's servo takes about 5 ns to follow.

**Fix.** The reservoir on vbn_dac is 10 pF: the dip is 0.5 mV and the drift over the
first 4 ns is a tenth of what it was. The DAC's cascode bias divider is 10k/30k
(7.5 kOhm, 20 fF) instead of 50k/150k, so its own start-up shift of about 11 mV
settles within two periods instead of about 3 ns.
