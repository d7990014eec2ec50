# rx_logic's timing constraints, in the asap7 Liberty's units: ps and fF.

current_design rx_logic

set t2g  500.0
set t500 2000.0

# clk2g rises at 0, clk500 on clk2g's falling edge
create_clock -name clk2g  -period $t2g  -waveform [list 0 [expr {$t2g / 2}]] [get_ports clk2g]
create_clock -name clk500 -period $t500 -waveform [list [expr {$t2g / 2}] [expr {$t2g / 2 + $t500 / 2}]] [get_ports clk500]

# Within each clock, the bench clocks' jitter: 0.3 ps rms an edge, taken as 5 ps
# between two edges. Between the clocks, clk500's phase to clk2g at the pins is
# held within +-50 ps, which the logic's bench tests at both ends. OpenSTA puts
# an inter-clock uncertainty in place of a clock's own, so the jitter is added to
# the budget. The toggle's sample on clk2g and the word register's take of the
# slots are then each timed 50 ps short in setup and in hold.
set jitter       5.0
set phase_budget 50.0
set_clock_uncertainty $jitter [all_clocks]
set_clock_uncertainty -from [get_clocks clk500] -to [get_clocks clk2g] [expr {$phase_budget + $jitter}]
set_clock_uncertainty -from [get_clocks clk2g] -to [get_clocks clk500] [expr {$phase_budget + $jitter}]

# On-chip variation: 5 % early and late on cells and nets, data and clock paths.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# latch lines
# din[2i] (line a) is captured on clk2g's rising edge, din[2i+1] (line b) on its
# falling edge. The lane on transistors measures, at the logic's capture instants,
# a line's last change 76.5 ps before its edge at ss (the latest) and its first
# 138.4 ps after it at ff (the earliest) (lane bench, CI 676e40f).
set line_setup 76.5
set line_hold  138.4
set lines_a {}
set lines_b {}
for {set i 0} {$i < 20} {incr i} {
  lappend lines_a [get_ports "din[[expr {2 * $i}]]"]
  lappend lines_b [get_ports "din[[expr {2 * $i + 1}]]"]
}
set_input_delay -clock clk2g -max [expr {$t2g - $line_setup}] $lines_a
set_input_delay -clock clk2g -min $line_hold $lines_a
set_input_delay -clock clk2g -clock_fall -max [expr {$t2g - $line_setup}] $lines_b
set_input_delay -clock clk2g -clock_fall -min $line_hold $lines_b

# reference codes and their loads
# A DAC takes its codes only while its retimed code_load is high, and the codes
# hold a word either side of the load, so neither output has a hold window. Each
# is a max-delay from its clk500 registers, the clock tree included: the codes
# within a word, the loads within half of one.
set_max_delay $t500 -from [get_clocks clk500] -to [get_ports {dac_code[*]}]
set_max_delay [expr {$t500 / 2}] -from [get_clocks clk500] -to [get_ports {code_load[*]}]

# word, status and register port
# Synchronous to clk500 in the system beyond: a fifth of the word period each side.
set io_pct 0.2
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock clk500 -max [expr {$t500 * $io_pct}] $apb_in
set_input_delay -clock clk500 -min 0 $apb_in
set word_out [get_ports {data[*] prdata[*] pready pslverr trained fail cal_en}]
set_output_delay -clock clk500 -max [expr {$t500 * $io_pct}] $word_out
set_output_delay -clock clk500 -min 0 $word_out

# reset
# rst_n is asserted asynchronously and released through a two-stage synchroniser
# in each clock domain. Its release reaches every reset pin within one clk2g
# period, recovery time included. The synchronisers' outputs are timed by the
# registers' own recovery and removal checks.
set_max_delay $t2g -from [get_ports rst_n] -to [all_registers -async_pins]

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
# the DACs' code latches and load retimers with their route; the word's and
# status' receivers
set_load 2.0 [all_outputs]
