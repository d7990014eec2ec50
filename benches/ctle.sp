* ctle bench: the front end on rx_bias into the comparator bank, in precharge and in evaluation
.include spice/ctle.sp
.options method=gear maxord=2
* .noise needs the Sparse solver (KLU breaks it)
.options sparse
* line common mode; signoff sim --at line_cm=0.47 overrides it
.param line_cm=0.5

* front end and bank, the bank's clock held at ck and its complement at ckb
.subckt front_bank vtx ck ckb cal vddc vdda
* transmitter: 50 ohm per side, line common mode line_cm, DC-coupled.
* vtx is the open-circuit differential voltage; the pad sees about half of it.
Vtxcm txcm 0 {line_cm}
Etxp txp txcm vtx 0 0.5
Etxn txn txcm vtx 0 -0.5
Rtxp txp padp 50
Rtxn txn padn 50

Xterm padp padn tapp tapn vcm vdda 0 rx_term
* zero-volt probes: current into the switch and the CTLE, for the tap capacitance
Vprp tapp tpp 0
Vprn tapn tpn 0
* taps to the switch beside CTLE1, about 10 um; CTLE1's gates local
Cw_tpp tpp 0 {10*cwire}
Cw_tpn tpn 0 {10*cwire}
Cw_vcm vcm 0 {10*cwire}
Xcal tpp tpn vcm inp inn cal vdda 0 cal_switch
Cw_inp inp 0 {cwire}
Cw_inn inn 0 {cwire}

* bias: 50 uA with 100 kohm across the source, cm from the centre tap, vbn_dac
* with only its reservoir
Ibias vdda ibias 50u
Rbias vdda ibias 100k
Xbias ibias vcm vbn vbn_dac vcas vdda 0 rx_bias
Cw_vbn vbn 0 {10*cwire}
Cw_vbn_dac vbn_dac 0 {20*cwire}
Cw_vcas vcas 0 {20*cwire}

Xctle inp inn outp outn vbn vddc 0 ctle

* way clocks: 50 ohm source, buffer and trunk
Rck0 ck ck0 50
Rck1 ck ck1 50
Rck2 ck ck2 50
Rck3 ck ck3 50
Xcb0 ck0 clk0 vdda 0 clkbuf
Xcb1 ck1 clk1 vdda 0 clkbuf
Xcb2 ck2 clk2 vdda 0 clkbuf
Xcb3 ck3 clk3 vdda 0 clkbuf
Cw_clk0 clk0 0 {10*cwire}
Cw_clk1 clk1 0 {10*cwire}
Cw_clk2 clk2 0 {10*cwire}
Cw_clk3 clk3 0 {10*cwire}

* the bank, each comparator on its own integration and output nodes
Xc00 outp outn clk0 dp00 dn00 op00 on00 vdda 0 sa_comp
Xc01 outp outn clk0 dp01 dn01 op01 on01 vdda 0 sa_comp
Xc02 outp outn clk0 dp02 dn02 op02 on02 vdda 0 sa_comp
Xc03 outp outn clk0 dp03 dn03 op03 on03 vdda 0 sa_comp
Xc04 outp outn clk0 dp04 dn04 op04 on04 vdda 0 sa_comp
Xc10 outp outn clk1 dp10 dn10 op10 on10 vdda 0 sa_comp
Xc11 outp outn clk1 dp11 dn11 op11 on11 vdda 0 sa_comp
Xc12 outp outn clk1 dp12 dn12 op12 on12 vdda 0 sa_comp
Xc13 outp outn clk1 dp13 dn13 op13 on13 vdda 0 sa_comp
Xc14 outp outn clk1 dp14 dn14 op14 on14 vdda 0 sa_comp
Xc20 outp outn clk2 dp20 dn20 op20 on20 vdda 0 sa_comp
Xc21 outp outn clk2 dp21 dn21 op21 on21 vdda 0 sa_comp
Xc22 outp outn clk2 dp22 dn22 op22 on22 vdda 0 sa_comp
Xc23 outp outn clk2 dp23 dn23 op23 on23 vdda 0 sa_comp
Xc24 outp outn clk2 dp24 dn24 op24 on24 vdda 0 sa_comp
Xc30 outp outn clk3 dp30 dn30 op30 on30 vdda 0 sa_comp
Xc31 outp outn clk3 dp31 dn31 op31 on31 vdda 0 sa_comp
Xc32 outp outn clk3 dp32 dn32 op32 on32 vdda 0 sa_comp
Xc33 outp outn clk3 dp33 dn33 op33 on33 vdda 0 sa_comp
Xc34 outp outn clk3 dp34 dn34 op34 on34 vdda 0 sa_comp
* each slicer's own {cwire} at its inputs
Cw_slicep outp 0 {20*cwire}
Cw_slicen outn 0 {20*cwire}

