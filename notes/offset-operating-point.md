# The receiver's operating point at -40 C

**Seen.** At ff about half of the offset bench's runs of the whole receiver with
cal_en high fell back on gmin stepping for their operating point, about 50 CPU-s
each, and four runs of 27 failed outright with "Transient op failed, timestep too
small", one of them also from scratch. A scratch run of one of them, with every
node given a nodeset within 0.1 mV of the answer, still needed gmin stepping. At
tt and ss the bench's nodesets brought the operating point in about five
iterations.

**Cause.** Not traced to one node. In precharge each comparator's tail node is
held only by the subthreshold currents of its input pair and of its tail switch,
and at -40 C these are small enough to leave Newton's matrix nearly singular. A
conductance on every node cures it. The devices' internal nodes take no nodeset.

**Fix.** Every deck of the offset bench carries `.options rshunt=1e9`, a 1 Gohm
shunt from each node to ground (`model/offset.py`, `SHUNT`). From the nodesets the
operating point at ff now takes about 15 iterations, and no run falls back on
gmin stepping. The shunt draws 0.7 nA at most, about a thousandth of an LSB's
current, and the same on both integration nodes. The nodesets come from one
operating point at code 0 and one `.dc` sweep of a `ref_dac7` over its codes,
which gives each reference's own nodes at its code. From scratch the operating
point takes about 600 iterations, a quarter of a run. The bank decks of the
threshold searches and the lane run without the shunt.
