* ref_dac7: 7-bit sign-magnitude reference DAC into the comparator's integration
* nodes. Code = (s ? -1 : +1) * (32 m5 + 16 m4 + 8 m3 + 4 m2 + 2 m1 + m0).
* A positive code (s = 0) draws its current from dn, which raises the comparator's
* threshold; s = 1 draws it from dp.
* The binary-weighted sources (one fin per unit, biased by vbn from rx_bias) sum at
* xm; the sign steers that sum to side node xp or xn. Each side node is steered by
* the clock: into dp/dn while clk is high (evaluation), into vdd while clk is low.
* The sources thus run without interruption and no internal node slews at the clock
* edge: a gated source would have to charge its own drain capacitance (0.1 fF per
* unit at 1 uA per unit) and could not deliver its charge inside the ~15 ps
* integration window. A two-unit pedestal on each side keeps xp/xn biased when
* unselected; xmd (a dummy of xm) sits on the unselected side so that at +0 and -0
* (all bits off) dp and dn see identical loads.
* Junction areas per fin: 27 nm x 54 nm.
.subckt ref_dac7 dp dn clk s m5 m4 m3 m2 m1 m0 vbn vdd vss
* clock and sign inverters: minimum size; clkb only drives the two dump devices
Nckb_n clkb clk vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nckb_p clkb clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nsb_n sb s vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nsb_p sb s vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* clock steering: 2 fins carry full scale (65 units) in saturation; small drain on dp/dn
Nst_p dp clk xp vss nmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={2*(6*27e-9+54e-9)} pdej={2*(6*27e-9+54e-9)}
Nst_n dn clk xn vss nmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={2*(6*27e-9+54e-9)} pdej={2*(6*27e-9+54e-9)}
Ndu_p vdd clkb xp vss nmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={2*(6*27e-9+54e-9)} pdej={2*(6*27e-9+54e-9)}
Ndu_n vdd clkb xn vss nmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={2*(6*27e-9+54e-9)} pdej={2*(6*27e-9+54e-9)}
* pedestal: 2 units per side, equal on both sides
Nped_p xp vbn vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nped_n xn vbn vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
* sign steering of the summed magnitude current: 2 fins, small drop at full scale
Nsg_p xp s xm vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nsg_n xn sb xm vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
* dummy of xm on the unselected side: same switches, same loads
Nsd_p xp sb xmd vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nsd_n xn s xmd vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Ndm5 xmd vss vss vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Ndm4 xmd vss vss vss nmos_slvt l=20n nfin=11 asej={11*1.458e-15} adej={11*1.458e-15} psej={2*(11*27e-9+54e-9)} pdej={2*(11*27e-9+54e-9)}
* bit switches (drain side of the sources): bit 5 two fins, others one
Nb5 xm m5 y5 vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nb4 xm m4 y4 vss nmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nb3 xm m3 y3 vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nb2 xm m2 y2 vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nb1 xm m1 y1 vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nb0 xm m0 y0 vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* binary-weighted sources, one fin per unit
Nu5 y5 vbn vss vss nmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nu4 y4 vbn vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nu3 y3 vbn vss vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nu2 y2 vbn vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nu1 y1 vbn vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nu0 y0 vbn vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Cw_clkb clkb vss {cwire}
Cw_sb sb vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_xm xm vss {cwire}
Cw_xmd xmd vss {cwire}
Cw_y5 y5 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y0 y0 vss {cwire}
.ends ref_dac7
