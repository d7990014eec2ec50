* cal_switch: the input short for offset calibration. With cal_en low the series
* switches join each tap to CTLE1's gate; with cal_en high they open and the shunts
* tie both gates to the centre tap, so a far end that keeps sending reaches CTLE1
* only through the open series switches.
* Every switch is a PMOS: at the line's 0.50 V a PMOS with its gate at vss has about
* 0.5 V of drive, an NMOS with its gate at vdd only 0.17-0.24 V.
.subckt cal_switch tapp tapn vcm inp inn cal_en vdd vss
* series: 80 fins slvt, about 155 ohm at ss (110 tt, 80 ff) and 4 fF to each side;
* with the tap's 13 ohm and CTLE1's gate the input pole stays near 70 GHz at ss
Nsp tapp serg inp vdd pmos_slvt l=20n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={2*(80*27e-9+54e-9)} pdej={2*(80*27e-9+54e-9)}
* series, other side; one gate net for both, so what the taps couple into it is common mode
Nsn tapn serg inn vdd pmos_slvt l=20n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={2*(80*27e-9+54e-9)} pdej={2*(80*27e-9+54e-9)}
* shunt: 80 fins slvt, about 155 ohm at ss to the centre tap, so CTLE1 sees about
* the same source noise in calibration as in normal operation; an open series
* switch leaves 4 Mohm or more at 105 C. Off, it adds about 3 fF to the gate
Nhp inp shg vcm vdd pmos_slvt l=20n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={2*(80*27e-9+54e-9)} pdej={2*(80*27e-9+54e-9)}
* shunt, other side, on the same gate net
Nhn inn shg vcm vdd pmos_slvt l=20n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={2*(80*27e-9+54e-9)} pdej={2*(80*27e-9+54e-9)}
* shunt gate driver: 4 fins for the shunts' 4-13 fF of gate; cal_en high pulls shg low
Nap shg cal_en vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nan shg cal_en vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
* series gate driver: 4 fins for the series switches' 4-13 fF of gate; holds serg at
* vdd in calibration and at vss otherwise
Nbp serg shg vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
Nbn serg shg vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
* wire load on every local net
Cw_serg serg vss {cwire}
Cw_shg shg vss {cwire}
.ends cal_switch
