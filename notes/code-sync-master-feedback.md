# The first master of code_sync resolved too slowly at ss

**Seen.** With the first master of `code_sync` built like the demux latch, its
feedback's clock devices beside m1n and 2 fins wide in a 3-fin loop, the delay of q1
near the balance point gave tau 5.3 ps at ss, which puts the MTBF at one load a
word at about a year. Moving those clock devices to the rails brought the loop to 4.1 ps
at ss from the master's own nodes, still only 4.6e3 years.

**Cause.** A clock device between the data device and m1n degenerates the
regenerating loop and adds its drain to m1n. In a 3-fin loop the slave's gates, the
input stage's drains and the wire load on m1 and m1n are a large part of the node
capacitance.

**Fix.** The feedback's clock devices sit at the rails and are wider than the data
devices (10 against 8 fins), and the loop is 8 fins both ways: tau is 3.16 ps at ss
and the MTBF 3.3e9 years. The input stage went from 2 to 4 fins, since at 2 the
larger loop added 14 ps of setup at ss. The clock pin takes 2.2 to 3.0 fF.
