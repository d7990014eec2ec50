# A one-device code latch made the reference depend on a bit's history

**Seen.** With each code bit of `ref_dac7` latched by a single pmos pass gate (open
while clk is low), identical code steps released together at the falling edge gave
different first decisions at ss depending on where in the run they came: those late
in the run crossed the lower edge of the band, those early in it did not.

**Cause.** A pmos passes a low level only down to about |Vtp|, and the stored node
then keeps sinking through the device's subthreshold current for nanoseconds. The
switch and pull-up gates of an off bit sat anywhere between 0.1 and 0.25 V
depending on how long ago the bit had turned off (a held low went from 156 to 78 mV
over 2 ns), which changed how far the bit's switch leaked and how quickly the bit
turned on again.

**Fix.** Each bit and the sign pass a transmission gate (pmos on clk, nmos on clkb),
so a held 0 is 0 V whatever the history.
