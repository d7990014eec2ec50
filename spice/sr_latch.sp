* sr_latch: NAND set-reset latch after the StrongARM. s and r are active low (the
* comparator outputs idle high during precharge), so the latch holds its state
* through precharge. s low sets q = 1; r low resets q = 0.
* q = NAND(s, qb), qb = NAND(r, q).
* The input pmos is slvt, on as soon as the comparator output starts to fall, and the
* feedback nmos is slvt, so the reset path (qb up, then q down) is short too.
* Junction areas per fin: 27 nm x 54 nm.
.subckt sr_latch s r q qb vdd vss
* input pmos: slvt 3 fins, pulls q up (the decision path)
Nq_ps q s vdd vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
* feedback pmos: 1 fin, only holds q
Nq_pf q qb vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* series nmos: 3 fins; the feedback one slvt, so q falls fast once qb rises (reset path)
Nq_nf q qb nq vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nq_ns nq s vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
* qb side: mirror of the above
Nqb_pr qb r vdd vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nqb_pf qb q vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nqb_nf qb q nqb vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nqb_nr nqb r vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_nq nq vss {cwire}
Cw_nqb nqb vss {cwire}
.ends sr_latch