* in evaluation the operating point would leave each latch at its metastable
* point. 1 kohm from one output to the clock's complement settles it on a side
* and carries no current in either state once settled. With 10 kohm the latch
* could still hold that output high (0.48 V at ff, 105 C and 0.665 V).
Rside00 on00 ckb 1k
Rside01 op01 ckb 1k
Rside02 on02 ckb 1k
Rside03 op03 ckb 1k
Rside04 on04 ckb 1k
Rside10 op10 ckb 1k
Rside11 on11 ckb 1k
Rside12 op12 ckb 1k
Rside13 on13 ckb 1k
Rside14 op14 ckb 1k
Rside20 on20 ckb 1k
Rside21 op21 ckb 1k
Rside22 on22 ckb 1k
Rside23 op23 ckb 1k
Rside24 on24 ckb 1k
Rside30 op30 ckb 1k
Rside31 on31 ckb 1k
Rside32 op32 ckb 1k
Rside33 on33 ckb 1k
Rside34 op34 ckb 1k
.ends front_bank

* the far end: a pulse for the 1010 at 16 Gb/s (8 GHz, 15 ps edges) with the
* input short on; the other analyses take its dc and ac values
Vtx vtx 0 dc 0 ac 1 pulse(0.8 -0.8 50p 15p 15p 47.5p 125p)
Vck_pre ck_pre 0 0
Vckb_pre ckb_pre 0 {vdd}
Vck_eval ck_eval 0 {vdd}
Vckb_eval ckb_eval 0 0
* input short off until the leakage at the end
Vcal cal_en 0 0
* each CTLE on its own supply, so that its power is measured alone
Vddc_pre vddc_pre 0 {vdd}
Vddc_eval vddc_eval 0 {vdd}
Vdda vdda 0 {vdd}

Xpre vtx ck_pre ckb_pre cal_en vddc_pre vdda front_bank
Xeval vtx ck_eval ckb_eval cal_en vddc_eval vdda front_bank

.control
* operating point, the same for both CTLEs as the bank's gates draw no DC current
op
let out_cm = (v(xpre.outp)+v(xpre.outn))/2
let pwr = -i(vddc_pre)*v(vddc_pre)*1000
echo "out_cm_v = $&out_cm"
echo "power_mw = $&pwr"
set vdd_value = $&v(vdda)

* every evaluating comparator resolved
let unresolved = 0
foreach c 00 01 02 03 04 10 11 12 13 14 20 21 22 23 24 30 31 32 33 34
  let unresolved = unresolved + (abs(v(xeval.op{$c})-v(xeval.on{$c})) lt 0.8*v(vdda))
end
if unresolved gt 0
  echo "error: $&unresolved comparators of the evaluating bank did not resolve"
end

* small signal: boost (tap to flat output), per-stage boost, DC gain pad to output
ac dec 40 1e7 4e10
foreach s pre eval
  let vtap = v(x{$s}.tpp)-v(x{$s}.tpn)
  let vo1 = v(x{$s}.xctle.o1p)-v(x{$s}.xctle.o1n)
  let vo2 = v(x{$s}.xctle.o2p)-v(x{$s}.xctle.o2n)
  let vo3 = v(x{$s}.outp)-v(x{$s}.outn)
  let gpad = db(vo3/(v(x{$s}.padp)-v(x{$s}.padn)))
  let gch = db(vo3/vtap)
  let gs1 = db(vo1/vtap)
  let gs2 = db(vo2/vo1)
  let gs3 = db(vo3/vo2)
  let gsw = db((v(x{$s}.inp)-v(x{$s}.inn))/vtap)
  let phch = unwrap(ph(vo3/vtap))
  let ctap = imag(i(v.x{$s}.vprp)/v(x{$s}.tpp))/(2*pi*frequency)*1e15
  meas ac gpad_lf_{$s} find gpad at=1e7
  meas ac gch_lf_{$s} find gch at=1e7
  meas ac gch_hf_{$s} find gch at=8e9
  meas ac gs1_lf_{$s} find gs1 at=1e7
  meas ac gs1_hf_{$s} find gs1 at=8e9
  meas ac gs2_lf_{$s} find gs2 at=1e7
  meas ac gs2_hf_{$s} find gs2 at=8e9
  meas ac gs3_lf_{$s} find gs3 at=1e7
  meas ac gs3_hf_{$s} find gs3 at=8e9
  meas ac gsw_lf_{$s} find gsw at=1e7
  meas ac gsw_hf_{$s} find gsw at=8e9
  meas ac gsw_top_{$s} find gsw at=4e10
  meas ac phlo_{$s} find phch at=7.9e9
  meas ac phhi_{$s} find phch at=8.1e9
  meas ac ctap1_{$s} find ctap at=1e9
  meas ac ctap8_{$s} find ctap at=8e9
end
let boost_pre = gch_hf_pre-gch_lf_pre
let boost_eval = gch_hf_eval-gch_lf_eval
echo "boost_pre_db = $&boost_pre"
echo "boost_eval_db = $&boost_eval"

