# Two planted faults ended their benches in errors, not failing figures

**Seen.** The first CI of the lean logic (497efdc) caught 1 of its 3 faults. With
the wait counted from the code change, the logic bench exited 2: the reset test
stopped with `$fatal` on 12 missed checks, so `logic_bench` had no value. With
the boost stage's degeneration capacitor a decade small, the model bench exited 1
at every corner: the eye with exact thresholds was closed (−1.77 mV), and the new
height ratio refused to divide by it, so `h_open` had no value.

**Cause.** A fault is caught only when its row goes from pass to fail; a bench
that stops leaves the row with no figure at all. Both benches treated a bad
design as a bench that cannot run.

**Fix.** The reset test prints its own misses and ends normally, and the logic
bench counts a miss as a failure (`model/logic_sim.run_reset_test` returns the
unknown outputs and the misses). The model bench prints both eye heights and no
ratio when the exact eye is closed. CI c055f75 caught all three faults.
