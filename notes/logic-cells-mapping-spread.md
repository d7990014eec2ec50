# An equivalent line of RTL moved the cell count by 358

**Seen.** Naming `offset_cal`'s search range check once as a signal (`crossed`),
the same logic as the two comparisons it replaced, took the stock flow's
synthesis count from 9,792 to 10,150 cells, past the 10,000 of `logic_cells`;
CI on 8620e2e failed that row.

**Cause.** ABC's mapping of the flattened logic moves by a few percent when the
structure it is handed changes, even where the function is the same. The lean
logic sits 208 cells, 2 %, under the limit.

**Fix.** The two comparisons are back as they were (9,792 cells). Any change to
the logic must be counted with `make logic-cells` before it lands; a margin for
this spread needs about 300 cells more taken out of the logic.
