* ref_dac7: 7-bit sign-magnitude reference DAC at the comparator's integration nodes
.subckt ref_dac7 dp dn clk ld s m5 m4 m3 m2 m1 m0 vbn vcas vdd vss
Nckb_n clkb clk vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nckb_p clkb clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nen_p en clk ld vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nen_n en clk vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nenb_n enb en vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nts_n gs en s vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nts_p gs enb s vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt5_n g5 en m5 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt5_p g5 enb m5 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt4_n g4 en m4 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt4_p g4 enb m4 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt3_n g3 en m3 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt3_p g3 enb m3 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt2_n g2 en m2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt2_p g2 enb m2 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt1_n g1 en m1 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt1_p g1 enb m1 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt0_n g0 en m0 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt0_p g0 enb m0 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nsb_n gsb gs vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nsb_p gsb gs vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nac xm vcas a vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nacd xmd vcas ad vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nu0 a vbn u0 vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={2*(6*27e-9+54e-9)} pdej={2*(6*27e-9+54e-9)}
Ru0 u0 f0 {100k*rscale}
Nf0 f0 g0 vss vss nmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Np0 f0 g0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nu1 a vbn u1 vss nmos_lvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
Ru1 u1 f1 {50k*rscale}
Nf1 f1 g1 vss vss nmos_rvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Np1 f1 g1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nu2 a vbn u2 vss nmos_lvt l=20n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={2*(24*27e-9+54e-9)} pdej={2*(24*27e-9+54e-9)}
Ru2 u2 f2 {25k*rscale}
Nf2 f2 g2 vss vss nmos_rvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Np2 f2 g2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nu3 a vbn u3 vss nmos_lvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
Ru3 u3 f3 {12.5k*rscale}
Nf3 f3 g3 vss vss nmos_rvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Np3 f3 g3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nua a vbn ua vss nmos_lvt l=20n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={2*(96*27e-9+54e-9)} pdej={2*(96*27e-9+54e-9)}
Rua ua fa {6.25k*rscale}
Nub a vbn ub vss nmos_lvt l=20n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={2*(96*27e-9+54e-9)} pdej={2*(96*27e-9+54e-9)}
Rub ub fb {6.25k*rscale}
Nuc a vbn uc vss nmos_lvt l=20n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={2*(96*27e-9+54e-9)} pdej={2*(96*27e-9+54e-9)}
Ruc uc fc {6.25k*rscale}
Nfa5 fa g5 vss vss nmos_rvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={2*(64*27e-9+54e-9)} pdej={2*(64*27e-9+54e-9)}
Nfa4 fa g4 vss vss nmos_rvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={2*(64*27e-9+54e-9)} pdej={2*(64*27e-9+54e-9)}
Nfb fb g5 vss vss nmos_rvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={2*(64*27e-9+54e-9)} pdej={2*(64*27e-9+54e-9)}
Nfc5 fc g5 fc4 vss nmos_rvt l=20n nfin=85 asej={85*1.458e-15} adej={85*1.458e-15} psej={2*(85*27e-9+54e-9)} pdej={2*(85*27e-9+54e-9)}
Nfc4 fc4 g4 vss vss nmos_rvt l=20n nfin=85 asej={85*1.458e-15} adej={85*1.458e-15} psej={2*(85*27e-9+54e-9)} pdej={2*(85*27e-9+54e-9)}
Npa5 pa g5 vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Npa4 fa g4 pa vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Npb fb g5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Npc5 fc g5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Npc4 fc g4 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nsg_n xn gsb xm vss nmos_slvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
Nsg_p xp gs xm vss nmos_slvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
Nsd_n xn gs xmd vss nmos_slvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
Nsd_p xp gsb xmd vss nmos_slvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
Npd a vbn pd vss nmos_lvt l=20n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={2*(96*27e-9+54e-9)} pdej={2*(96*27e-9+54e-9)}
Rpd pd vss {6.25k*rscale}
Npdd ad vbn pdd vss nmos_lvt l=20n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={2*(96*27e-9+54e-9)} pdej={2*(96*27e-9+54e-9)}
Nudd ad vbn udd vss nmos_lvt l=20n nfin=378 asej={378*1.458e-15} adej={378*1.458e-15} psej={2*(378*27e-9+54e-9)} pdej={2*(378*27e-9+54e-9)}
Rudd udd vdd {1.5873k*rscale}
Rpdd pdd vss {6.25k*rscale}
Nst_p dp clk xp vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Ndu_p vdd clkb xp vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nst_n dn clk xn vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Ndu_n vdd clkb xn vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Cw_clkb clkb vss {cwire}
Cw_en en vss {cwire}
Cw_enb enb vss {cwire}
Cw_gsb gsb vss {cwire}
Cw_gs gs vss {cwire}
Cw_g5 g5 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_fc4 fc4 vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_xm xm vss {cwire}
Cw_xmd xmd vss {cwire}
Cw_pa pa vss {cwire}
Cw_pd pd vss {cwire}
Cw_pdd pdd vss {cwire}
Cw_u0 u0 vss {1*cwire}
Cw_u1 u1 vss {2*cwire}
Cw_u2 u2 vss {4*cwire}
Cw_u3 u3 vss {8*cwire}
Cw_ua ua vss {16*cwire}
Cw_ub ub vss {16*cwire}
Cw_uc uc vss {16*cwire}
Cw_f0 f0 vss {1*cwire}
Cw_f1 f1 vss {2*cwire}
Cw_f2 f2 vss {4*cwire}
Cw_f3 f3 vss {8*cwire}
Cw_fa fa vss {16*cwire}
Cw_fb fb vss {16*cwire}
Cw_fc fc vss {16*cwire}
Cw_a a vss {63*cwire}
Cw_ad ad vss {63*cwire}
Cw_udd udd vss {63*cwire}
.ends ref_dac7
