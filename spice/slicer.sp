* slicer: one comparator of the bank with its reference DAC, set-reset latch and two
* demux latches. qa/qb = 1 when the comparator decided v(inp)-v(inn) > its threshold
* (threshold set by the 7-bit sign-magnitude code s, m5..m0; a positive code raises it).
* clk4: the way's 4 GHz clock after its buffer (evaluate while high).
* clk2a/clk2b: the way's complementary 2 GHz latch clocks (latch a/b transparent while high).
* dvtp/dvtn: delvtrand of the comparator's inp/inn input devices.
* Leaf blocks are included by the deck.
.subckt slicer inp inn clk4 clk2a clk2b ld s m5 m4 m3 m2 m1 m0 vbn_dac vcas qa qb vdd vss dvtp=0 dvtn=0
Xdac dp dn clk4 ld s m5 m4 m3 m2 m1 m0 vbn_dac vcas vdd vss ref_dac7
Xcmp inp inn clk4 dp dn outp outn vdd vss sa_comp dvtp={dvtp} dvtn={dvtn}
* outn falls when v(inp)-v(inn) exceeds the threshold: it sets q
Xsr outn outp q qbar vdd vss sr_latch
Xla q clk2a qa vdd vss demux_latch
Xlb q clk2b qb vdd vss demux_latch
* local wire between the blocks (about 1 um each)
Cw_inp inp vss {cwire}
Cw_inn inn vss {cwire}
Cw_clk4 clk4 vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_q q vss {2*cwire}
Cw_qbar qbar vss {cwire}
.ends slicer
