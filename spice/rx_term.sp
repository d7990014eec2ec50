* rx_term: tapped 100 ohm line termination with a kept centre tap.
* Per side pad -> 32.5 ohm -> tap -> 17.5 ohm -> vcm, so the taps carry 0.35 of
* the pad voltage about vcm (a resistor ratio, exact under rscale).
* vcm is decoupled by 1 pF and held by a 10 kohm keeper to a vdd divider at
* about 0.50 V, so the taps stay biased when the transmitter is absent.
.subckt rx_term padp padn tapp tapn vcm vdd vss
* tapped termination: 32.5 + 17.5 = 50 ohm per side; tap ratio 17.5/50 = 0.35
R1p padp tapp {32.5*rscale}
R2p tapp vcm {17.5*rscale}
R1n padn tapn {32.5*rscale}
R2n tapn vcm {17.5*rscale}
* pad, bond and ESD capacitance per side
Cpadp padp vss {200f*cscale}
Cpadn padn vss {200f*cscale}
* centre tap decoupling: shorts the line's common mode at high frequency
Cvcm vcm vss {1p*cscale}
* common-mode keeper: 10 kohm from a 16k/40k divider (0.714*vdd = 0.50 V at 0.70 V,
* 12.5 uA); weak against the transmitter's 25 ohm common-mode drive
Rkeep vcm vdiv {10k*rscale}
Rdtop vdd vdiv {16k*rscale}
Rdbot vdiv vss {40k*rscale}
* wire load on every local net
Cw_padp padp vss {cwire}
Cw_padn padn vss {cwire}
Cw_tapp tapp vss {cwire}
Cw_tapn tapn vss {cwire}
Cw_vcm vcm vss {cwire}
Cw_vdiv vdiv vss {cwire}
.ends rx_term
