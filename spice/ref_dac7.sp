.subckt ref_dac7 dp dn clk ld s m5 m4 m3 m2 m1 m0 vbn vcas vdd vss
.func aj(n) {n*1.458e-15}
.func pj(n) {2*(n*27e-9+54e-9)}

* local clock complement for the steering pmos and the latch enable
Nckb_n clkb clk vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nckb_p clkb clk vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* latch enable, ld and not clk, as a nand and an inverter: ld drives gates only, so the
* DACs do not pull code_sync's output about at every precharge, and en never floats
Nenb_p1 enb ld vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nenb_p2 enb clkb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nenb_n1 enb ld nenb vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nenb_n2 nenb clkb vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nen_n en enb vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nen_p en enb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* code latches: static, so that a code holds between loads for as long as the logic keeps it
* (dynamic storage on the switch gates drifted by more than half an LSB in 4 ns at ff,
* notes/dac-dynamic-code-hold.md). Each bit is a transmission gate of 2 fins into a pair
* of one-fin inverters: the gate writes the bit in about 25 ps at ss against the loop, and the
* loop drives the switch gates (g) and their complements (gb) between loads.
Nts_n gs en s vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nts_p gs enb s vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nis_n gsb gs vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nis_p gsb gs vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nks_n gs gsb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nks_p gs gsb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt5_n g5 en m5 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nt5_p g5 enb m5 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ni5_n g5b g5 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ni5_p g5b g5 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk5_n g5 g5b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk5_p g5 g5b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt4_n g4 en m4 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nt4_p g4 enb m4 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ni4_n g4b g4 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ni4_p g4b g4 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk4_n g4 g4b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk4_p g4 g4b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt3_n g3 en m3 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nt3_p g3 enb m3 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ni3_n g3b g3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ni3_p g3b g3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk3_n g3 g3b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk3_p g3 g3b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt2_n g2 en m2 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nt2_p g2 enb m2 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ni2_n g2b g2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ni2_p g2b g2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk2_n g2 g2b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk2_p g2 g2b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt1_n g1 en m1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nt1_p g1 enb m1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ni1_n g1b g1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ni1_p g1b g1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk1_n g1 g1b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk1_p g1 g1b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nt0_n g0 en m0 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nt0_p g0 enb m0 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ni0_n g0b g0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ni0_p g0b g0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk0_n g0 g0b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nk0_p g0 g0b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* current units: 6 fins on 167 kohm each, so that a unit's current follows its resistor
* and varies about 5 % with the fins' threshold mismatch; at 10 fins the larger drains
* gave up to 4.3 mV at the 62/63 carries.
* The code units' resistors meet on us, 650 ohm above vss, which every unit switched on
* raises: the code current is 63 units' worth over about 1.2 at full scale, and a unit
* there gives about 0.7 of one near zero. The input pair needs more input per unit of
* current as it is steered (0.85 to 1.25 of the mean step at ss), so the thresholds'
* steps come out even; the pedestals keep their own resistors to vss.
* Bits 0 to 3 are binary branches, the top two bits three 16-unit segments, so that a
* 15/16, 31/32 or 47/48 carry trades 15 binary units for one segment. The switch sits at
* the drain, so that an off branch is open at the array and leaves no charge for it.
Nu0 d0 vbn u0 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Ru0 u0 us {167k*rscale}
Nu1 d1 vbn u1 vss nmos_lvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}
Ru1 u1 us {83.5k*rscale}
Nu2 d2 vbn u2 vss nmos_lvt l=20n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)}
Ru2 u2 us {41.75k*rscale}
Nu3 d3 vbn u3 vss nmos_lvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Ru3 u3 us {20.875k*rscale}
Nua da vbn ua vss nmos_lvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)}
Rua ua us {10.4375k*rscale}
Nub db vbn ub vss nmos_lvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)}
Rub ub us {10.4375k*rscale}
Nuc dc vbn uc vss nmos_lvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)}
Ruc uc us {10.4375k*rscale}
Rus us vss {650*rscale}

