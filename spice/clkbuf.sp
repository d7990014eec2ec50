* clkbuf: non-inverting clock buffer, two inverters. Sized for the heavier of its
* two loads: a way's 4 GHz phase (5 comparators, 5 DACs and the {10*cwire} trunk,
* about 12 fF); on a 2 GHz latch clock (5 demux latches) it is faster still.
* Junction areas per fin: 27 nm x 54 nm.
.subckt clkbuf in out vdd vss
* first stage: fan-out ~2 into the output stage (delay), 1.8 fF on the clock-tree net
Nc1_n mid in vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nc1_p mid in vdd vdd pmos_lvt l=20n nfin=20 asej={20*1.458e-15} adej={20*1.458e-15} psej={2*(20*27e-9+54e-9)} pdej={2*(20*27e-9+54e-9)}
* output stage: ~8 ps edges into ~12 fF; pmos 1.25x nmos for equal edges
Nc2_n out mid vss vss nmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nc2_p out mid vdd vdd pmos_lvt l=20n nfin=40 asej={40*1.458e-15} adej={40*1.458e-15} psej={2*(40*27e-9+54e-9)} pdej={2*(40*27e-9+54e-9)}
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends clkbuf
