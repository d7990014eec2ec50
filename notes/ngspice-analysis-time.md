# ngspice's analysis time follows the wall clock

**Seen.** A 4-second RC transient, run on one core beside a busy loop, printed
"Total analysis time (seconds) = 9.19" under `rusage all`, while the kernel
counted 3.14 s of user and 1.55 s of system time for the ngspice process. Two
copies sharing one core printed 9.66 s each.

**Cause.** ngspice 45 as built on these machines times its analyses by the clock,
and `rusage all` prints no CPU figure at all. A deck's "analysis time" therefore
grows with the host's load exactly as the wall clock does.

**Fix.** `spicerun.run` reaps each ngspice process with `wait4` and takes that
process's own user and system time as the deck's CPU seconds. Every deck still
ends its control block with `rusage all`, and a log without its statistics is an
error: the time points and Newton iterations are what two decks run under
different loads are compared by.
