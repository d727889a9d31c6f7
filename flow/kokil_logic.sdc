current_design kokil_logic

# CLOCK
create_clock -name clk -period 50000 [get_ports clk]

# INPUTS
# hit comes from the latch, which decides within 1 us of the rising edge and holds its
# decision until the next one. The registers take it on the falling edge.
set_input_delay -clock clk -max 1000 [get_ports hit]
set_input_delay -clock clk -min 0 [get_ports hit]

# mode and frame come from the column and are taken on the falling edge as well. They are given
# the same 1 us after the rising edge as hit.
set_input_delay -clock clk -max 1000 [get_ports {mode frame}]
set_input_delay -clock clk -min 0 [get_ports {mode frame}]

# por_n is asynchronous. On the first edge after its release the search changes only step[0],
# and the frame logic changes only for a frame that is already high, which it refuses whichever
# of its flops leave reset in time. A release close to that edge therefore delays the logic by
# one clock and nothing else, and it is bounded instead of timed against clk.
set_max_delay 1000 -ignore_clock_latency -from [get_ports por_n]
set_false_path -hold -from [get_ports por_n]

# The outputs also follow por_n through gates, to hold their reset values before the first
# edge. No clock edge samples that change, so the output delays do not apply to it.
set_false_path -from [get_ports por_n] -to [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk por_n hit mode frame}]

# OUTPUTS
# trim, arm and the frame results change on the falling edge. The trim DAC, the preamp and the
# column's vpref get 20 us of the low phase to settle before the latch decides on the next
# rising edge, and the column reads the flags and counts on that edge too.
set registered [get_ports {trim[*] cal_done cal_sat arm count[*] last[*] count_valid overflow saturated}]
set_output_delay -clock clk -max 20000 $registered
set_output_delay -clock clk -min 0 $registered
set_load 0.01 [all_outputs]   ;# pF, trim DAC gates and column wiring

# CHANNEL RESET
# In counting mode rst_ch_n = not (hit and clk and armed), so the self-reset pulse runs from the
# latch's decision to the falling edge through gates and no clock edge captures it. Every path
# to rst_ch_n is bounded instead, so that its edges stay within 20 ns of those of clk, hit and
# the state flops; the bound from hit adds its 1 us input delay.
set_max_delay 20 -to [get_ports rst_ch_n]
set_max_delay 1020 -from [get_ports hit] -to [get_ports rst_ch_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
