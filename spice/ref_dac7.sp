* ref_dac7: 7-bit sign-magnitude reference DAC at the comparator's integration nodes.
* Code = (s ? -1 : +1) * (32 m5 + 16 m4 + 8 m3 + 4 m2 + 2 m1 + m0). A positive code
* (s = 0) draws its current from dn and raises the comparator's threshold; s = 1
* draws it from dp. LSB about 3.35 mV with the unit current that rx_bias sets on vbn.
*
* Current path, per side: dp/dn -> steer (clk) -> x -> cascode (vcas) -> z -> sign -> xm
* -> magnitude array. The clock steers a side's current into dp/dn while clk is high
* and into vdd (dump, clkb) while clk is low, so no node slews at the clock edge.
* Each unit is a stacked pair with both gates on vbn and a switch between the two
* devices. The upper device's drain stays on xm for every code, so xm's load does not
* depend on the code, and no switched gate hangs on vbn. An off bit of 4 units or more
* has its middle node pulled to vdd, which cuts its upper device off at once. Late in
* an evaluation, when dp/dn pull x, z and xm towards 0 V, those upper devices feed xm
* from vdd in proportion to the off units; the all-off dummy xmd does the same on the
* unselected side, and that late current is part of the step per code and keeps the
* threshold straight against the code. xmd also makes +0 and -0 load dp and dn alike.
*
* Code latch: each bit passes a transmission gate that is open while clk is low, and
* the switch and pull-up gates hold it while clk is high. A bit that changes during an
* evaluation waits for the edge that starts precharge, so bits that arrive skewed
* within one evaluation take effect together on that edge; a bit that changes during
* precharge takes effect at once.
* Junction areas per fin: 27 nm x 54 nm.
.subckt ref_dac7 dp dn clk s m5 m4 m3 m2 m1 m0 vbn vdd vss
* clock complement for the dump devices and the latches: strong nmos so clkb falls early in the clk edge
Nckb_n clkb clk vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nckb_p clkb clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* sign latch: minimum transmission gate, then the complement
Nls_p sl clk s vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nls_n sl clkb s vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nsb_n sb sl vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nsb_p sb sl vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* cascode gate at 0.75 vdd; 7.5 kOhm so that it settles within a few clock periods of power-up
Rc1 vdd vcas {10k*rscale}
Rc2 vcas vss {30k*rscale}
Cc vcas vss {20f*cscale}
* side dp: steer and dump 8 fins slvt, full scale plus pedestal (~60 uA at ff) with x ~0.4 V
Nst_p dp clk xp vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Ndu_p vdd clkb xp vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
* cascode 16 fins slvt: low Vgs at full scale, keeps z above the units' knee
Nca_p xp vcas zp vss nmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
* pedestal: 16 units, stacked
Nped_p zp vbn qpp vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Npedl_p qpp vbn vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
* side dn: steer and dump 8 fins slvt, full scale plus pedestal (~60 uA at ff) with x ~0.4 V
Nst_n dn clk xn vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Ndu_n vdd clkb xn vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
* cascode 16 fins slvt: low Vgs at full scale, keeps z above the units' knee
Nca_n xn vcas zn vss nmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
* pedestal: 16 units, stacked
Nped_n zn vbn qpn vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Npedl_n qpn vbn vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
* sign: xm to the selected side (s=0: n), dummy xmd to the other; 12 fins slvt, ~10 mV at full scale
Nsg_p zp sl xm vss nmos_slvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
Nsg_n zn sb xm vss nmos_slvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
Nsd_p zp sb xmd vss nmos_slvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
Nsd_n zn sl xmd vss nmos_slvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
* bit 5: 32 units
* latch: minimum transmission gate, held on the switch and pull-up gates while clk is high
Ntg5_p a5 clk m5 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ntg5_n a5 clkb m5 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* unit: stacked pair on vbn, one fin a unit as in rx_bias's replica
Nu5 xm vbn q5 vss nmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
* switch: a fin a unit, the same drop in every unit and in rx_bias's replica
Nsw5 q5 a5 r5 vss nmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nl5 r5 vbn vss vss nmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
* pull-up: one fin, a weaker one would let the upper device conduct on after turn-off
Nq5 q5 a5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* bit 4: 16 units
Ntg4_p a4 clk m4 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ntg4_n a4 clkb m4 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nu4 xm vbn q4 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nsw4 q4 a4 r4 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nl4 r4 vbn vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nq4 q4 a4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* bit 3: 8 units
Ntg3_p a3 clk m3 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ntg3_n a3 clkb m3 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nu3 xm vbn q3 vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nsw3 q3 a3 r3 vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nl3 r3 vbn vss vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nq3 q3 a3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* bit 2: 4 units
Ntg2_p a2 clk m2 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ntg2_n a2 clkb m2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nu2 xm vbn q2 vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nsw2 q2 a2 r2 vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nl2 r2 vbn vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nq2 q2 a2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* bit 1: 2 units. No pull-up. A middle node pulled to vdd needs ~100 ps to discharge
* through one or two fins and their wire, too slow for the next evaluation. Left floating
* it rises only to ~vbn - Vth, and the upper device's tail after turn-off is under 0.1 LSB.
Ntg1_p a1 clk m1 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ntg1_n a1 clkb m1 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nu1 xm vbn q1 vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nsw1 q1 a1 r1 vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nl1 r1 vbn vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
* bit 0: 1 unit, no pull-up as bit 1
Ntg0_p a0 clk m0 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ntg0_n a0 clkb m0 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nu0 xm vbn q0 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nsw0 q0 a0 r0 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nl0 r0 vbn vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* all-off dummy: the upper devices of bits 2-5 with their middle node at vdd, and of bits 0-1 floating
Nud xmd vbn qd vss nmos_lvt l=20n nfin=60 asej={60*1.458e-15} adej={60*1.458e-15} psej={2*(60*27e-9+54e-9)} pdej={2*(60*27e-9+54e-9)}
Nuf xmd vbn qf vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nqd qd vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* wire
Cw_clkb clkb vss {cwire}
Cw_sl sl vss {cwire}
Cw_sb sb vss {cwire}
Cw_vcas vcas vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_zp zp vss {cwire}
Cw_zn zn vss {cwire}
Cw_qpp qpp vss {cwire}
Cw_qpn qpn vss {cwire}
Cw_xm xm vss {cwire}
Cw_xmd xmd vss {cwire}
Cw_qd qd vss {cwire}
Cw_qf qf vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
.ends ref_dac7
