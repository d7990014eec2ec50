* demux_latch: static CMOS D latch, transparent while clk is high, holding while
* clk is low. q follows d (same polarity).
* d -> clocked inverter (on while clk high) -> xb -> inverter -> q;
* q -> clocked inverter (on while clk low) -> xb closes the loop.
* Junction areas per fin: 27 nm x 54 nm.
.subckt demux_latch d clk q vdd vss
* local clock complement: minimum inverter (only the clocked inverters' gates)
Nck_n ckb clk vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nck_p ckb clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* input clocked inverter: slvt 3 fins, follows the SR latch's edge closely
Nin_p1 a1 d vdd vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nin_p2 xb ckb a1 vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nin_n2 xb clk b1 vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nin_n1 b1 d vss vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
* output inverter: slvt 3n/4p fins, drives the logic input and its wire (a few fF) in ~10 ps
Nout_n q xb vss vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nout_p q xb vdd vdd pmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
* feedback clocked inverter: minimum, only holds xb while clk is low
Nfb_p1 a2 q vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nfb_p2 xb clk a2 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nfb_n2 xb ckb b2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nfb_n1 b2 q vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Cw_ckb ckb vss {cwire}
Cw_xb xb vss {cwire}
Cw_q q vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
.ends demux_latch
