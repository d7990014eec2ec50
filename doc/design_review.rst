Design review
=============

The plan was reviewed twice before circuits were drawn and once more after the
first transistor lane. Each finding below has the case that fails without its fix,
its severity, the fix or the reason there is none, the test or run that covers it,
and that run's latest result. A finding whose covering part is not built yet says
so and stands on ``signoff/pending``.

Runs named here: **CI 7cabe23** is the whole ``signoff run signoff/rx.toml`` of
``.ci/run`` on commit 7cabe23, whose analog design is that of 725d4a4 (the
``model``, ``lane`` and ``dac`` benches at tt, ss and ff, the ``ctle`` bench at ss,
the ``logic`` bench, and three faults); **ctle-sim** is ``signoff sim
signoff/rx.toml ctle`` at tt and at ff on the same analog design; **make flow** is
``signoff run signoff/flow.toml`` on 7cabe23 (the logic through the kit's stock
OpenROAD flow and the layout fault); **sim e2073c8** is ``signoff sim
signoff/rx.toml lane`` and ``dac`` at tt, ss and ff on the rebuilt DAC of e2073c8
with dynamic code storage, and **CI 234e9a4** the whole ``.ci/run`` on a clean
clone of 234e9a4, the same circuits; **CI d187eca** is the whole ``.ci/run`` on a
clean clone of d187eca, the DAC with static code latches, **CI a432155** the same on
a432155 (the same circuits, model and logic, the dac bench's carries
placed from ±63 resolved to 0.16 mV), and **sim eaf4e91** the
``dac`` bench at tt, ss and ff on that DAC; **sim 1c789b2** is ``signoff sim
signoff/rx.toml dac`` at tt, ss and ff on 1c789b2, whose code units share a source
resistor; **make offset** is that target run on 1c789b2 and **make crossed** on 725d4a4, **make update** the target as each row names it; **make wires2x** is that target run on
676e40f; **make dac-ends** is that target (``signoff/crossed.toml``) run on
1c789b2; **pytest** is ``make test`` in CI; **CI 497efdc** is the whole
``.ci/run`` on a clean clone of 497efdc, the lean logic on the same circuits, and
**scratch copies** are copies of that tree with one deliberate slip, each run once
on the named cases of the ``logic`` bench and not kept. Figures from the model are estimates
with the noise and jitter that the model assumes; figures from the lane are on
transistors (schematic, estimated wire loads).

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
     - Compression 0.28 dB at ss (CI 7cabe23), 0.06 dB at ff (ctle-sim). Model against lane, worst eye half 13.6 / 11.5 / 16.1 % at tt / ss / ff, row met (CI 7cabe23). The model's pulse responses still take the bank in precharge only (pending ``model_bank_load``).
   * - R2
     - Two boost stages of 6.5 dB less a flat-stage pole at 10 GHz give 10.9 dB at tt and less at ss, short of the 12 dB row.
     - high
     - Each boost stage at least 7.5 dB at ss into the next, flat-stage droop at most 0.8 dB, the chain 13 dB at ss as the bank loads it.
     - ``ctle`` bench at ss, now on the 20 real ``sa_comp`` in precharge and in evaluation and on the real ``rx_bias``
     - Boost 14.9 dB at ss as the bank loads it, row ``ctle_boost`` met (CI 7cabe23); 10.8 dB at ss with R and C 15 % low, a crossed corner (pending ``crossed_ss_rc_low``).
   * - R3
     - A fixed mirrored current gives a threshold step of ΔI/gm, and gm moves 1.5 to 2 times between ss and ff, so ``ref_step`` and ``ref_range`` cannot both pass.
     - high
     - DAC unit current from a replica of the comparator's input pair at the bank's common mode, driven by a resistor ratio of vdd; LSB 3.35 mV ± 8 %, full scale at least 195 mV.
     - ``dac`` bench at every corner with the lane's mismatch draw, reach counted from 0 V
     - With the code units on a shared source resistor, thresholds bisected directly: reach 170.3 / 176.1 / 156.8 mV, reversals 0, largest step 3.63 / 3.69 / 3.22 mV, LSB 3.10 / 3.20 / 2.88 mV at tt / ss / ff (sim 1c789b2): rows met, ff's LSB under the plan (pending ``plan_dac_lsb``). With every wire load doubled, on the DAC before its rebuild, 4.11 mV at ss (make wires2x, pending ``wire_ref_step``).
   * - R4
     - With h0 between 60 and 90 mV the error comparator pins at its end at ff, or the margin falls to about 25 mV at ss.
     - high
     - Front-end gain set by resistor ratios for h0 of 70 to 80 mV; full scale at least 1.45·h0 plus 4σ of offset.
     - h0 printed by the model bench at each corner; ``margin`` at every corner
     - h0 79.3 / 70.0 / 67.4 mV at tt / ss / ff (CI 7cabe23): ff is under the plan (pending ``plan_h0_window``). Margin 59.7 / 54.6 / 46.0 mV, row met (CI 7cabe23).
   * - R5
     - S code = zS + (cE+ + cE−)/2 leaves E's own offset in every S threshold of its way, about 28 mV for the worst of four.
     - high
     - T(a,b) = (cE(+1,a,b) + cE(−1,a,b))/2 − zE in ``ss_adapt``; the levels kept with a sixteenth of a code and rounded once; zero codes on the nearer of the last two codes.
     - ``logic`` bench case with E of way 1 at +40 mV; INL and E-to-S step match in the ``dac`` bench
     - S thresholds within 1.94 LSB of their midpoints with the E offset, and within 2.5 LSB in every training case (CI 7cabe23). E-to-S step match 0.54 / 0.75 / 0.52 % (plan 3 %), INL 0.59 / 1.19 / 1.15 LSB at tt / ss / ff (plan 1 LSB, pending ``plan_dac_inl``) (CI 7cabe23).
   * - R6
     - An NMOS short has 0.165 V of drive at ss; with data present the searches land anywhere; with the far end absent the centre tap floats.
     - high
     - Calibration switch with series PMOS from each tap to CTLE1's gate and shunt PMOS from each gate to the centre tap; 10 kΩ common-mode keeper; a quiet-input check with its own cause.
     - ``logic`` bench cases with the far end sending through a failed short and absent; the ``offset`` bench through the front end (``make offset``)
     - PRBS through a failed short ends in INPUT_NOT_QUIET, an absent far end in NO_SIGNAL (CI 7cabe23). Three dies calibrate through the front end at every corner, worst residual 3.46 / 5.54 / 3.76 mV (make offset, 1c789b2; ss's is one comparator a code high, over the 4 mV stretch bound).
   * - R7
     - The 40 latch lines change in eight groups 62.5 ps apart; with t_d of 70 to 80 ps no single 2 GHz edge finds them all stable.
     - high
     - Even lines on one edge of the logic's 2 GHz clock and odd lines on the other (``rx_deser``); the lane samples at the logic's own instants; all bench clocks in a fixed phase.
     - ``prbs_corners`` with sampling at the capture instants; the window printed by the lane; the ``logic`` case with a late 500 MHz clock; ``rx_deser`` unit bench; the flow's SDC (``flow/constraint.sdc``), whose input delays are the lane's latest change at ss and earliest at ff
     - Window 251 / 231 / 271 ps at tt / ss / ff with 0 errors (CI 7cabe23); t_d is 115 ps at ss against the planned 80 ps (pending ``plan_t_d``). The late clock trains. The SDC takes the lines' last change 76.5 ps before the edge (ss) and the first 138.4 ps after it (ff); the routed logic's slacks on them are in doc/flow.md (make flow).
   * - R8
     - A level or a zero beyond the DAC's end was clamped, so T came out biased and training reported the wrong cause.
     - medium
     - ZERO_OUT_OF_REACH in ``offset_cal``, LEVEL_PAST_REACH and CODE_PAST_REACH in ``ss_adapt``, never a clamp; code rounding in the model raises at the end of reach; the threshold search fails on an unbracketed end.
     - ``logic`` cases with an offset of +250 mV and with h0 of one way ×2.7; the ``dac`` bench's bracket of ±320 mV; ``tests/test_dac.py``, ``tests/test_sar.py``
     - FAIL ZERO_OUT_OF_REACH naming comparator 7, FAIL LEVEL_PAST_REACH naming way 2 (CI 7cabe23); an end beyond the bracket is counted at its edge and printed (pytest).
   * - R9
     - Bisection over 128 codes of 20 references in several benches at three corners adds up to 2 to 2.5 hours on 8 cores.
     - high
     - Thresholds bisected in one run for all 20 comparators, one decision a trial; the DAC's current over all codes from one sweep; faults on short benches, the DAC slip found from the sweep alone; the offset and update benches outside CI.
     - CI's wall and CPU time printed by ``.ci/run``; each bench's ``cpu_min``
     - 1694 s and 161.5 CPU-minutes on 8 cores, SIGNOFF OPEN (CI a432155; 1447 s and 141.2 in CI d187eca, the same benches on a faster turn of the host): within 30 minutes, over 120 CPU-minutes; the static latches cost 18 % more a bank deck and the host ran the same deck 1.5 times slower than in CI 234e9a4 (882 s, 77.2 CPU-minutes) (pending ``plan_ci_time``). The flow, over 110 CPU-minutes, runs outside CI (``make flow``).
   * - S1
     - Seven code bits from routed logic arrive with skew, so a 15/16 or 31/32 change can pass through 0 or 31 and move a threshold by about 50 mV during a payload bit.
     - high
     - Each bit of ``ref_dac7`` passes a transmission gate open while the way's clock is low, so bits that change in an evaluation take effect together at the edge that starts precharge; units switched between two devices whose gates stay on vbn_dac; 10 pF on vbn_dac. Background adaptation is on from reset.
     - The ``update`` bench (``make update``): 15↔16, 31↔32, −8↔−4, +4↔−4 with the bits spread over 100 ps, deciding half an LSB outside the band, neighbours half an LSB from their thresholds
     - 0 wrong decisions at tt, ss and ff; settling 225 / 475 / 225 ps (make update, 725d4a4). The logic must deliver a comparator's bits from 25 ps after its way's rising edge to the falling edge; a wider window with bits in precharge fails at ss (``update_precharge``, runs/code_window/), and the routed logic's code outputs miss the 100 ps window at both kit corners (make flow; rows ``setup_slow`` and ``hold_fast`` pending, notes/code-window-at-the-dacs.md). The fix is a flip-flop per bit in the DAC.
   * - S2
     - Each tap sees about 13 Ω of source, so a switch of a few hundred ohms across the taps leaves about 90 % of a steady far-end signal.
     - high
     - The input short of the plan: series PMOS of 80 fins from each tap to CTLE1's gate, opened in calibration, and shunt PMOS of 80 fins from each gate to the centre tap.
     - ``ctle`` bench leakage figures; the ``offset`` bench with a 1010 at the far end
     - A static 1 leaves 0.0048 mV and a 1010 0.031 mV at the bank at ss (CI 7cabe23), against 0.5 mV; the die calibrated with a 1010 has residuals of 3.00 / 3.52 / 3.01 mV at tt / ss / ff (make offset, 1c789b2).
   * - S3
     - At ±2 steps with 1.5 mV of noise a unanimous quiet check fails four calibrations in ten.
     - high
     - Quiet check at ±4 steps with one dissent allowed in 8 votes.
     - ``logic`` case of 50 calibrations with 3.0 mV rms of noise, the model bench's total at tt
     - 0 refusals in 50 calibrations (CI 7cabe23). The switch raised the noise at a decision to about 3.3 mV at tt; the case keeps 3.0 mV.
   * - C1
     - Threshold searches of 17 CPU-s a trial, a model bench repeating them, a dac bench bisecting 16 codes and faults at three corners add up to about 310 CPU-minutes.
     - high
     - The model bench takes the pulse responses, ``.noise`` and one comparator and its reference; the lane bisects only at the trained codes, beside its deck; the ``dac`` bench bisects eight codes in one run each; ``ref_dac7`` down from 78 to 57 devices; the offset and update benches, at 18 and 3 CPU-minutes a corner, run outside CI.
     - CI's CPU time printed by ``.ci/run`` and each bench's
     - 135.1 CPU-minutes and 1417 s in all (CI c055f75): lane 16.4 / 15.4 / 16.7, dac 21.8 / 21.2 / 22.0, model 2.4 / 1.8 / 2.1 CPU-minutes a corner, logic 5.7, within the 150 and over the aim of 120 (pending ``plan_ci_time``); 161.5 and 1694 s in CI a432155; 77.2 and 882 s in CI 234e9a4 with the dynamic latches on a faster host; offset 35.2-37.6 (make offset, 1c789b2, every run from scratch: pending ``offset_nodesets``) and update 41 (make update, eight runs sharing the machine) outside CI.
   * - C2
     - A search stepping w3k0 from −8 to −4 around a zero at −7.1 reads 1 while the reference settles, ends at −4 or −3 and leaves 10 to 14 mV of offset.
     - high
     - Every decision that ``offset_cal`` and ``ss_adapt`` use was made after its way's ``code_load`` fell: from the third word after the fall, plus WAIT words (register, 0 at reset); the bank model answers from the worst threshold between old and new code for 1 ns after each load.
     - ``logic`` case with settling modelled; the planted fault ``logic_wait_from_change``; the ``update`` bench's settling
     - Every zero code within a level with 1.5 ns of settling after loads three way periods late, and the fault with the wait counted from the change is caught, 23 of 23 cases failing (CI c055f75; see P2). Settling 225 / 475 / 225 ps at tt / ss / ff (make update).
   * - C3
     - A common 20 mV threshold error moves one eye half down and the other up, so the eye height and its error stay the same.
     - high
     - ``eye_error_pct`` is the largest error of the eight eye halves, model against lane, both noiseless on the same bits, codes and clock phase.
     - ``model_agreement`` at every corner; ``tests/test_measure.py`` (a common shift of 20 mV reads as 50 %)
     - 13.6 / 11.5 / 16.1 % at tt / ss / ff, row met (CI 7cabe23); with every wire load doubled 20.4 / 20.3 / 21.1 %, missed (make wires2x, pending ``wire_model_agreement``).
   * - C4
     - Way w samples only UIs n ≡ w (mod 4), so a static 1 or a 1010 reaches each comparator as a constant, and through a failed short the votes are unanimous.
     - high
     - Each way's mean zero code within ±6 LSB of the bank's mean and the bank's within ±6 LSB of zero, with INPUT_NOT_QUIET naming the way or the bank.
     - ``logic`` cases: static 1 and 1010 through the working short, PRBS through a failed short; the ``offset`` bench's die with a 1010
     - Static 1 and 1010 train, PRBS through the failed short ends in INPUT_NOT_QUIET (CI 7cabe23); the 1010 die calibrates like the idle ones (make offset, 1c789b2).
   * - V1
     - Thresholds bisected directly at both codes of a carry put 62→63 at 5.11 / 5.62 / 5.44 mV at tt / ss / ff and 47→48 at 0.58 mV at ff, while the bench, reading steps from the DAC's settled current, reported 3.64 / 3.87 / 3.89 mV.
     - high
     - ``ref_dac7`` rebuilt: degenerated units switched at their drains, so no off branch keeps a node that the array reaches; three 16-unit segments for the top bits; a pedestal under each side; a cascode per side on ``vcas``; transmission-gate steering. The ``dac`` bench bisects both codes of every carry on three comparators, each carry after a forced 1 for the comparator's memory, and ±63 on all 20; the ``.dc`` sweep is gone.
     - ``ref_step``, ``ref_monotonic`` and ``ref_range`` at every corner (``dac`` bench)
     - Largest step 3.63 / 3.69 / 3.22 mV, reversals 0 / 0 / 0, reach 170.3 / 176.1 / 156.8 mV at tt / ss / ff (sim 1c789b2): rows met. Six attempts with dynamic code storage left ss at 4.12 mV; the seventh, with static latches, met it (3.85 mV at ss in CI d187eca); the eighth, a half unit for the matching at −0/+0, read 4.10 mV at ss and waits on a branch (runs/ref_dac/).
   * - V2 (analog)
     - A code whose bits straddle an edge makes one decision on a mixed code, about 100 mV off, and the logic cannot place its code outputs inside the DAC's 100 ps window.
     - high
     - ``code_load`` per way, retimed by ``code_sync`` (two static flip-flops on the way's clock) into ``ld``; the DAC's code latches open only in a precharge that starts while ``ld`` is high. The logic's half stands with the next issue.
     - the ``update`` bench (``make update``): bits at seeded random instants and skews up to a word, then a load, steps 15↔16, 31↔32, 62↔63, −8→−4, +4→−4 and a 50-code jump; ``make sync`` for ``code_sync``'s τ and MTBF
     - No code change (the 50-code jump included) moved a quiet neighbour's bisected threshold by more than 0.045 LSB. With dynamic latches 23 / 5 / 40 wrong decisions at tt / ss / ff (make update on 6e5dd44), the held codes drifting (notes/dac-dynamic-code-hold.md); with static latches 4 / 4 / 26 (make update on the DAC of eaf4e91), nearly all of them probes half an LSB from thresholds that the bisections read about 1.3 mV off, and at ff the same with no bit change and no load (notes/update-probe-memory-bias.md, pending ``bench_update_ci``). ``code_sync``: no ld edge outside evaluation, τ 2.21 / 3.18 / 1.61 ps, MTBF 2.2e9 years at ss at one load a word (make sync on cb6a352).
   * - V7
     - One-fin units at the input pair's per-fin sigma vary 24 %, so the 31→32 carry reverses on about a third of the sides.
     - medium
     - Units of 6 fins on 167 kΩ, whose current follows the resistor, and unary top bits, so a carry trades 15 binary units for one 16-unit segment.
     - a scratch operating-point Monte Carlo of the DAC alone (100 draws, delvtrand at 18.4 mV / √nfin on every device, tt); ``make dac-full``
     - ``make dac-full`` at tt (DAC of eaf4e91): 6 of 20 references reverse at each of three seeds, all from −0 to +0 (down to −3.87 mV), the sign bit swapping the two pedestals (notes/dac-zero-step-mismatch.md, pending ``dac_matching``); no magnitude carry reversed, as the scratch Monte Carlo of the DAC alone found (worst 15→16 at 0.97 LSB, σ 0.30 LSB). ss and ff not run (pending ``dac_full``). The fix (pedestals fixed to their sides, a half unit on the code side) on the branch dac-half-unit (37b875b): no reversal at any seed at tt, but not landed, since the logic's code arithmetic runs through 0 (runs/ref_dac/ attempt 8).
   * - V9
     - The lane deck at tt used 928 s of CPU for 128 bits while the bench printed a wall-clock figure; the plan is 13 CPU-minutes a corner.
     - medium
     - CPU from the ngspice process's own usage (``os.wait4``); KLU in the transient decks; the channel's forward delay out of the lane; the 2 ps step compared and not taken (2 or 3 decisions of 640 differ at tt and ff, notes/lane-step-2ps.md); ``rshunt`` 1 GΩ in the lane deck, without which the rebuilt DAC's floating latch nodes stopped it at tt.
     - the ``lane`` bench's CPU at every corner; ``tests/test_spicerun.py``
     - Lane bench 21.1 / 19.3 / 21.3 CPU-minutes at tt / ss / ff, its deck 16.3 / 15.1 / 16.7 (CI a432155; 17.9 / 16.8 / 18.0 in CI d187eca on a faster turn of the host), over the 13 planned (pending ``plan_lane_cpu``); 9.4 / 9.2 / 9.9 in CI 234e9a4 with the dynamic latches, on a host that ran the same bank deck 1.5 times faster.
   * - P4
     - Every carry on all 20 comparators at every corner is about 190 bank trials a corner, 45 to 55 CPU-minutes against 5.
     - high
     - CI bisects both codes of every carry on three comparators (the most positive, the most negative and the smallest offset) and ±63 on all 20; ``make dac-full`` takes every carry of all 20 with and without the DAC's own mismatch.
     - the ``dac`` bench's CPU; ``make dac-full``
     - The ``dac`` bench takes 26.7 / 26.1 / 26.7 CPU-minutes at tt / ss / ff (CI a432155; 12.1 a corner in CI 234e9a4 on a faster host with the dynamic latches), its carries searched after forced trials at twice the run length: over the plan's 5 (pending ``plan_dac_cpu``). ``make dac-full`` at tt: 121 bank runs, 361 CPU-minutes, 48 minutes at four bank runs at once (doc/dac_full.md); ss and ff not run (pending ``dac_full``).
   * - P5
     - With unary top bits a 15/16, 31/32 or 47/48 carry still trades 15 binary units for a 16-unit segment; one-fin units give σ 1.34 LSB there.
     - medium
     - The carry target is no reversal at 3σ of the DAC's own mismatch; degenerated 6-fin units meet it within 60 devices of the array and its dynamic storage, and static code latches take 24 more.
     - the Monte Carlo under V7; the device count in ``spice/ref_dac7.sp``
     - 84 devices (pending ``plan_dac_devices``); 3.25σ at the worst carry (scratch run, on the array of e2073c8, which this revision keeps). With 10-fin units the worst carry stood at 4.2σ, but the steps at ±62/63 grew to 1.3 to 1.4 LSB (runs/ref_dac/).
   * - V2 (logic)
     - The code outputs face a 100 ps window at the DACs that no routed logic meets at both kit corners (−0.247 ns of setup at the slow corner after global routing), and a change that straddles an edge decides on a mixed code.
     - high
     - ``rx_logic`` drives ``code_load[3:0]``: a way's codes change on a word, its ``code_load`` rises a word later for one word, and the codes hold a word after it falls (``ref_codes``). ``dac_code`` leaves registers on clk500 as a max-delay of a word and ``code_load`` of half a word, with no hold window (``flow/constraint.sdc``).
     - the ``logic`` bench, whose bank model takes a way's codes only while its ``code_load``, one to three way periods late, is high; the constraints read by the stock flow's synthesis step (``make logic-cells``)
     - Every ``logic`` case passes with the bank taking codes only at its modelled loads, 23 of 23 (CI c055f75). Not yet routed (pending ``route_violations``).
   * - V3
     - The logic was 25,446 asap7 cells, 81 % of it engines that act once in five words; the stock flow took 28 CPU-minutes to global routing and left 5,980 violations after its first detailed-routing pass.
     - high
     - One calibration engine walks the 20 comparators in turn; one adaptation datapath serves the four ways a word at a time, each way tracking its levels in pairs so that it keeps one upper level; each code is stored once (``ref_codes``); the deserialiser's slots shift on every clk2g edge; the DFE selection is one sixteen-UI chain and a four-way choice.
     - ``make logic-cells`` (the stock flow's synthesis step on ``flow/config.mk``); training time on the model at every corner (``model`` bench)
     - 9,792 asap7 cells, 1,286 µm² (``logic_cells``, CI c055f75), against 25,446; training 7.83 / 7.55 / 7.83 µs at tt / ss / ff on the model (CI c055f75), against the 10 µs bound. The netlist has +50.5 ps of setup slack at synthesis with ideal clocks at the slow Liberty (notes/adaptation-path-at-synthesis.md). A run of ``flow/Makefile`` by hand on it routed with 0 violations and +0.077 / +0.030 ns of setup / hold slack at the slow corner and +0.096 / +0.019 ns at the fast, with the 5 % derate, in 57 CPU-minutes; the flow bench is not yet in CI (pending ``route_violations``).
   * - V4
     - clk500's toggle was sampled on the clk2g edge that coincides with its own, which worked only because clk500's tree is deeper; a slip of one clk2g period assembles words from the wrong slots.
     - high
     - The slots shift on every rising edge of clk2g and the word register takes the last four on clk500's rising edge, half a clk2g period from them, so no slot is chosen by a sample of clk500; clk500 may stand 50 ps either side of clk2g's falling edge, the budget that the SDC times between the two clocks.
     - ``logic`` cases ``word_phase_early`` and ``word_phase_late`` (clk500 at −50 and +50 ps); ``rx_deser_tb`` at both ends; a scratch copy with the old sampled toggle
     - Both cases TRAINED (CI c055f75); ``rx_deser_tb`` 40 of 40 at −50, 0 and +50 ps (pytest). On a scratch copy with the deserialiser of 7da0cec, ``word_phase_early`` ended neither TRAINED nor FAIL within 6000 words.
   * - V5
     - Four cases could not fail: ``reset_in_reset`` checked codes that were 0 without any reset, ``far_end_absent`` took any cause, ``calibration_noise`` asserted nothing on the zeros, ``settling`` was normal training without noise; the reset test judged nothing of its own.
     - medium
     - ``far_end_absent`` asserts NO_SIGNAL; ``calibration_noise`` asserts zero codes within a level and at most one refusal in 50, against the bound of one in 1000; ``reset_in_reset`` writes 20 codes that are not +0 through the override before the reset; ``settling`` has every load three way periods late, 1.5 ns of settling and 4.5 mV of noise; the reset test checks every output while reset is held and fails on any of its own results.
     - the ``logic`` bench; each changed case run once on a scratch copy with a slip it should catch
     - 23 of 23 cases pass and the reset test misses none of its checks and counts no unknown output (CI c055f75). On scratch copies: ``far_end_absent`` missed with the NO_SIGNAL check removed (it ended in NO_LOCK); ``calibration_noise`` missed with each zero taken a level below its pair (19 refusals in 50, zeros 3 levels off); ``normal_training`` missed with the reset load skipped (zeros 3 levels off); ``word_phase_early`` missed with the old deserialiser; the reset test missed 12 of its checks with the wait counted from the change.
   * - P1
     - The DACs' latches have no reset, so calibration's first vote at +0 runs on whatever code a latch held at power-up.
     - high
     - RESET loads all four ways with +0 (the reset and a restart both start a load of every way), and calibration takes no vote before its way has settled after that load.
     - the bank model's latches start at seeded random codes that survive reset; ``reset_in_reset``; a scratch copy that skips the reset load
     - Every case starts from random latch codes and passes, ``reset_in_reset`` with 20 overridden codes not +0 (CI c055f75); a scratch copy that skips the reset load missed ``normal_training``.
   * - P2
     - A wait counted from the code change reads decisions made before the code acts, a word and more later.
     - high
     - Every wait counts from ``code_load``'s fall: a way's decisions count from the third word after it (the word register and the engine's or dfe_select's register), plus WAIT words (register, 0 by default, since the update bench measured every step settled before ``ld`` fell).
     - the planted fault ``logic_wait_from_change`` (the wait counted from the change); the ``settling`` case
     - The fault is caught: 23 of 23 cases fail with it, and the reset test misses 12 of its checks (CI c055f75). ``settling`` passes, every zero within a level.
   * - P3
     - A way's mean zero less the bank's has σ 1.74 LSB, so ±6 LSB refuses 2 to 6 good dies in 1000, the same dies at every retrain.
     - medium
     - Each way's mean zero within ±8 levels of the bank's mean, the bank's within ±6 of the middle of the line.
     - ``calibration_noise`` (50 calibrations, 3.0 mV rms)
     - 0 refusals in 50 calibrations, every zero within a level (CI c055f75).
   * - W7
     - With the trained codes the model's eye was 8 to 14 % shorter than with exact thresholds, the S thresholds missing their targets by up to 6.2 mV at ff.
     - medium
     - Each level is averaged over 32 sign-sign steps of one level; T is rounded to the nearest level, a half away from zero; a noisy last search step no longer leaves a zero a level off (notes/calibration-search-last-step.md). The model bench prints the eye height at 1e-12 with the trained codes and with exact thresholds.
     - ``eye_height_ratio_pct`` of the ``model`` bench at tt, ss and ff
     - The trained eye is 88.5 / 87.4 / 91.9 % of the exact one at tt / ss / ff (43.8 / 37.7 / 35.4 against 49.5 / 43.1 / 38.6 mV, CI c055f75), against the 95 % aimed at: pending ``trained_eye_ratio``, whose reason gives the rounding that remains.
   * - Q5
     - A −0 that the logic wrote ran as +0, a level higher, in the model and the lane, since codes passed as signed integers.
     - medium
     - Codes travel as 7-bit sign-magnitude fields, −0 included, from the logic to the bank model, the model and every deck (``model/codes.py``); the bank model takes its code line from the parameters (``zero_step``: 0 today, 1 on the half-unit DAC).
     - ``tests/test_code_decks.py`` (a −0 in the training result reaches the lane's deck as s = 1, m = 0); the ``logic`` bench's cases on both code lines
     - ``tests/test_code_decks.py`` passes (pytest, CI c055f75); both half-unit cases TRAINED with every S within 1.51 LSB; the lane at tt ran w1k0 at −0, the code the logic wrote, with 0 errors in 128 bits (CI c055f75).
   * - V1 (crossings)
     - Slow transistors at 0.735 V: +62 to +63 steps 4.48 / 5.42 mV at −40 / 105 C.
     - high
     - The code units share 650 Ω of source, so the code current bends as the pair's gain does; eight sink units, 38-unit pedestal.
     - ``make dac-ends``; the ``dac`` bench at tt, ss and ff
     - 3.96 / 3.97 mV at −40 / 105 C, met by less than the bench's repeatability at ss (1c789b2); ``dac`` rows met at tt, ss and ff.
