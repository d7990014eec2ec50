* ctle: three-stage CML equaliser from the taps to the comparator bank.
* ctle_boost -> ctle_boost -> ctle_flat. The leaf cells are included by the deck.
* Local nets between stages carry {cwire}; the output runs across the bank and
* carries {20*cwire} (about 20 um).
.subckt ctle tapp tapn outp outn vbn vdd vss
Xb1 tapp tapn o1p o1n vbn vdd vss ctle_boost
Xb2 o1p o1n o2p o2n vbn vdd vss ctle_boost
Xf o2p o2n outp outn vbn vdd vss ctle_flat
* wire loads
Cw_o1p o1p vss {cwire}
Cw_o1n o1n vss {cwire}
Cw_o2p o2p vss {cwire}
Cw_o2n o2n vss {cwire}
Cw_outp outp vss {20*cwire}
Cw_outn outn vss {20*cwire}
.ends ctle
