* rx_slice: the whole receiver slice, pad to the 40 latch lines.
* Front end (termination, calibration switch, three-stage CTLE), bias, and the
* four-way bank (way w samples UI n = w mod 4 on clock phase ck4_w). Leaf blocks
* and the levels below (ctle, slicer, way) are included by the deck.
*
* Ports: pads; cal_en (high: CTLE1's inputs off the taps and tied to the centre
* tap); ibias (50 uA from outside);
* ck4_w, the way's 4 GHz clock; ck2a_w / ck2b_w, its complementary 2 GHz latch
* clocks; code_load_w, the logic's load request for way w's codes; cwk* the 7-bit
* sign-magnitude code of comparator k of way w (s, m5..m0);
* qwka / qwkb its two latch lines; vdd vss.
* Comparator k of a way: k = 0..3 speculative S(a,b), k = 2*(a==-1) + (b==-1)
* with a = d[n-1], b = d[n-2]; k = 4 the error comparator at the upper level.
* Parameters dpwk / dnwk: delvtrand of the input devices of comparator k of way w.

.subckt rx_slice padp padn cal_en ibias
+ ck4_0 ck4_1 ck4_2 ck4_3 ck2a_0 ck2b_0 ck2a_1 ck2b_1 ck2a_2 ck2b_2 ck2a_3 ck2b_3
+ code_load0 code_load1 code_load2 code_load3
+ c00s c00m5 c00m4 c00m3 c00m2 c00m1 c00m0
+ c01s c01m5 c01m4 c01m3 c01m2 c01m1 c01m0
+ c02s c02m5 c02m4 c02m3 c02m2 c02m1 c02m0
+ c03s c03m5 c03m4 c03m3 c03m2 c03m1 c03m0
+ c04s c04m5 c04m4 c04m3 c04m2 c04m1 c04m0
+ c10s c10m5 c10m4 c10m3 c10m2 c10m1 c10m0
+ c11s c11m5 c11m4 c11m3 c11m2 c11m1 c11m0
+ c12s c12m5 c12m4 c12m3 c12m2 c12m1 c12m0
+ c13s c13m5 c13m4 c13m3 c13m2 c13m1 c13m0
+ c14s c14m5 c14m4 c14m3 c14m2 c14m1 c14m0
+ c20s c20m5 c20m4 c20m3 c20m2 c20m1 c20m0
+ c21s c21m5 c21m4 c21m3 c21m2 c21m1 c21m0
+ c22s c22m5 c22m4 c22m3 c22m2 c22m1 c22m0
+ c23s c23m5 c23m4 c23m3 c23m2 c23m1 c23m0
+ c24s c24m5 c24m4 c24m3 c24m2 c24m1 c24m0
+ c30s c30m5 c30m4 c30m3 c30m2 c30m1 c30m0
+ c31s c31m5 c31m4 c31m3 c31m2 c31m1 c31m0
+ c32s c32m5 c32m4 c32m3 c32m2 c32m1 c32m0
+ c33s c33m5 c33m4 c33m3 c33m2 c33m1 c33m0
+ c34s c34m5 c34m4 c34m3 c34m2 c34m1 c34m0
+ q00a q00b q01a q01b q02a q02b q03a q03b q04a q04b
+ q10a q10b q11a q11b q12a q12b q13a q13b q14a q14b
+ q20a q20b q21a q21b q22a q22b q23a q23b q24a q24b
+ q30a q30b q31a q31b q32a q32b q33a q33b q34a q34b
+ vdd vss
+ dp00=0 dn00=0 dp01=0 dn01=0 dp02=0 dn02=0 dp03=0 dn03=0 dp04=0 dn04=0
+ dp10=0 dn10=0 dp11=0 dn11=0 dp12=0 dn12=0 dp13=0 dn13=0 dp14=0 dn14=0
+ dp20=0 dn20=0 dp21=0 dn21=0 dp22=0 dn22=0 dp23=0 dn23=0 dp24=0 dn24=0
+ dp30=0 dn30=0 dp31=0 dn31=0 dp32=0 dn32=0 dp33=0 dn33=0 dp34=0 dn34=0

* The front end: pads to the bank's input, with bias.
Xfront padp padn cal_en ibias outp outn vbn_dac vcas vdd vss rx_front

