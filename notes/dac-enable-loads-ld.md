# The DAC's enable pass device pulled ld about at every precharge

**Seen.** With the five DACs of a way on its `ld`, `make sync` at c312404's bench
counted 82 ld excursions outside the clock's high phases at tt and ss: every
precharge that started with ld high dipped ld below 90 % of vdd. At ff the bench's
operating point did not converge.

**Cause.** Each DAC made its latch enable by passing ld through a pmos gated by the
clock, so at the start of every precharge ld shared its charge with the five
enables, which the clock had just cleared; the enable also floated while ld was
low.

**Fix.** The enable is a nand of ld and the DAC's clock complement and an inverter
(two devices more, 60 in all): ld drives gates only. `make sync` on cb6a352
counts no excursion at any corner and runs at ff.
