# An offset run from the nodesets stalls at the first clock edge

**Seen.** `make wires2x`: the offset bench at ss with every wire load doubled ran
die 20264's step 2 from the nodesets for 20 minutes, the run's limit, then from
scratch in 1.3 minutes, and so ran past the bench's 30 minutes. Alone, the same
deck stalled at 153.65 ps, 0.7 ps into the rise of way 0's first clock edge, with
its time no longer moving; its step 1, from the same nodesets at other codes, took
73 s.

**Cause.** Not traced. The operating point from the nodesets converges and the
transient stalls at the first edge; from scratch the operating point and the edge
pass. `.options delmin=1e-15` did not turn the stall into an error within 2
minutes.

**Fix.** A run from the nodesets now gets 6 minutes (`model/offset.py`,
`HINT_MINUTES`), three times a run beside CI's benches, before it is run again
from scratch with the whole 20; a test holds the fallback to that.
