# A supply node named like a parameter lost its connection

**Seen.** The first lane deck ran for 25 minutes and every latch line sat at 3 mV:
the IP drew no current from its supply. The expanded netlist showed the
termination's divider tied to a node called `{vdd}` instead of the supply.

**Cause.** The deck named the supply node `vdd`, the same word as the corner's
parameter `.param vdd`. In the long, many-line instance of `rx_slice`, ngspice took
the node for the parameter and made a new, floating node of it. Short instances
(the bank decks, the front end alone) had not shown it.

**Fix.** The IP's supply in every deck of the lane is the node `vdd_ip`, fed by the
source `Vdd` (`model/blocks.py`); no deck names a node after a parameter. Inside
the subcircuits the port keeps its name `vdd`.
