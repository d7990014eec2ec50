# A 2 ps time step stalls at the transmitter's edges

**Seen.** The front end's pulse deck (bench transmitter, channel, receiver) with a
largest time step of 2 ps stopped with "Timestep too small" at the 15 ps edge of
the transmitter's lone 0, after 6 ns; ngspice still exited 0 and echoed the end
marker before the abort message.

**Cause.** The edge's PWL breakpoints, the channel's ideal delay line and gear
integration left no step that converged at that instant with the 2 ps limit.

**Fix.** Decks that carry the transmitter and channel use a 1 ps largest step
(`TSTEP_LINE`); the bank's own runs, with no line, keep 2 ps. The lane reads the
whole log for errors, never the exit code or the marker alone (`model/measure.py`,
`check_log`, tested on a log that aborted after the marker).
