# Review table

Each finding of the design review of the architecture (R1–R9), and each case of
the second review of the plan (S1–S3), with the test or run that shows it fixed
and that run's latest result. "Not yet run" means no run of this project shows
it yet; the part that would is on `signoff/pending`.

Runs named here: **lane-tt** is `make lane` (`signoff sim signoff/rx.toml lane
--corner tt`), the lane on transistors at the typical corner; **signoff** is the
whole `signoff run signoff/rx.toml` of CI; **pytest** is `make test`.

| finding | what shows it fixed | latest result |
|---|---|---|
| R1 front end overdriven, trained on a linear model | the lane's block simulation takes the front end's pulse responses from full-swing transients of both polarities (lone 1 in 0s, lone 0 in 1s) through transmitter, channel, pads, termination, switch, CTLE and the bank (`model/blocks.py`, `frontend_pulses`, `cursors`; tested in `tests/test_cursors.py`); T(a,b) and E come from them. The `ctle` bench's compression figure at ss and ff, and `model_agreement` at every corner | RESULT_R1 |
| R2 CTLE boost short of 12 dB at ss | `ctle` bench: chain and per-stage boost at ss | RESULT_R2 |
| R3 DAC step follows 1/gm | `dac` bench at three corners with the lane's mismatch draw | not yet run: the dac bench is not built (pending `bench_dac`) |
| R4 no main cursor fits reach and margin | h0 printed by the lane at each corner; `margin` at every corner | RESULT_R4 |
| R5 speculative codes inherit E's offset | a cocotb case with a large E offset | not yet run: ss_adapt and the logic bench are not built (pending `logic_ss_adapt`) |
| R6 calibration switch can't short; no guard | the switch and the keeper are in every front-end and lane deck (`spice/rx_slice.sp` instantiates `cal_switch` and `rx_term`); the offset bench and the cocotb cases with the transmitter active and absent | RESULT_R6 |
| R7 no single 2 GHz edge captures all 40 lines | the lane samples the 40 lines at the logic's capture instants, even lines on the rising edge of the logic's 2 GHz clock, odd lines on the falling edge (`model/lane.py`, `capture`; tested in `tests/test_capture.py`) and prints the capture window | RESULT_R7 |
| R8 end of reach clamped silently | code rounding raises at the end of reach (`model/measure.py`, `to_code`; tested); the lane's threshold search fails on an unbracketed end; the logic's causes are not built | partly: the lane's code rounding and searches (pytest passes); the logic's causes not yet built |
| R9 CI time | CI's own time printed at the end of `.ci/run`; the lane's `bench_minutes` | RESULT_R9 |
| S1 live code updates can put a false threshold on a payload bit | retiming of each code at its DAC on the edge that starts precharge, with a simulated live 15/16 and 31/32 change | not built yet: the lane holds its codes fixed and ss_adapt is not built (pending `review2_live_code_update`) |
| S2 the calibration switch does not short the input; a steady input passes the quiet check | calibration with a static 1 and a 1010 pattern at the far end | not built yet: offset_cal is not built (pending `review2_cal_short`) |
| S3 comparator noise fails the unanimous quiet check on a good link | the logic bench's calibration with comparator and CTLE noise | not built yet: offset_cal and the logic bench are not built (pending `review2_quiet_check_noise`) |
