# The first decision after the operating point is not a fair trial

**Seen.** In the lane's threshold searches (20 slicers, many trials in one
transient), the first trial of every run decided 1 for every comparator, even
with its input a few mV below its threshold; later trials at the same level
decided 0. Fine grids then showed a 1 followed by 0s, and the search stopped with
"the decision turns more than once".

**Cause.** The first evaluation starts from the DC operating point, not from a
precharge that followed an evaluation: the integration and output nodes and the
reference's steering nodes are not where they are in steady clocking, and the
first edge leans the comparator to one side.

**Fix.** Every bank run starts with a warm-up trial, a copy of its first trial,
whose decision is dropped (`model/blocks.py`, `bank_run`). The lane itself
compares bits only after its first eight UIs.
