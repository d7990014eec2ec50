# Review table

Each finding of the design review of the architecture (R1–R9), and each case of
the second review of the plan (S1–S3), with the test or run that shows it fixed
and that run's latest result. "Not yet run" means no run of this project shows
it yet; the part that would is on `signoff/pending`.

Runs named here: **signoff 6238eeb** is the whole `signoff run signoff/rx.toml`
of CI on commit 6238eeb (the lane on transistors at tt, ss and ff, the ctle
bench at ss); **ctle-sim** is `signoff sim signoff/rx.toml ctle --corner tt,ff` on
the same sources; **pytest** is `make test`.

| finding | what shows it fixed | latest result |
|---|---|---|
| R1 front end overdriven, trained on a linear model | the lane's block simulation takes the front end's pulse responses from full-swing transients of both polarities (lone 1 in 0s, lone 0 in 1s) through transmitter, channel, pads, termination, switch, CTLE and the bank (`model/blocks.py`, `frontend_pulses`, `cursors`; tested in `tests/test_cursors.py`); T(a,b) and E come from them. The `ctle` bench's compression figure at ss and ff, and `model_agreement` at every corner | signoff 6238eeb: the lane's pulse responses give h0 of the + and − pulses 79.2 / 80.3 mV (tt), 70.1 / 71.1 (ss), 67.2 / 68.2 (ff), and the lane's PRBS7 runs 0 errors at every corner with codes from them; ctle bench compression 0.28 dB at ss (signoff 6238eeb) and 0.06 dB at ff (ctle-sim). `model_agreement` not yet run: the statistical eye is not built |
| R2 CTLE boost short of 12 dB at ss | `ctle` bench: chain and per-stage boost at ss | chain boost 15.3 dB at ss (signoff 6238eeb, row `ctle_boost` met), per stage 7.70 / 7.67 dB at ss; 16.2 dB at tt and 15.6 dB at ff (ctle-sim) |
| R3 DAC step follows 1/gm | `dac` bench at three corners with the lane's mismatch draw | not yet run: the dac bench is not built (pending `bench_dac`) |
| R4 no main cursor fits reach and margin | h0 printed by the lane at each corner; `margin` at every corner | h0 79.7 / 70.6 / 67.7 mV at tt / ss / ff (signoff 6238eeb): ff is 2.3 mV under the planned 70–80 mV (notes/ctle-headroom.md); the error comparator's codes stay in reach (largest +30 of 63 at tt); margin 66.2 / 59.0 / 55.0 mV, row `margin` met at every corner |
| R5 speculative codes inherit E's offset | a cocotb case with a large E offset | not yet run: ss_adapt and the logic bench are not built (pending `logic_ss_adapt`) |
| R6 calibration switch can't short; no guard | the switch and the keeper are in every front-end and lane deck (`spice/rx_slice.sp` instantiates `cal_switch` and `rx_term`); the offset bench and the cocotb cases with the transmitter active and absent | switch and keeper are in every front-end and lane deck (signoff 6238eeb). The offset bench and the logic's cases are not built (pending `bench_offset`, `logic_offset_cal`). By hand: each tap's source impedance is about 13 Ω, so a switch of a few hundred ohms across the taps leaves most of a steady far-end signal in place (second review S2, open) |
| R7 no single 2 GHz edge captures all 40 lines | the lane samples the 40 lines at the logic's capture instants, even lines on the rising edge of the logic's 2 GHz clock, odd lines on the falling edge (`model/lane.py`, `capture`; tested in `tests/test_capture.py`) and prints the capture window | the lane at each corner samples at the logic's instants and prints the window (signoff 6238eeb): setup + hold 112 + 145 ps (tt), 79 + 154 (ss), 130 + 139 (ff); 0 errors at every corner. The SDC input delays and the cocotb case with a late 500 MHz clock are not built (pending `bench_flow`, `bench_logic`) |
| R8 end of reach clamped silently | code rounding raises at the end of reach (`model/measure.py`, `to_code`; tested); the lane's threshold search fails on an unbracketed end; the logic's causes are not built | partly: the lane's code rounding and searches (pytest passes); the logic's causes not yet built |
| R9 CI time | CI's own time printed at the end of `.ci/run`; the lane's `bench_minutes` | CI took 1804 s (30.1 min) on 8 cores (signoff 6238eeb), and 1875 s on commit 26f3aa7; the lane bench took 26.7 / 28.8 / 29.6 min at tt / ss / ff side by side, at 5 CPU s a bit; the bench's `minutes` is 100 for its longest corner with margin. Just over the 30-minute aim: not met yet |
| S1 live code updates can put a false threshold on a payload bit | retiming of each code at its DAC on the edge that starts precharge, with a simulated live 15/16 and 31/32 change | not built yet: the lane holds its codes fixed and ss_adapt is not built (pending `review2_live_code_update`) |
| S2 the calibration switch does not short the input; a steady input passes the quiet check | calibration with a static 1 and a 1010 pattern at the far end | not built yet: offset_cal is not built (pending `review2_cal_short`) |
| S3 comparator noise fails the unanimous quiet check on a good link | the logic bench's calibration with comparator and CTLE noise | not built yet: offset_cal and the logic bench are not built (pending `review2_quiet_check_noise`) |
