* cal_switch: PMOS short across the taps for offset calibration (cal_en high = on).
* The taps sit at about 0.50 V, so a PMOS with its gate at vss has about 0.5 V of
* drive where an NMOS would have only vdd - 0.5 V. The gate is driven by its own
* inverter, so cal_en high pulls the gate low and closes the switch.
.subckt cal_switch tapp tapn cal_en vdd vss
* switch: 32 fins slvt, about 280 ohm at tt (400 ohm ss, 200 ohm ff) with the taps
* at 0.50 V; off, about 1.4 fF per side of junction and overlap on each tap
Nsw tapp calg tapn vdd pmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={2*(32*27e-9+54e-9)} pdej={2*(32*27e-9+54e-9)}
* gate inverter: 2 fins each drive the ~1.5 fF switch gate in a few ps; the
* gate only moves when calibration starts or ends
Ngp calg cal_en vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Ngn calg cal_en vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
* wire load on every local net
Cw_calg calg vss {cwire}
.ends cal_switch
