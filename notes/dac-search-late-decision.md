# The dac bench stops at ss with doubled wire loads

**Seen.** `make wires2x`: the dac bench at ss with every wire load doubled stopped
in its search at code +32. First w0k2, whose trial 3 lay about 0.5 mV from its
threshold, had latch a at 0.207 V (vdd 0.665 V) at the start of the update after
it, and the bench took that for an unsettled decision. With that case mended, w0k3
stopped the same search: its trial 3 decided 0 after a trial that decided 1, and
latch a was still at 0.426 V, falling, when the update began, and at 0.003 V when
it ended.

**Cause.** A search trial reads latch a 160 ps after its way's clock edge; the
update that follows lasts 20 ps and leaves 80 ps of precharge for the inputs to
settle before the next edge. At ss with doubled wire loads a decision within a
fraction of a millivolt of its threshold reaches latch a later than that. At the
estimated loads no trial of CI's dac bench was late.

**Fix.** The update now starts 200 ps after the trial's edge, 40 ps before the
next, where it started at 160 ps (`model/sar.py`, `INPUT_SETTLE`): the inputs, 100
ohm into a few fF, settle within picoseconds, and the update ends before the bank
reads latch a at 230 ps. The search also takes a decision at the update's start
once latch a is 0.1 vdd from mid-rail, where the loop's sign gives 99.9 % of its
step, and still needs it settled (0.2 vdd) and unchanged at the update's end and
at the bank's read (`read_log`, with its test). With both, the dac bench at ss with
doubled loads runs to its end.
