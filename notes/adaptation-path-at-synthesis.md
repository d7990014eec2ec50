# The shared adaptation datapath was a word and a half deep

**Seen.** The lean logic's synthesised netlist, timed with ideal clocks at the
kit's slow Liberty with the SDC (OpenSTA on the stock flow's `1_2_yosys.v`), had
−523 ps of setup slack on clk500, from a way's tracked pattern through the choice
of way, the level's step, the 32-step sum and mean, T's rounding and S's reach
check into the way's state. The 32-UI DFE selection, one chain through the word,
had −312 ps.

**Cause.** One datapath that serves four ways put the choice of way in front of
all its arithmetic, and resolving a pair in the word of its last step put T and
S behind the mean.

**Fix.** `ss_adapt` chooses a way in one word and serves it in the next, and a
finished pair takes two more services: T and S in one, the write in the next. The
choice is made a word early, when the way's last load will have settled by the
word that serves it, and the step then needs its pattern in that word. The DFE
selection runs the first sixteen UIs from the last word's decisions and the
second sixteen from each of their four possible states, chosen at the end. The
worst setup slack at synthesis is then +50 ps, on the latch lines' capture.
