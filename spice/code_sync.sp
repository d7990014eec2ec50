* code_sync: two static flip-flops on the way's 4 GHz clock; ld follows ld_in and changes only while clk is high
.subckt code_sync ld_in clk ld vdd vss
.func aj(n) {n*1.458e-15}
.func pj(n) {2*(n*27e-9+54e-9)}

* local clock complement: 6n/8p for the 36 fins on ckb
Nck_n ckb clk vss vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nck_p ckb clk vdd vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* first master, open while clk is low: input 4 fins, as at 2 the loop behind it added 14 ps of setup at ss
Nm1in_p1 m1a1 ld_in vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nm1in_p2 m1n clk m1a1 vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nm1in_n2 m1n ckb m1b1 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nm1in_n1 m1b1 ld_in vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
* the loop that resolves a metastable sample: slvt 8 fins both ways, so that wire and slave add little to tau (3.2 ps at ss, 4.1 at 3 fins)
Nm1_n m1 m1n vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nm1_p m1 m1n vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
* feedback clock devices at the rails and wider than the data devices: beside m1n they raised tau by 40 %
Nm1fb_p1 m1a2 ckb vdd vdd pmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)}
Nm1fb_p2 m1n m1 m1a2 vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nm1fb_n2 m1n m1 m1b2 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nm1fb_n1 m1b2 clk vss vss nmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)}

* first slave, open while clk is high: 1 fin, a light load on m1; the pmos 2 fins, as its clock ckb comes late
Ns1in_p1 s1a1 m1 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ns1in_p2 s1n ckb s1a1 vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ns1in_n2 s1n clk s1b1 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns1in_n1 s1b1 m1 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nq1_n q1 s1n vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nq1_p q1 s1n vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
* slave feedback: minimum, only holds s1n while clk is low
Ns1fb_p1 s1a2 q1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns1fb_p2 s1n clk s1a2 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns1fb_n2 s1n ckb s1b2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns1fb_n1 s1b2 q1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* second master: a copy of the first, so that the setup measured at ld_in holds for it
Nm2in_p1 m2a1 q1 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nm2in_p2 m2n clk m2a1 vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nm2in_n2 m2n ckb m2b1 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nm2in_n1 m2b1 q1 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nm2_n m2 m2n vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nm2_p m2 m2n vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nm2fb_p1 m2a2 ckb vdd vdd pmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)}
Nm2fb_p2 m2n m2 m2a2 vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nm2fb_n2 m2n m2 m2b2 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nm2fb_n1 m2b2 clk vss vss nmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)}

* second slave: 4 fins into the gates of the ld driver
Ns2in_p1 s2a1 m2 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ns2in_p2 s2n ckb s2a1 vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ns2in_n2 s2n clk s2b1 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ns2in_n1 s2b1 m2 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
* ld driver: 10n/12p into five DACs and their trunk (about 10 fF), its edges over 63 ps into the 126 ps evaluation at ss
Nld_n ld s2n vss vss nmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)}
Nld_p ld s2n vdd vdd pmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}
Ns2fb_p1 s2a2 ld vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns2fb_p2 s2n clk s2a2 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns2fb_n2 s2n ckb s2b2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns2fb_n1 s2b2 ld vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

Cw_ckb ckb vss {cwire}
Cw_m1n m1n vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_s1n s1n vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_m2n m2n vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_s2n s2n vss {cwire}
Cw_ld ld vss {cwire}
Cw_m1a1 m1a1 vss {cwire}
Cw_m1b1 m1b1 vss {cwire}
Cw_m1a2 m1a2 vss {cwire}
Cw_m1b2 m1b2 vss {cwire}
Cw_s1a1 s1a1 vss {cwire}
Cw_s1b1 s1b1 vss {cwire}
Cw_s1a2 s1a2 vss {cwire}
Cw_s1b2 s1b2 vss {cwire}
Cw_m2a1 m2a1 vss {cwire}
Cw_m2b1 m2b1 vss {cwire}
Cw_m2a2 m2a2 vss {cwire}
Cw_m2b2 m2b2 vss {cwire}
Cw_s2a1 s2a1 vss {cwire}
Cw_s2b1 s2b1 vss {cwire}
Cw_s2a2 s2a2 vss {cwire}
Cw_s2b2 s2b2 vss {cwire}
.ends code_sync
