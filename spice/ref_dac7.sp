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
Nu0 d0 vbn u0 vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={2*(6*27e-9+54e-9)} pdej={2*(6*27e-9+54e-9)}
Ru0 u0 vss {167k*rscale}
Nu1 d1 vbn u1 vss nmos_lvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
Ru1 u1 vss {83.5k*rscale}
Nu2 d2 vbn u2 vss nmos_lvt l=20n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={2*(24*27e-9+54e-9)} pdej={2*(24*27e-9+54e-9)}
Ru2 u2 vss {41.75k*rscale}
Nu3 d3 vbn u3 vss nmos_lvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
Ru3 u3 vss {20.875k*rscale}
Nua da vbn ua vss nmos_lvt l=20n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={2*(96*27e-9+54e-9)} pdej={2*(96*27e-9+54e-9)}
Rua ua vss {10.4375k*rscale}
Nub db vbn ub vss nmos_lvt l=20n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={2*(96*27e-9+54e-9)} pdej={2*(96*27e-9+54e-9)}
Rub ub vss {10.4375k*rscale}
Nuc dc vbn uc vss nmos_lvt l=20n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={2*(96*27e-9+54e-9)} pdej={2*(96*27e-9+54e-9)}
Ruc uc vss {10.4375k*rscale}
Ns0 xm g0 d0 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ns1 xm g1 d1 vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Ns2 xm g2 d2 vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Ns3 xm g3 d3 vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nsa5 xm g5 da vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nsa4 xm g4 da vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Nsb5 xm g5 db vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Ncn5 nc45 g5 nc4 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ncn4 nc4 g4 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ncp5 nc45 g5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Ncp4 nc45 g4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nci_n gc nc45 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nci_p gc nc45 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nsc xm gc dc vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={2*(16*27e-9+54e-9)} pdej={2*(16*27e-9+54e-9)}
Npd xm vbn pd vss nmos_lvt l=20n nfin=288 asej={288*1.458e-15} adej={288*1.458e-15} psej={2*(288*27e-9+54e-9)} pdej={2*(288*27e-9+54e-9)}
Rpd pd vss {3.47917k*rscale}
Npdd xmd vbn pdd vss nmos_lvt l=20n nfin=288 asej={288*1.458e-15} adej={288*1.458e-15} psej={2*(288*27e-9+54e-9)} pdej={2*(288*27e-9+54e-9)}
Rpdd pdd vss {3.47917k*rscale}
Nsdd xmd vss vss vss nmos_lvt l=20n nfin=79 asej={79*1.458e-15} adej={79*1.458e-15} psej={2*(79*27e-9+54e-9)} pdej={2*(79*27e-9+54e-9)}
Nsg_n zn gsb xm vss nmos_slvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
Nsg_p zp gs xm vss nmos_slvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
Nsd_n zn gs xmd vss nmos_slvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
Nsd_p zp gsb xmd vss nmos_slvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
Nst_p dp clk xp vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Npt_p dp clkb xp vdd pmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Ndu_p xp clk vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nca_p xp vcas zp vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Nst_n dn clk xn vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Npt_n dn clkb xn vdd pmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Ndu_n xn clk vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
Nca_n xn vcas zn vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
Cw_clkb clkb vss {cwire}
Cw_en en vss {cwire}
Cw_enb enb vss {cwire}
Cw_gsb gsb vss {cwire}
Cw_zp zp vss {cwire}
Cw_zn zn vss {cwire}
Cw_gs gs vss {cwire}
Cw_g5 g5 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_xm xm vss {cwire}
Cw_xmd xmd vss {cwire}
Cw_pd pd vss {cwire}
Cw_pdd pdd vss {cwire}
Cw_nc45 nc45 vss {cwire}
Cw_nc4 nc4 vss {cwire}
Cw_gc gc vss {cwire}
Cw_u0 u0 vss {1*cwire}
Cw_u1 u1 vss {2*cwire}
Cw_u2 u2 vss {4*cwire}
Cw_u3 u3 vss {8*cwire}
Cw_ua ua vss {16*cwire}
Cw_ub ub vss {16*cwire}
Cw_uc uc vss {16*cwire}
Cw_d0 d0 vss {1*cwire}
Cw_d1 d1 vss {2*cwire}
Cw_d2 d2 vss {4*cwire}
Cw_d3 d3 vss {8*cwire}
Cw_da da vss {16*cwire}
Cw_db db vss {16*cwire}
Cw_dc dc vss {16*cwire}
Cw_xm_array xm vss {63*cwire}
Cw_xmd_array xmd vss {63*cwire}
.ends ref_dac7
