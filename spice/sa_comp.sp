* sa_comp: StrongARM comparator. Precharges while clk is low, evaluates while clk
* is high. outp stays high and outn falls when v(inp)-v(inn) exceeds the threshold.
* dp/dn: integration nodes (drains of the input pair), where the reference DAC
* draws its current. dvtp/dvtn: delvtrand of the inp/inn input devices. In these
* models a positive delvtrand strengthens the device (lower Vth), so a positive dvtp
* lowers the threshold by about dvtp and a positive dvtn raises it by about dvtn.
* Junction areas per fin: 27 nm x 54 nm.
.subckt sa_comp inp inn clk dp dn outp outn vdd vss dvtp=0 dvtn=0
* input pair: slvt 3 fins, high overdrive at the 0.50 V CM: ~36 ps decisions at ss at 20 mV, small gate load on the CTLE
Nin_p dp inp tail vss nmos_slvt l=20n nfin=3 delvtrand={dvtp} asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nin_n dn inn tail vss nmos_slvt l=20n nfin=3 delvtrand={dvtn} asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
* tail switch: 12 fins (2x the pair) so the common source settles near vss early in evaluation
Ntail tail clk vss vss nmos_lvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={2*(12*27e-9+54e-9)} pdej={2*(12*27e-9+54e-9)}
* cross-coupled nmos: slvt 3 fins, conducts as soon as dp/dn start to fall: fast regeneration
Nlat_n outn outp dp vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
Nlat_p outp outn dn vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
* cross-coupled pmos: slvt 2 fins, restores the winning output to vdd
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
