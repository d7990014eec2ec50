* way: the five comparators of one 4 GHz phase. Slicer k = 0..3 is the speculative
* S(a,b) with k = 2*(a==-1) + (b==-1) (a = d[n-1], b = d[n-2]); k = 4 is the error
* comparator E at the upper data level. Electrically all five are the same.
* ck4: the way's raw 4 GHz clock; ck2a/ck2b: its complementary 2 GHz latch clocks.
* code_load: the logic's load request for this way's five codes, retimed by code_sync.
* Each clock has its own buffer; the 4 GHz one drives the five slicers over a trunk
* of about 10 um. sk, mk5..mk0: the code of slicer k; qka/qkb: its two latch lines.
* Leaf blocks and slicer are included by the deck.
.subckt way inp inn ck4 ck2a ck2b code_load vbn_dac vcas
+ s0 m05 m04 m03 m02 m01 m00
+ s1 m15 m14 m13 m12 m11 m10
+ s2 m25 m24 m23 m22 m21 m20
+ s3 m35 m34 m33 m32 m31 m30
+ s4 m45 m44 m43 m42 m41 m40
+ q0a q0b q1a q1b q2a q2b q3a q3b q4a q4b
+ vdd vss
+ dvtp0=0 dvtn0=0 dvtp1=0 dvtn1=0 dvtp2=0 dvtn2=0 dvtp3=0 dvtn3=0 dvtp4=0 dvtn4=0
Xcb4 ck4 clk4 vdd vss clkbuf
Xcb2a ck2a clk2a vdd vss clkbuf
Xcb2b ck2b clk2b vdd vss clkbuf
* clock trunks: 4 GHz across the five slicers, 2 GHz latch clocks alongside
Cw_clk4 clk4 vss {10*cwire}
Cw_clk2a clk2a vss {10*cwire}
Cw_clk2b clk2b vss {10*cwire}
Cw_ck4 ck4 vss {cwire}
Cw_ck2a ck2a vss {cwire}
Cw_ck2b ck2b vss {cwire}
* the load request, retimed onto the way's clock, and its trunk across the five DACs
Xsync code_load clk4 ld vdd vss code_sync
Cw_code_load code_load vss {cwire}
Cw_ld ld vss {10*cwire}
Xs0 inp inn clk4 clk2a clk2b ld s0 m05 m04 m03 m02 m01 m00 vbn_dac vcas q0a q0b vdd vss slicer dvtp={dvtp0} dvtn={dvtn0}
Xs1 inp inn clk4 clk2a clk2b ld s1 m15 m14 m13 m12 m11 m10 vbn_dac vcas q1a q1b vdd vss slicer dvtp={dvtp1} dvtn={dvtn1}
Xs2 inp inn clk4 clk2a clk2b ld s2 m25 m24 m23 m22 m21 m20 vbn_dac vcas q2a q2b vdd vss slicer dvtp={dvtp2} dvtn={dvtn2}
Xs3 inp inn clk4 clk2a clk2b ld s3 m35 m34 m33 m32 m31 m30 vbn_dac vcas q3a q3b vdd vss slicer dvtp={dvtp3} dvtn={dvtn3}
Xs4 inp inn clk4 clk2a clk2b ld s4 m45 m44 m43 m42 m41 m40 vbn_dac vcas q4a q4b vdd vss slicer dvtp={dvtp4} dvtn={dvtn4}
.ends way
