# CTLE at 0.665 V: where the gain goes

- **Tails in near-triode ate the degeneration.** First cut: nmos_lvt input pair
  (Vgs ~0.33 V at ss) left the tails (25 uA/fin, set by the vbn mirror) ~0.17 V of
  drain. Their output conductance (~2.6/V x I) sits in parallel with Rs/2, so even
  with Rs open the degeneration factor was ~4 at ss and the boost fell short.
  Fix: nmos_slvt input pair (Vgs ~0.27 V), tails keep ~0.23 V; Rs is sized together
  with the tails' resistance.
- **Loads alone can't give the gain.** With 0.165 V of load drop at ss, gm*R is
  ~2.3. PMOS currents beside the loads (set by a CMFB to the input common mode)
  let R be larger: gm*R ~4. Those PMOS must stay out of triode at 0.165 V
  (moderate or weak inversion, many fins); in strong inversion their conductance
  cost ~1.5 dB of gain at ss and added compression.
- **CMFB offset.** The amplifier's mirror diode at 6 fins sat ~70 mV below the
  CM-current gate and each stage came out ~+6 mV high; 14 fins bring it to ~+2 mV.
- **Left as is.** DC gain is not a pure resistor ratio: gm/Id falls ~20 % from
  25 to 105 C, so the front end spans -9.4 (ss) to -7.1 dB (ff). It also follows
  the line common mode: +-30 mV of line CM moves the CTLE's DC gain by -2.9/+2.1 dB
  at tt, because the tails' and the CM devices' drain voltages move with it.

# Main cursor too large: gain retune

- **Cause.** The chain was sized for the most gain the 0.165 V of load drop
  allows (gm*R ~4 in each boost stage, CTLE DC gain +1.8 dB, 8 GHz gain +19.6 dB
  at tt). With the taps at 0.35, that put the front end at about -7.3 dB at DC.
  With 17.8 dB of boost against 16 dB of channel loss, the pulse peak at the bank
  came out at h0 ~200 mV, with h1 at -22 % of h0 (over-equalised). The error
  comparator sits at mid + h0 and its reference reaches ~195 mV, so h0 must be
  70-80 mV.
- **Why not just smaller loads.** A load has to carry its share of the pair
  current at 0.165-0.235 V of drop, so gm*R stays near 3 whatever the size. Fewer
  pair fins would raise Vgs and push the tails into triode (see above).
- **Fix.** Each boost stage now has a 1 kohm resistor across its outputs. It loads
  only the differential signal (390 || 500 = 220 ohm per side) and leaves the CM,
  the CMFB and the headroom as they were. The boost stages were also scaled to
  one third (fins and C / 3, R x 3: 0.69 mA per side at tt). That keeps the poles
  and cuts the CTLE power from 6.5 to 2.7 mW at tt. Degeneration is 650 ohm || 150 fF
  (DC factor ~2.6 instead of ~4), so the boost is 16.2 dB at tt (8.1 per stage),
  15.3 dB at ss (7.7 per stage) and 15.6 dB at ff. The flat stage is unchanged.
  Front-end DC gain pad to bank: -14.7 dB at tt, -16.2 at ss, -14.6 at ff.
- **Result (front-end pulses, bank loaded).** h0 / h1 / h2 = 79.8 / -16.4 / -4.0 mV
  at tt, 70.6 / -10.7 / -7.4 at ss, 67.7 / -12.3 / +0.4 at ff.
- **Left open.**
  - h0 spans 1.4 dB across the corners and tt is the highest. ss loses gm (hot,
    slow). ff loses mid-band gain: R and C at -15 % move the zero up. So ff sits
    ~2 mV under the window when tt is at its top. A zero at 1.9 GHz (770 ohm ||
    108 fF) gave a smaller h1 (-17 % of h0 at tt) but a worse ff/tt ratio (0.82).
    A 12 fF capacitor across the outputs cut the response above 8 GHz but did not
    change h1/h0 and cost boost at ss.
  - h1 stays at -12..-21 % of h0. Less boost would break the 7.5 dB-per-stage
    floor at ss.
  - CTLE output noise is 1.7 mV rms at tt, about 2 % of h0 (it was 1 %).
