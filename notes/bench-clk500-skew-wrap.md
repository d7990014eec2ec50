# An early clk500 in the logic's bench never came

**Seen.** The logic bench's case `word_phase_early` (clk500 50 ps before clk2g's
falling edge) ran for minutes without its first register read: clk500 never
rose, while clk2g ran on.

**Cause.** The bench delays clk500 by half a clk2g period plus the skew, and the
half period was a `time` constant. A `time` is unsigned, so the sum took the
skew of -50 ps as 2^32 - 50 and put clk500's first edge milliseconds away.

**Fix.** The delay is summed as a signed `int` in ps (`rx_logic_bench.sv`).
