* sr_latch: NAND set-reset latch after the StrongARM. s and r are active low (the
* comparator outputs idle high during precharge), so the latch holds its state
* through precharge. s low sets q = 1; r low resets q = 0.
* q = NAND(s, qb), qb = NAND(r, q).
* Junction areas per fin: 27 nm x 54 nm.
.subckt sr_latch s r q qb vdd vss
* NAND for q: series nmos 3 fins (pull-down through two devices), parallel pmos 2 fins
* (q rises through the s-input pmos: the decision path)
Nq_ps q s vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nq_pf q qb vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nq_nf q qb nq vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nq_ns nq s vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
* NAND for qb: mirror of the above
Nqb_pr qb r vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nqb_pf qb q vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nqb_nf qb q nqb vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nqb_nr nqb r vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_nq nq vss {cwire}
Cw_nqb nqb vss {cwire}
.ends sr_latch
