# The lane deck at ss ran past its limit in one CI run

**Seen.** In CI 725d4a4 the lane's transistor deck at ss ran past its 40-minute
limit after more than 35 CPU-minutes, while the decks at tt and ff cost about 13,
so the run ended in SIGNOFF FAIL. A rerun of that deck on the same host, beside
other runs, had used 33.5 CPU-minutes when it was stopped.

**Cause.** Not in the deck. On the next host the ss deck came out identical, line
for line, to CI's (same trained codes, clock plan and stop time) and cost 15.3
CPU-minutes alone, against 14.3 at tt and 15.2 at ff; in CI afb289e it cost 16.4
(7.7 CPU-s a bit) beside the other benches. Shortened copies of it (stops from 1.5
to 9.5 ns) cost about 45 CPU-s a nanosecond before the clocks start at 2.72 ns and
90 to 120 after, steadily, and a 4.5 ns copy took 3533 time points, 2.6 Newton
iterations a point and no rejected point: the transient does not crawl anywhere.
The first host ran even the first 3.5 ns more than 1.5 times slower than the
second, so the failure is put down to that host's speed and load; it was not
reproduced.

**Fix.** None in the design. The lane's 40-minute limit stays: at the cost seen
here a host 1.5 times slower still finishes in about 25 minutes under CI's load.
The `.tran` statistics (`rusage all`) are the first thing to read if a deck again
runs long.
