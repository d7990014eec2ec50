# Noise left the search's pair a level off the crossing

**Seen.** The model bench at tt, on its own characterised parameters (3.3 mV rms
of noise against a 2.83 mV step): training ended in FAIL INPUT_NOT_QUIET naming
comparator 6. Its search ended on the pair -3/-2 for an ideal zero of -1, and the
quiet check at +4 levels from -2 lay 2.5 levels from the crossing, where two
dissents in eight votes come about once in 160.

**Cause.** Each search step is a majority of one word's eight firings. A step
within about a noise sigma of the crossing goes the wrong way often enough that
the last step can bracket the level below or above the crossing. The counts at
the two levels then choose the nearer of a wrong pair.

**Fix.** After its four words at each level of the pair, `offset_cal` moves the
pair a level up when its upper level still reads more than half 1s, or down when
its lower level reads fewer than half, at most twice, before it picks the nearer
level. The same tt parameters then calibrate every comparator within 0.62 LSB.
