# ==============================================================================
# constraint.sdc  timing constraints of alecs_logic
# ==============================================================================
current_design alecs_logic

set period  100.0
set early   [get_ports {stage1[*] stage2[*] stage4[*] stage6[*]}]
set late    [get_ports {stage3[*] stage5[*] flash[*]}]
set hold_in [get_ports {pd reset}]
set outputs [get_ports {code[*] valid}]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2    -pin Y [concat $early $late $hold_in]
set_load 0.020 $outputs
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------
# Stages 1, 2, 4 and 6 latch about 4 ns after the rising edge and are taken
# on the falling edge. Stages 3, 5 and the flash latch about 54 ns after the
# rising edge and are taken on the next rising edge. Both windows are 2 ns
# either side of the latch instant.
set_input_delay -clock clk -max 6.0  $early
set_input_delay -clock clk -min 2.0  $early
set_input_delay -clock clk -max 56.0 $late
set_input_delay -clock clk -min 52.0 $late

# ------------------------------------------------------------------------------
# Power-down and reset
# ------------------------------------------------------------------------------
# pd and reset have no clock. They assert the synchroniser's flops through
# their set pins and are released inside, so only the delay to those pins is
# bound and their removal is not a check. The input delay gives the ports a
# reference edge, and the max delay replaces their recovery check.
set_input_delay -clock clk 0.0 $hold_in
set_max_delay 5.0 -ignore_clock_latency -from $hold_in
set_false_path -hold -from $hold_in

# ------------------------------------------------------------------------------
# Code and valid
# ------------------------------------------------------------------------------
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs
