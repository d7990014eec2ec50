Design review
=============

The plan was reviewed twice before circuits were drawn and once more after the
first transistor lane. Each finding below has the case that fails without its fix,
its severity, the fix or the reason there is none, the test or run that covers it,
and that run's latest result. A finding whose covering part is not built yet says
so and stands on ``signoff/pending``.

Runs named here: **CI c6fa193** is the whole ``signoff run signoff/rx.toml`` of
``.ci/run`` on commit c6fa193 (the ``model`` and ``lane`` benches at tt, ss and
ff, the ``ctle`` bench at ss, the ``logic`` bench, and both faults); **ctle-sim** is
``signoff sim signoff/rx.toml ctle`` at tt and at ff on the same commit; **pytest**
is ``make test`` in the same run. Figures from the model are estimates with the
noise and jitter that the model assumes; figures from the lane are on transistors
(schematic, estimated wire loads).

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 20 20

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - latest result
   * - R1
     - The bench sends ±400 mV and the pad sees about ±370 mV; a CTLE linear to ±150 mV compresses, and codes trained on small-signal responses miss a level by about 46 mV at tt.
     - high
     - Tapped termination, CTLE1 on taps at 0.35. The model takes the front end's pulse responses from full-swing transients of both polarities, each from its own settled level, through termination, switch, CTLE and the bank's load.
     - ``ctle`` bench compression at ss and ff; ``model_agreement`` at every corner
     - Compression 0.28 dB at ss (CI c6fa193), 0.06 dB at ff (ctle-sim). Model against lane, worst eye half 13.9 / 12.9 / 16.2 % at tt / ss / ff, row met (CI c6fa193). The model's pulse responses still take the bank in precharge only, 0.26 to 0.35 dB optimistic at 8 GHz (pending ``model_bank_load``).
   * - R2
     - Two boost stages of 6.5 dB less a flat-stage pole at 10 GHz give 10.9 dB at tt and less at ss, short of the 12 dB row.
     - high
     - Each boost stage at least 7.5 dB at ss into the next, flat-stage droop at most 0.8 dB, the chain 13 dB at ss as the bank loads it.
     - ``ctle`` bench at ss, now on the 20 real ``sa_comp`` in precharge and in evaluation and on the real ``rx_bias``
     - Boost 14.8 dB at ss in evaluation (15.1 in precharge), row ``ctle_boost`` met; per stage 7.70 / 7.70 dB, droop 0.58 dB (CI c6fa193).
   * - R3
     - A fixed mirrored current gives a threshold step of ΔI/gm, and gm moves 1.5 to 2 times between ss and ff, so ``ref_step`` and ``ref_range`` cannot both pass.
     - high
     - DAC unit current from a replica of the comparator's input pair at the bank's common mode, driven by a resistor ratio of vdd; LSB 3.35 mV ± 8 %, full scale at least 195 mV.
     - ``dac`` bench at every corner with the lane's mismatch draw (not built); the model bench's step per code of one comparator
     - Not yet shown by its bench (pending ``bench_dac``). Step per code of one comparator 3.44 / 3.22 / 3.45 mV at tt / ss / ff, within 3.35 mV ± 8 % (model bench, CI c6fa193).
   * - R4
     - With h0 between 60 and 90 mV the error comparator pins at its end at ff, or the margin falls to about 25 mV at ss.
     - high
     - Front-end gain set by resistor ratios for h0 of 70 to 80 mV; full scale at least 1.45·h0 plus 4σ of offset.
     - h0 printed by the model bench at each corner; ``margin`` at every corner
     - h0 79.2 / 70.1 / 67.2 mV at tt / ss / ff: ff is under the plan (pending ``plan_h0_window``). Largest code +30 of 63 (w2k4 at tt; +29 at ss, +26 at ff). Margin 60.7 / 55.8 / 49.4 mV, row met (CI c6fa193).
   * - R5
     - S code = zS + (cE+ + cE−)/2 leaves E's own offset in every S threshold of its way, about 28 mV for the worst of four.
     - high
     - T(a,b) = (cE(+1,a,b) + cE(−1,a,b))/2 − zE in ``ss_adapt``; the levels kept with a sixteenth of a code and rounded once; zero codes on the nearer of the last two codes.
     - ``logic`` bench case with E of way 1 at +40 mV; INL and E-to-S step match in the ``dac`` bench (not built)
     - S thresholds within 1.23 LSB of their midpoints with the E offset, and within 1.61 LSB in every training case with 3.0 mV of noise (CI c6fa193). INL and step match not yet shown (pending ``bench_dac``).
   * - R6
     - An NMOS short has 0.165 V of drive at ss; with data present the searches land anywhere; with the far end absent the centre tap floats.
     - high
     - PMOS short across the taps, 10 kΩ common-mode keeper, calibration with the far end idle, a quiet-input check with its own cause.
     - ``logic`` bench cases with the far end sending through a failed short and absent; the ``offset`` bench through the front end (not built)
     - PRBS through a failed short ends in INPUT_NOT_QUIET, an absent far end in NO_SIGNAL (CI c6fa193). The offset bench is not built (pending ``bench_offset``); the switch itself is S2.
   * - R7
     - The 40 latch lines change in eight groups 62.5 ps apart; with t_d of 70 to 80 ps no single 2 GHz edge finds them all stable.
     - high
     - Even lines on one edge of the logic's 2 GHz clock and odd lines on the other (``rx_deser``); the lane samples at the logic's own instants; all bench clocks in a fixed phase.
     - ``prbs_corners`` with sampling at the capture instants; the window printed by the lane; the ``logic`` case with a late 500 MHz clock; ``rx_deser`` unit bench
     - Window 257 / 238 / 270 ps at tt / ss / ff with 0 errors (CI c6fa193); t_d is 116 ps at ss against the planned 80 ps (pending ``plan_t_d``). The late clock trains. SDC input delays wait for the flow.
   * - R8
     - A level or a zero beyond the DAC's end was clamped, so T came out biased and training reported the wrong cause.
     - medium
     - ZERO_OUT_OF_REACH in ``offset_cal``, LEVEL_PAST_REACH and CODE_PAST_REACH in ``ss_adapt``, never a clamp; code rounding in the model raises at the end of reach; the threshold search fails on an unbracketed end.
     - ``logic`` cases with an offset of +250 mV and with h0 of one way ×2.7; ``tests/test_measure.py``
     - FAIL ZERO_OUT_OF_REACH naming comparator 7, FAIL LEVEL_PAST_REACH naming way 2 (CI c6fa193); pytest passes.
   * - R9
     - Bisection over 128 codes of 20 references in several benches at three corners adds up to 2 to 2.5 hours on 8 cores.
     - high
     - Thresholds searched only where needed, one decision a step in noiseless transient, comparators side by side, faults on short benches.
     - CI's wall and CPU time printed by ``.ci/run``; each bench's ``cpu_min``
     - 1669 s on 8 cores and 93.2 CPU-minutes (CI c6fa193).
   * - S1
     - Seven code bits from routed logic arrive with skew, so a 15/16 or 31/32 change can pass through 0 or 31 and move a threshold by about 50 mV during a payload bit.
     - high
     - All seven bits take effect together at the DAC on the edge that starts precharge. Until that is built and simulated, background adaptation in TRAINED stays off at reset (CTRL.bg_adapt).
     - A transistor bench toggling 15↔16 and 31↔32 with skewed bits (not built)
     - Not yet shown (pending ``review2_live_code_update``). The logic holds its codes in TRAINED by default.
   * - S2
     - Each tap sees about 13 Ω of source, so a switch of a few hundred ohms across the taps leaves about 90 % of a steady far-end signal.
     - high
     - The input short of the plan: CTLE1's gates taken off the taps and tied to the centre tap.
     - ``ctle`` bench leakage figure and the ``offset`` bench with a 1010 at the far end (neither built)
     - Not yet fixed (pending ``review2_cal_short``). The model trains with the far end idle during calibration.
   * - S3
     - At ±2 steps with 1.5 mV of noise a unanimous quiet check fails four calibrations in ten.
     - high
     - Quiet check at ±4 steps with one dissent allowed in 8 votes.
     - ``logic`` case of 50 calibrations with 3.0 mV rms of noise, the model bench's total at tt
     - 0 refusals in 50 calibrations (CI c6fa193).
   * - C1
     - Threshold searches of 17 CPU-s a trial, a model bench repeating them, a dac bench bisecting 16 codes and faults at three corners add up to about 310 CPU-minutes.
     - high
     - The model bench takes the pulse responses, ``.noise`` and one comparator and its reference, never the bank's searches; the lane searches only at the trained codes, two grids about the model's prediction; faults on the short ``model`` and ``logic`` benches. Fewer devices in ``ref_dac7`` not done.
     - CI's CPU time printed by ``.ci/run`` and each bench's
     - 93.2 CPU-minutes in all; model 1.7 to 1.8, lane 24.6 to 26.7 CPU-minutes a corner against the planned 20, logic 1.8 (CI c6fa193).
   * - C2
     - A search stepping w3k0 from −8 to −4 around a zero at −7.1 reads 1 while the reference settles, ends at −4 or −3 and leaves 10 to 14 mV of offset.
     - high
     - Every decision that ``offset_cal`` and ``ss_adapt`` use is taken WAIT words after that comparator's last code change (register, 4 by default); the model answers from the worst threshold between old and new code for 1 ns after each change.
     - ``logic`` case with settling modelled; the planted fault ``logic_no_wait``; the transistor code-update bench (not built)
     - Every zero code on its ideal value with settling modelled; without the wait 16 of 19 cases fail and the fault is caught (CI c6fa193). The settling time on transistors is not measured yet (S1).
   * - C3
     - A common 20 mV threshold error moves one eye half down and the other up, so the eye height and its error stay the same.
     - high
     - ``eye_error_pct`` is the largest error of the eight eye halves, model against lane, both noiseless on the same bits, codes and clock phase.
     - ``model_agreement`` at every corner; ``tests/test_measure.py`` (a common shift of 20 mV reads as 50 %)
     - 13.9 / 12.9 / 16.2 % at tt / ss / ff, row met (CI c6fa193).
   * - C4
     - Way w samples only UIs n ≡ w (mod 4), so a static 1 or a 1010 reaches each comparator as a constant, and through a failed short the votes are unanimous.
     - high
     - Each way's mean zero code within ±6 LSB of the bank's mean and the bank's within ±6 LSB of zero, with INPUT_NOT_QUIET naming the way or the bank.
     - ``logic`` cases: static 1 and 1010 through the working short, PRBS through a failed short; the ``offset`` bench with a 1010 (not built)
     - Static 1 and 1010 train, PRBS through the failed short ends in INPUT_NOT_QUIET (CI c6fa193).
