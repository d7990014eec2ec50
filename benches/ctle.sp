* ctle bench: transmitter -> rx_term -> cal_switch (off) -> ctle -> comparator bank load
* Prints boost_db, boost1_db, boost2_db, flat_droop_db, dc_gain_db, ctle_dc_gain_db,
* out_cm_v, compression_db, power_mw, delay_ps, cin_tap_ff, cin_tap_8g_ff, noise_out_mv.
* Models, temperature, vdd/rscale/cscale/cwire and the leaf cells come from the run's header.
.include spice/ctle.sp
.options method=gear maxord=2
* .noise needs the Sparse solver (KLU breaks it)
.options sparse

* supplies: the CTLE has its own source so that its power is measured alone
Vddc vddc 0 {vdd}
Vdda vdda 0 {vdd}

* transmitter: 50 ohm per side, line common mode 0.50 V, DC-coupled.
* vtx is the open-circuit differential voltage; the pad sees about half of it.
Vtxcm txcm 0 0.5
Vtx vtx 0 dc 0 ac 1
Etxp txp txcm vtx 0 0.5
Etxn txn txcm vtx 0 -0.5
Rtxp txp padp 50
Rtxn txn padn 50

Xterm padp padn tapp tapn vcm vdda 0 rx_term
* zero-volt probes: current into the CTLE and the switch, for the tap capacitance
Vprp tapp tpp 0
Vprn tapn tpn 0
* pad to CTLE wire, about 10 um
Cw_tpp tpp 0 {10*cwire}
Cw_tpn tpn 0 {10*cwire}
* calibration switch held off
Vcal cal_en 0 0
Xcal tpp tpn cal_en vdda 0 cal_switch

* bias: 50 uA with 100 kohm across the source, into a diode-connected nmos_lvt
* nfin=2 that stands for rx_bias's vbn_ctle reference
Ibias vdda vbn 50u
Rbias vdda vbn 100k
Nref vbn vbn 0 0 nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*(2*27e-9+54e-9)} pdej={2*(2*27e-9+54e-9)}

Xctle tpp tpn outp outn vbn vddc 0 ctle

* comparator bank load: 20 comparators' input gates per side, each an nmos_lvt
* nfin=4, drawn as one 80-fin gate per side with source and drain on a 0.25 V
* node (the integration nodes near mid-evaluation); the {20*cwire} across the
* bank is in ctle.sp
Vbk bk 0 0.25
Nbkp bk outp bk 0 nmos_lvt l=20n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={2*(80*27e-9+54e-9)} pdej={2*(80*27e-9+54e-9)}
Nbkn bk outn bk 0 nmos_lvt l=20n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={2*(80*27e-9+54e-9)} pdej={2*(80*27e-9+54e-9)}

.control
* operating point: output common mode and CTLE power
op
let out_cm = (v(outp)+v(outn))/2
let pwr = -i(vddc)*v(vddc)*1000
echo "out_cm_v = $&out_cm"
echo "power_mw = $&pwr"

* small signal: boost (tap to flat output), per-stage boost, DC gain pad to output
ac dec 40 1e7 4e10
let vtap = v(tpp)-v(tpn)
let vo1 = v(xctle.o1p)-v(xctle.o1n)
let vo2 = v(xctle.o2p)-v(xctle.o2n)
let vo3 = v(outp)-v(outn)
let gpad = db(vo3/(v(padp)-v(padn)))
let gch = db(vo3/vtap)
let gs1 = db(vo1/vtap)
let gs2 = db(vo2/vo1)
let gs3 = db(vo3/vo2)
let phch = unwrap(ph(vo3/vtap))
let itap = i(vprp)
let ctap = imag(itap/v(tpp))/(2*pi*frequency)*1e15
meas ac gpad_lf find gpad at=1e7
meas ac gch_lf find gch at=1e7
meas ac gch_hf find gch at=8e9
meas ac gs1_lf find gs1 at=1e7
meas ac gs1_hf find gs1 at=8e9
meas ac gs2_lf find gs2 at=1e7
meas ac gs2_hf find gs2 at=8e9
meas ac gs3_lf find gs3 at=1e7
meas ac gs3_hf find gs3 at=8e9
meas ac phlo find phch at=7.9e9
meas ac phhi find phch at=8.1e9
meas ac ctap1 find ctap at=1e9
meas ac ctap8 find ctap at=8e9
let boost = gch_hf-gch_lf
let boost1 = gs1_hf-gs1_lf
let boost2 = gs2_hf-gs2_lf
let droop = gs3_lf-gs3_hf
echo "boost_db = $&boost"
echo "boost1_db = $&boost1"
echo "boost2_db = $&boost2"
echo "flat_droop_db = $&droop"
echo "dc_gain_db = $&gpad_lf"
echo "ctle_dc_gain_db = $&gch_lf"
* group delay tap to output at 8 GHz (the zeros lead the phase below ~3 GHz)
let dly = -(phhi-phlo)/(2*pi*0.2e9)*1e12
echo "delay_ps = $&dly"
echo "cin_tap_ff = $&ctap1"
echo "cin_tap_8g_ff = $&ctap8"

* large signal: DC sweep to +-400 mV differential at the pad; compression is the
* drop of the large-signal gain against the small-signal gain at zero
dc vtx -1.0 1.0 0.01
let vpad = v(padp)-v(padn)
let vout = v(outp)-v(outn)
let gss = deriv(vout)/deriv(vpad)
meas dc g0 find gss at=0
meas dc vhi find vout when vpad=0.4
meas dc vlo find vout when vpad=-0.4
let comp = -db((vhi-vlo)/0.8/g0)
echo "compression_db = $&comp"

* output noise, differential, integrated 10 MHz to 16 GHz (terminations and
* transmitter source resistance included)
noise v(outp,outn) vtx dec 20 1e7 1.6e10
setplot noise2
let nout = sqrt(onoise_total^2)*1000
echo "noise_out_mv = $&nout"
.endc
.end
