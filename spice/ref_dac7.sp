* ref_dac7: 7-bit sign-magnitude reference DAC at the comparator's integration nodes.
* Code = (s ? -1 : +1) * (32 m5 + 16 m4 + 8 m3 + 4 m2 + 2 m1 + m0). A positive code
* (s = 0) draws its current from dn and raises the comparator's threshold; s = 1
* draws it from dp. LSB about 3.35 mV with the unit current that rx_bias sets on vbn.
*
* Current path, per side:  dp/dn -> steer (clk) -> x -> cascode (vcas) -> z -> sign -> xm
* -> magnitude array. The clock steers a side's current into dp/dn while clk is high
* and into vdd (dump, clkb) while clk is low: the sources never stop, so no internal
* node slews at the clock edge and the charge each unit delivers into the ~20 ps
* integration window does not depend on the code. The cascode keeps the magnitude
* array and its large drain capacitance still while dp/dn fall.
* Magnitude array: stacked unit sources (one fin per unit, two in series for output
* resistance), all drains on xm, each bit switched at the gate of its lower device and
* its middle node pulled to vdd when off, so xm sees a code-independent load and no
* per-bit node moves with dp/dn. xmd is an exact dummy of the all-off array; it sits on
* the unselected side, so +0 and -0 load dp and dn identically.
* A 16-unit pedestal per side keeps both sides biased and their node voltages close.
* Junction areas per fin: 27 nm x 54 nm.
.subckt ref_dac7 dp dn clk s m5 m4 m3 m2 m1 m0 vbn vdd vss
* clock complement for the dump devices: strong nmos so clkb falls early in the clk edge
Nckb_n clkb clk vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nckb_p clkb clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* sign complement: static, minimum
Nsb_n sb s vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nsb_p sb s vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* cascode gate at 0.75 vdd (3.5 uA); z sits ~0.27 V, enough for the stacked units
Rc1 vdd vcas {50k*rscale}
Rc2 vcas vss {150k*rscale}
Cc vcas vss {20f*cscale}
* side dp: steer and dump 8 fins slvt, full scale plus pedestal (~60 uA at ff) with x ~0.4 V
Nst_p dp clk xp vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Ndu_p vdd clkb xp vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
* cascode 16 fins slvt: low Vgs at full scale, keeps z above the units' knee
Nca_p xp vcas zp vss nmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
* pedestal: 16 units, stacked like the array
Nped_p zp vbn qpp vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Npedl_p qpp vbn vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
* side dn: steer and dump 8 fins slvt, full scale plus pedestal (~60 uA at ff) with x ~0.4 V
Nst_n dn clk xn vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Ndu_n vdd clkb xn vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
* cascode 16 fins slvt: low Vgs at full scale, keeps z above the units' knee
Nca_n xn vcas zn vss nmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
* pedestal: 16 units, stacked like the array
Nped_n zn vbn qpn vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Npedl_n qpn vbn vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
* sign: xm to the selected side (s=0: n), dummy xmd to the other; 12 fins slvt, ~10 mV at full scale
Nsg_p zp s xm vss nmos_slvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
Nsg_n zn sb xm vss nmos_slvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
Nsd_p zp sb xmd vss nmos_slvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
Nsd_n zn s xmd vss nmos_slvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
* bit 5: 32 units
Nu5 xm vbn q5 vss nmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nl5 q5 g5 vss vss nmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nq5 q5 m5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngp5 vbn m5 g5 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngn5 g5 mb5 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi5_n mb5 m5 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi5_p mb5 m5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nud5 xmd vbn qd5 vss nmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nld5 qd5 vss vss vss nmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nqd5 qd5 vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* bit 4: 16 units
Nu4 xm vbn q4 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nl4 q4 g4 vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nq4 q4 m4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngp4 vbn m4 g4 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngn4 g4 mb4 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi4_n mb4 m4 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi4_p mb4 m4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nud4 xmd vbn qd4 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nld4 qd4 vss vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nqd4 qd4 vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* bit 3: 8 units
Nu3 xm vbn q3 vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nl3 q3 g3 vss vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nq3 q3 m3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngp3 vbn m3 g3 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngn3 g3 mb3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi3_n mb3 m3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi3_p mb3 m3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nud3 xmd vbn qd3 vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nld3 qd3 vss vss vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nqd3 qd3 vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* bit 2: 4 units
Nu2 xm vbn q2 vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nl2 q2 g2 vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nq2 q2 m2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngp2 vbn m2 g2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngn2 g2 mb2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi2_n mb2 m2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi2_p mb2 m2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nud2 xmd vbn qd2 vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nld2 qd2 vss vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nqd2 qd2 vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* bit 1: 2 units
Nu1 xm vbn q1 vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nl1 q1 g1 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nq1 q1 m1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngp1 vbn m1 g1 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngn1 g1 mb1 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi1_n mb1 m1 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi1_p mb1 m1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nud1 xmd vbn qd1 vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nld1 qd1 vss vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nqd1 qd1 vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* bit 0: 1 units
Nu0 xm vbn q0 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nl0 q0 g0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nq0 q0 m0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngp0 vbn m0 g0 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ngn0 g0 mb0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi0_n mb0 m0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nmi0_p mb0 m0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nud0 xmd vbn qd0 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nld0 qd0 vss vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nqd0 qd0 vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* wire
Cw_clkb clkb vss {cwire}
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
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_g5 g5 vss {cwire}
Cw_mb0 mb0 vss {cwire}
Cw_mb1 mb1 vss {cwire}
Cw_mb2 mb2 vss {cwire}
Cw_mb3 mb3 vss {cwire}
Cw_mb4 mb4 vss {cwire}
Cw_mb5 mb5 vss {cwire}
Cw_qd0 qd0 vss {cwire}
Cw_qd1 qd1 vss {cwire}
Cw_qd2 qd2 vss {cwire}
Cw_qd3 qd3 vss {cwire}
Cw_qd4 qd4 vss {cwire}
Cw_qd5 qd5 vss {cwire}
.ends ref_dac7
