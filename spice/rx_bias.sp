* rx_bias: bias of the receiver slice.
* vbn_ctle: gate-drain node of a diode-connected nmos_lvt (nfin=2) carrying the bench
*   current at ibias (50 uA); CTLE tails mirror it (nfin = 2 * I_tail / 50 uA).
* vbn_dac: unit-current bias of the reference DACs.
*   The unit current comes from a replica of the comparator's input pair (1/3 size,
*   same devices, same tail switch held on) at the bank common mode cm, driven by
*   +-dV/2 around cm; a servo loop sinks the replica's difference current
*   I(cm+dV/2) - I(cm-dV/2) through NS units built as the DAC's, gates on vbn_dac,
*   so one DAC unit carries that difference / NS and a DAC step in volts is set by
*   dV and NS, not by gm.
*   dV = 0.158*vdd - 0.057*cm (resistor ratios, 82.1 mV at 0.70 V, cm = 0.50 V). The
*   comparator's step per volt of dV falls from ss to ff, so dV rises faster than vdd,
*   and the LSB stays within 9 % over the corners.
* Junction areas per fin: 27 nm x 54 nm.
.subckt rx_bias ibias cm vbn_ctle vbn_dac vcas vdd vss
* ---- CTLE bias ----
* ibias feeds the diode through 100 ohm; the diode's gate-drain node is vbn_ctle
Rtie ibias vbn_ctle {100*rscale}
* diode: nfin=2 at 50 uA, the reference for every CTLE tail
Nctle vbn_ctle vbn_ctle vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
Cctle vbn_ctle vss {200f*cscale}
* servo tails: half of the diode each (~22 uA)
Nt1 t1 vbn_ctle vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
Nt2 t2 vbn_ctle vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* ---- replica gate voltages around cm (m is held at cm by OTA1) ----
* a = m + 0.209*(vdd - m): tap of the upper string (50 kOhm, 4 uA)
Rt vdd a {39.55k*rscale}
Rda a m {10.45k*rscale}
* m to vss: 50 kOhm, so the pass pmos always sources (~6 uA net)
Rm m vss {50k*rscale}
* b = 0.051*vdd + 0.848*m (0.101 to vss): three-resistor node
Rb1 vdd b {391.4k*rscale}
Rb2 m b {23.588k*rscale}
Rb3 b vss {198.0k*rscale}
* dV = a - b = 0.158*vdd - 0.057*cm = 82.1 mV at 0.70 V, centred on cm
Ca a vss {100f*cscale}
Cb b vss {100f*cscale}
* OTA1 (m vs cm) drives the pmos that supplies the string's 6 uA difference; gate-only load on cm
N1a d1 m t1 vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
N1b o1 cm t1 vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
* OTA1 loads 3 fins at ~11 uA and pass 2 fins at ~7 uA: equal current density, so d1 = o1 at balance (no systematic offset)
N1pa d1 d1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
N1pb o1 d1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={2*(3*27e-9+54e-9)} pdej={2*(3*27e-9+54e-9)}
* dominant pole of the m loop
Co1 o1 vdd {1p*cscale}
Npass m o1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
* ---- replica: a third of the comparator's input pair (slvt, 1 fin) and tail (4 fins, gate vdd) ----
NRa xa a rt vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
NRb xb b rt vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
NRt rt vdd vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
* loads: matched pmos mirror, 4 fins keeps the replica drains near 0.35 V
NLa xa xa vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
NLb xb xa vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
* sink of the difference current: NS = 8 of the DAC's units, as a unit is built,
* a closed drain switch over its source and degeneration. 8 and not 10: the DAC's code
* units share 650 ohm of source (ref_dac7), which takes about a sixth from full scale
NSw xb vdd qs vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={2*(8*27e-9+54e-9)} pdej={2*(8*27e-9+54e-9)}
NSu qs vbn_dac rs vss nmos_lvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={2*(48*27e-9+54e-9)} pdej={2*(48*27e-9+54e-9)}
RSu rs vss {20.875k*rscale}
* OTA2 (xb vs xa) sets vbn_dac so that xb = xa: the mirror then balances exactly; slvt inputs for headroom at 0.35 V
N2a d2 xb t2 vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
N2b vbn_dac xa t2 vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
* OTA2 loads: rvt, 1 fin, so d2 sits near vbn_dac (~0.25 V) and xb - xa stays within 5 mV
N2pa d2 d2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
N2pb vbn_dac d2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={2*(1*27e-9+54e-9)} pdej={2*(1*27e-9+54e-9)}
* vbn_dac reservoir and dominant pole of the loop. 10 pF: the DACs' nodes fall in every
* evaluation and pull vbn_dac down through their gate overlaps (2.6 mV a period with 2 pF
* at ff), and the loop's slow answer moved the DACs' current by 0.3 % a nanosecond
* after power-up; with 10 pF the dip is 0.5 mV and the drift a tenth.
Cdac vbn_dac vss {10p*cscale}
* ---- the DACs' cascode gate ----
* 0.7 vdd from a divider, decoupled: the cascodes of all 20 DACs share it, and
* their drains swing in every evaluation
Rv1 vdd vcas {21k*rscale}
Rv2 vcas vss {49k*rscale}
Cvcas vcas vss {10p*cscale}
* wire
Cw_vcas vcas vss {cwire}
Cw_vbn_ctle vbn_ctle vss {cwire}
Cw_vbn_dac vbn_dac vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_a a vss {cwire}
Cw_m m vss {cwire}
Cw_b b vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_rt rt vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_qs qs vss {cwire}
Cw_rs rs vss {cwire}
Cw_d2 d2 vss {cwire}
.ends rx_bias