* The four ways.
Xway0 outp outn ck4_0 ck2a_0 ck2b_0 code_load0 vbn_dac vcas
+ c00s c00m5 c00m4 c00m3 c00m2 c00m1 c00m0
+ c01s c01m5 c01m4 c01m3 c01m2 c01m1 c01m0
+ c02s c02m5 c02m4 c02m3 c02m2 c02m1 c02m0
+ c03s c03m5 c03m4 c03m3 c03m2 c03m1 c03m0
+ c04s c04m5 c04m4 c04m3 c04m2 c04m1 c04m0
+ q00a q00b q01a q01b q02a q02b q03a q03b q04a q04b
+ vdd vss way
+ dvtp0={dp00} dvtn0={dn00} dvtp1={dp01} dvtn1={dn01} dvtp2={dp02} dvtn2={dn02} dvtp3={dp03} dvtn3={dn03} dvtp4={dp04} dvtn4={dn04}

Xway1 outp outn ck4_1 ck2a_1 ck2b_1 code_load1 vbn_dac vcas
+ c10s c10m5 c10m4 c10m3 c10m2 c10m1 c10m0
+ c11s c11m5 c11m4 c11m3 c11m2 c11m1 c11m0
+ c12s c12m5 c12m4 c12m3 c12m2 c12m1 c12m0
+ c13s c13m5 c13m4 c13m3 c13m2 c13m1 c13m0
+ c14s c14m5 c14m4 c14m3 c14m2 c14m1 c14m0
+ q10a q10b q11a q11b q12a q12b q13a q13b q14a q14b
+ vdd vss way
+ dvtp0={dp10} dvtn0={dn10} dvtp1={dp11} dvtn1={dn11} dvtp2={dp12} dvtn2={dn12} dvtp3={dp13} dvtn3={dn13} dvtp4={dp14} dvtn4={dn14}

Xway2 outp outn ck4_2 ck2a_2 ck2b_2 code_load2 vbn_dac vcas
+ c20s c20m5 c20m4 c20m3 c20m2 c20m1 c20m0
+ c21s c21m5 c21m4 c21m3 c21m2 c21m1 c21m0
+ c22s c22m5 c22m4 c22m3 c22m2 c22m1 c22m0
+ c23s c23m5 c23m4 c23m3 c23m2 c23m1 c23m0
+ c24s c24m5 c24m4 c24m3 c24m2 c24m1 c24m0
+ q20a q20b q21a q21b q22a q22b q23a q23b q24a q24b
+ vdd vss way
+ dvtp0={dp20} dvtn0={dn20} dvtp1={dp21} dvtn1={dn21} dvtp2={dp22} dvtn2={dn22} dvtp3={dp23} dvtn3={dn23} dvtp4={dp24} dvtn4={dn24}

Xway3 outp outn ck4_3 ck2a_3 ck2b_3 code_load3 vbn_dac vcas
+ c30s c30m5 c30m4 c30m3 c30m2 c30m1 c30m0
+ c31s c31m5 c31m4 c31m3 c31m2 c31m1 c31m0
+ c32s c32m5 c32m4 c32m3 c32m2 c32m1 c32m0
+ c33s c33m5 c33m4 c33m3 c33m2 c33m1 c33m0
+ c34s c34m5 c34m4 c34m3 c34m2 c34m1 c34m0
+ q30a q30b q31a q31b q32a q32b q33a q33b q34a q34b
+ vdd vss way
+ dvtp0={dp30} dvtn0={dn30} dvtp1={dp31} dvtn1={dn31} dvtp2={dp32} dvtn2={dn32} dvtp3={dp33} dvtn3={dn33} dvtp4={dp34} dvtn4={dn34}

.ends rx_slice

* rx_front: pads, termination, calibration switch, bias and the three-stage CTLE,
* up to the bank's input outp/outn; also the DAC bias for the bank.
.subckt rx_front padp padn cal_en ibias outp outn vbn_dac vcas vdd vss
* Pad, termination and the calibration short; taps at 0.35 of the pad swing.
Xterm padp padn tapp tapn vcm vdd vss rx_term
* Taps and centre tap to the switch: about 10 um of wire each. The switch sits at
* CTLE1, so that the gate nets it isolates in calibration stay short.
Cw_tapp tapp vss {10*cwire}
Cw_tapn tapn vss {10*cwire}
Cw_vcm vcm vss {10*cwire}
Xcal tapp tapn vcm inp inn cal_en vdd vss cal_switch
Cw_inp inp vss {cwire}
Cw_inn inn vss {cwire}

* Bias: CTLE tails from the outside current; DAC unit current from a replica at the
* bank common mode, taken from the termination's centre tap (0.50 V).
Xbias ibias vcm vbn_ctle vbn_dac vcas vdd vss rx_bias
Cw_vbn_ctle vbn_ctle vss {10*cwire}
Cw_vbn_dac vbn_dac vss {20*cwire}
Cw_vcas vcas vss {20*cwire}

* Three-stage CTLE; its output runs across the bank (the {20*cwire} of that
* run is inside ctle).
Xctle inp inn outp outn vbn_ctle vdd vss ctle
.ends rx_front
