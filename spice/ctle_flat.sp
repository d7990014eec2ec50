* ctle_flat: CTLE output stage, drives the comparator bank. CML pair with one tail
* per side, resistor degeneration for linearity and resistor loads; a small Cs and
* cross capacitors hold the response flat to 8 GHz against the bank's load.
* Gain about +3.7 dB (tt); droop at 8 GHz under 0.2 dB at ss into the bank.
* Output common mode 0.50 V within 0.02 V at every corner (line at 0.50 V): a CMFB compares it with
* the input common mode and sets PMOS currents beside the loads.
.subckt ctle_flat inp inn outp outn vbn vdd vss
* input pair: 108 fins at ~4.4 uA/fin (gm ~7 mS at tt); slvt for tail headroom at 0.50 V input CM
Nip outn inp sp vss nmos_slvt l=20n nfin=108 asej={108*1.458e-15} adej={108*1.458e-15} psej={2*(108*27e-9+54e-9)} pdej={2*(108*27e-9+54e-9)}
* input pair, other side (drains crossed so that outp follows inp)
Nin outp inn sn vss nmos_slvt l=20n nfin=108 asej={108*1.458e-15} adej={108*1.458e-15} psej={2*(108*27e-9+54e-9)} pdej={2*(108*27e-9+54e-9)}
* tail: 22 x 25 uA = 550 uA nominal mirror of vbn; 0.48 mA at tt (0.42 ss, 0.52 ff)
Ntp sp vbn vss vss nmos_lvt l=20n nfin=22 asej={22*1.458e-15} adej={22*1.458e-15} psej={2*(22*27e-9+54e-9)} pdej={2*(22*27e-9+54e-9)}
* tail, other side
Ntn sn vbn vss vss nmos_lvt l=20n nfin=22 asej={22*1.458e-15} adej={22*1.458e-15} psej={2*(22*27e-9+54e-9)} pdej={2*(22*27e-9+54e-9)}
* degeneration: 580 ohm (factor ~2.7) keeps the pair linear at the largest level;
* 34 fF gives a zero near 10 GHz against the output pole (droop stays under 0.8 dB
* at ss with twice the estimated wire load)
Rs sp sn {580*rscale}
Cs sp sn {34f*cscale}
* loads: 730 ohm carry 0.27 mA (0.20 V) at tt
Rlp vdd outp {730*rscale}
Rln vdd outn {730*rscale}
* CM current beside the load: ~0.20 mA tt and ss, 0.16 mA ff; 272 fins keep it in weak inversion so its output conductance stays low at 0.165 V of drop (ss)
Nbp outp pg vdd vdd pmos_slvt l=20n nfin=272 asej={272*1.458e-15} adej={272*1.458e-15} psej={2*(272*27e-9+54e-9)} pdej={2*(272*27e-9+54e-9)}
* CM current, other side
Nbn outn pg vdd vdd pmos_slvt l=20n nfin=272 asej={272*1.458e-15} adej={272*1.458e-15} psej={2*(272*27e-9+54e-9)} pdej={2*(272*27e-9+54e-9)}
* cross capacitors, input to the output of opposite phase: 7 fF, about 4x the pair's
* gate-drain capacitance, cancel its Miller load on the previous stage (the input
* capacitance stays positive) and feed the input forward near 8 GHz
Cnp inp outp {7f*cscale}
Cnn inn outn {7f*cscale}
* common-mode sense: outputs through 2 x 20 kohm (4 % of the load), the
* reference from the inputs through 2 x 40 kohm
Rop outp cmo {20k*rscale}
Ron outn cmo {20k*rscale}
Rip inp cmi {40k*rscale}
Rin inn cmi {40k*rscale}
* CMFB amplifier, sensed side: 4 fins at ~18 uA; gain ~10 into the PMOS mirror
Nea da cmo se vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
* CMFB amplifier, reference side: the stage's input common mode (0.50 V from the line)
Neb pg cmi se vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={2*(4*27e-9+54e-9)} pdej={2*(4*27e-9+54e-9)}
* CMFB amplifier tail: 2 x 25 uA = 50 uA nominal mirror of vbn (~37 uA at tt)
Net se vbn vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}
* mirror diode: 14 fins put it near the CM-current gate voltage, so the amplifier's systematic offset stays small
Nma da da vdd vdd pmos_lvt l=20n nfin=14 asej={14*1.458e-15} adej={14*1.458e-15} psej={2*(14*27e-9+54e-9)} pdej={2*(14*27e-9+54e-9)}
* mirror output: drives the CM-current gates (pg); the gates' capacitance is the loop's dominant pole
Nmb pg da vdd vdd pmos_lvt l=20n nfin=14 asej={14*1.458e-15} adej={14*1.458e-15} psej={2*(14*27e-9+54e-9)} pdej={2*(14*27e-9+54e-9)}
* wire load on every local net
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_cmo cmo vss {cwire}
Cw_cmi cmi vss {cwire}
Cw_da da vss {cwire}
Cw_pg pg vss {cwire}
Cw_se se vss {cwire}
.ends ctle_flat
