* sa_comp: StrongARM comparator. Precharges while clk is low, evaluates while clk
* is high. outp stays high and outn falls when v(inp)-v(inn) exceeds the threshold.
* dp/dn: integration nodes (drains of the input pair), where the reference DAC
* draws its current. dvtp/dvtn: delvtrand of the inp/inn input devices.
* Junction areas per fin: 27 nm x 54 nm.
.subckt sa_comp inp inn clk dp dn outp outn vdd vss dvtp=0 dvtn=0
* input pair: 4 fins sets gm against the dp/dn load for <= 50 ps at ss; kept small for the bank's CTLE load
Nin_p dp inp tail vss nmos_slvt l=20n nfin=3 delvtrand={dvtp} asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nin_n dn inn tail vss nmos_slvt l=20n nfin=3 delvtrand={dvtn} asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
* tail switch: 1.5x the pair's fins so the common source settles near vss early in evaluation
Ntail tail clk vss vss nmos_lvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
* cross-coupled nmos: 3 fins, regeneration gm on the output nodes
Nlat_n outn outp dp vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nlat_p outp outn dn vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
* cross-coupled pmos: 2 fins, restores the winning output to vdd
Nlp_n outn outp vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Nlp_p outp outn vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
* precharge of outputs: 2 fins, back to vdd within the 125 ps low phase at ss
Npre_op outp clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Npre_on outn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
* precharge of integration nodes: 2 fins, removes the previous decision's memory
Npre_dp dp clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Npre_dn dn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Cw_tail tail vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends sa_comp