* drain switches, a fin a unit, so that every branch drops alike
Ns0 xm g0 d0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns1 xm g1 d1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ns2 xm g2 d2 vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ns3 xm g3 d3 vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* segment a on m5 or m4, b on m5, c on m5 and m4
Nsa5 xm g5 da vss nmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
Nsa4 xm g4 da vss nmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
Nsb5 xm g5 db vss nmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
* segment c's gate, m5 and m4, as a nor of the latches' complements; its pmos pair 2 fins
* in series, so that gc rises within a precharge at ss
Ncn5 gc g5b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncn4 gc g4b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ncp5 nc45 g5b vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ncp4 gc g4b nc45 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nsc xm gc dc vss nmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}

* pedestal: 38 units under each side at every code, so that the sign switches, cascodes and
* steering carry the same current at code 0 as near full scale and the steps stay even;
* 38 and not 48: a unit on its own resistor carries about a fifth more than a code unit's
* mean share of full scale, and 38 keep the pedestal's current where the linear DAC had it
* (with 48 the comparator remembered more of its last decision, notes/dac-pedestal-current.md)
Npd xm vbn pd vss nmos_lvt l=20n nfin=228 asej={aj(228)} adej={aj(228)} psej={pj(228)} pdej={pj(228)}
Rpd pd vss {4.3947k*rscale}
Npdd xmd vbn pdd vss nmos_lvt l=20n nfin=228 asej={aj(228)} adej={aj(228)} psej={pj(228)} pdej={pj(228)}
Rpdd pdd vss {4.3947k*rscale}
* the junctions of the 79 fins of drain switches, off, so that xmd loads its side as xm does
Nsdd xmd vss vss vss nmos_lvt l=20n nfin=79 asej={aj(79)} adej={aj(79)} psej={pj(79)} pdej={pj(79)}

* sign switches: slvt and 48 fins, so that 111 units drop little across them
Nsg_n zn gsb xm vss nmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nsg_p zp gs xm vss nmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nsd_n zn gs xmd vss nmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nsd_p zp gsb xmd vss nmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}

* steering, a transmission gate a side: an nmos alone took a gate charge from the way's clock
* that followed the code and moved the neighbours' thresholds by up to 4.5 mV
Nst_p dp clk xp vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Npt_p dp clkb xp vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
* dump: in precharge the array draws from vdd, so it is settled when the next evaluation starts
Ndu_p xp clk vdd vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
* cascode on the shared vcas: holds the array's drains while the integration node falls
Nca_p xp vcas zp vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nst_n dn clk xn vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Npt_n dn clkb xn vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ndu_n xn clk vdd vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nca_n xn vcas zn vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}

* wire
Cw_clkb clkb vss {cwire}
Cw_en en vss {cwire}
Cw_enb enb vss {cwire}
Cw_nenb nenb vss {cwire}
Cw_gs gs vss {cwire}
Cw_gsb gsb vss {cwire}
Cw_g5 g5 vss {cwire}
Cw_g5b g5b vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_g4b g4b vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g3b g3b vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g2b g2b vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g1b g1b vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g0b g0b vss {cwire}
Cw_nc45 nc45 vss {cwire}
Cw_gc gc vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_zp zp vss {cwire}
Cw_zn zn vss {cwire}
Cw_pd pd vss {cwire}
Cw_pdd pdd vss {cwire}
* array wires in proportion to the units they reach
Cw_u0 u0 vss {1*cwire}
Cw_u1 u1 vss {2*cwire}
Cw_u2 u2 vss {4*cwire}
Cw_u3 u3 vss {8*cwire}
Cw_ua ua vss {16*cwire}
Cw_ub ub vss {16*cwire}
Cw_uc uc vss {16*cwire}
Cw_us us vss {64*cwire}
Cw_d0 d0 vss {1*cwire}
Cw_d1 d1 vss {2*cwire}
Cw_d2 d2 vss {4*cwire}
Cw_d3 d3 vss {8*cwire}
Cw_da da vss {16*cwire}
Cw_db db vss {16*cwire}
Cw_dc dc vss {16*cwire}
Cw_xm xm vss {64*cwire}
Cw_xmd xmd vss {64*cwire}
.ends ref_dac7
