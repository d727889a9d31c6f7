current_design kokil_cal

# CLOCK
create_clock -name clk -period 50000 [get_ports clk]

# INPUTS
# hit comes from the latch, which decides within 1 us of the rising edge and holds its
# decision until the next one. The registers take it on the falling edge.
set_input_delay -clock clk -max 1000 [get_ports hit]
set_input_delay -clock clk -min 0 [get_ports hit]

# por_n is asynchronous. On the first edge after its release only step[0] can change, so a
# release close to that edge delays the search by one clock and nothing else. The release is
# therefore bounded instead of timed against clk.
set_max_delay 1000 -ignore_clock_latency -from [get_ports por_n]
set_false_path -hold -from [get_ports por_n]

# The outputs also follow por_n through gates, to hold their reset values before the first
# edge. No clock edge samples that change, so the output delays do not apply to it.
set_false_path -from [get_ports por_n] -to [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk por_n hit}]

# OUTPUTS
# trim changes on the falling edge. The trim DAC and the preamp get 20 us of the low phase to
# settle before the latch decides on the next rising edge, and the column reads cal_done and
# cal_sat on that edge too.
set_output_delay -clock clk -max 20000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]   ;# pF, trim DAC gates and column wiring

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
