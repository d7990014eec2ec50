# Decision to latch line takes 116 ps at ss against 80 ps planned

**Seen.** The model bench's characterisation of one comparator gives t_d, from
the raw way clock's 50 % crossing to the latch line's, of 87 ps at tt, 116 ps at
ss and 67 ps at ff, at 20 mV of overdrive into the lane's line load (0.5 fF plus
20 wire loads). The plan gave t_d at most 80 ps at ss.

**Cause.** The StrongARM's output falls about 48 ps after the clock at ss. The
NAND SR latch and the demux latch, with its input and output inverters, add the
other 68 ps; the plan counted about 30 ps for them.

**Fix.** None in this revision. The logic takes the even latch lines on one edge
of its 2 GHz clock and the odd lines on the other, so a line only has to hold from
its settling until its latch reopens: the window is 312.5 ps less t_d plus the
latch's own delay, over 200 ps at ss. The bench clock phase keeps the 80 ps design
figure, so at ss the capture falls about 38 ps before the window's centre; the
lane prints the setup and hold at its capture instants at every corner.