* the bench's figures come from the state with the worse boost
if boost_eval lt boost_pre
  set worse = eval
else
  set worse = pre
end
let boost = gch_hf_{$worse}-gch_lf_{$worse}
let boost1 = gs1_hf_{$worse}-gs1_lf_{$worse}
let boost2 = gs2_hf_{$worse}-gs2_lf_{$worse}
let droop = gs3_lf_{$worse}-gs3_hf_{$worse}
let dcgain = gpad_lf_{$worse}
let ctledc = gch_lf_{$worse}
let cin = ctap1_{$worse}
let cin8 = ctap8_{$worse}
echo "boost_db = $&boost"
echo "boost1_db = $&boost1"
echo "boost2_db = $&boost2"
echo "flat_droop_db = $&droop"
echo "dc_gain_db = $&dcgain"
echo "ctle_dc_gain_db = $&ctledc"
* group delay tap to output at 8 GHz (the zeros lead the phase below ~3 GHz)
let dly = -(phhi_{$worse}-phlo_{$worse})/(2*pi*0.2e9)*1e12
echo "delay_ps = $&dly"
echo "cin_tap_ff = $&cin"
echo "cin_tap_8g_ff = $&cin8"
* the series switch into CTLE1's gate, tap to gate against DC; above -3 dB at
* 40 GHz keeps the input pole above it
let sw8 = gsw_hf_{$worse}-gsw_lf_{$worse}
let sw40 = gsw_top_{$worse}-gsw_lf_{$worse}
echo "switch_8g_db = $&sw8"
echo "switch_40g_db = $&sw40"

* large signal: DC sweep to +-400 mV differential at the pad; compression is the
* drop of the large-signal gain against the small-signal gain at zero
dc vtx -1.0 1.0 0.01
let vpad = v(x{$worse}.padp)-v(x{$worse}.padn)
let vout = v(x{$worse}.outp)-v(x{$worse}.outn)
let gss = deriv(vout)/deriv(vpad)
meas dc g0 find gss at=0
meas dc vhi find vout when vpad=0.4
meas dc vlo find vout when vpad=-0.4
let comp = -db((vhi-vlo)/0.8/g0)
echo "compression_db = $&comp"

* output noise, differential, integrated 10 MHz to 16 GHz (terminations and
* transmitter source resistance included). Precharge loads the CTLE less and
* gives the wider band, so the larger of the two is printed.
noise v(xpre.outp,xpre.outn) vtx dec 20 1e7 1.6e10
set noise_pre = $curplot
noise v(xeval.outp,xeval.outn) vtx dec 20 1e7 1.6e10
let npre = {$noise_pre}.onoise_total*1000
let neval = onoise_total*1000
let nout = npre gt neval ? npre : neval
echo "noise_out_mv = $&nout"

* leakage with the input short on, in both states of the bank: a static 1 at the
* far end (operating point), then 1010, where the worst |outp-outn| over four
* periods after the first 0.5 ns bounds what a comparator samples at any phase
alter vcal dc = $vdd_value
alter vtx dc = 0.8
op
let tap_static = (v(xpre.tpp)-v(xpre.tpn))*1000
let leak_pre = (v(xpre.outp)-v(xpre.outn))*1000
let leak_eval = (v(xeval.outp)-v(xeval.outn))*1000
let leak_static = abs(leak_eval) gt abs(leak_pre) ? leak_eval : leak_pre
let leakg_pre = (v(xpre.inp)-v(xpre.inn))*1000
let leakg_eval = (v(xeval.inp)-v(xeval.inn))*1000
let leak_gate_static = abs(leakg_eval) gt abs(leakg_pre) ? leakg_eval : leakg_pre
echo "cal_tap_static_mv = $&tap_static"
echo "leak_static_mv = $&leak_static"
echo "leak_gate_static_mv = $&leak_gate_static"

tran 2p 1n 0 2p
let vtap = v(xpre.tpp)-v(xpre.tpn)
meas tran tap_hi max vtap from=0.5n to=1n
foreach s pre eval
  let lk = abs(v(x{$s}.outp)-v(x{$s}.outn))
  let lkg = abs(v(x{$s}.inp)-v(x{$s}.inn))
  meas tran lk_{$s} max lk from=0.5n to=1n
  meas tran lkg_{$s} max lkg from=0.5n to=1n
end
let leak_1010 = (lk_eval gt lk_pre ? lk_eval : lk_pre)*1000
let leak_gate_1010 = (lkg_eval gt lkg_pre ? lkg_eval : lkg_pre)*1000
let tap_1010 = tap_hi*1000
echo "cal_tap_1010_mv = $&tap_1010"
echo "leak_1010_mv = $&leak_1010"
echo "leak_gate_1010_mv = $&leak_gate_1010"
.endc
.end
