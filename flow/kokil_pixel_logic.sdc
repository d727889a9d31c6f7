current_design kokil_pixel_logic

# CLOCK
create_clock -name clk -period 50000 [get_ports clk]

# CHANNEL INPUT
# hit comes from the latch, which decides within 1 us of the rising edge and holds its
# decision until the next one. The registers take it on the falling edge.
set_input_delay -clock clk -max 1000 [get_ports hit]
set_input_delay -clock clk -min 0 [get_ports hit]

# COLUMN BUS
# The foot launches clocks, sar, run and counting on the falling edge, and start on that edge or
# within 1 us of the rising edge, after frame. The foot's own run holds every line for at least
# 1 ns after the falling edge at its pins and settles clocks, sar, run and counting within 10 ns,
# which keeps the edges of rst_ch_n close to those of clk.
set bus [get_ports {clocks[*] sar[*] run counting}]
set_input_delay -clock clk -clock_fall -max 10 $bus
set_input_delay -clock clk -clock_fall -min 1 $bus
set_input_delay -clock clk -max 1100 [get_ports start]
set_input_delay -clock clk -clock_fall -min 1 -add_delay [get_ports start]

# por_n is asynchronous. The tile changes nothing on the first edge after its release, since the
# search starts two clocks later and no frame can start before the search has ended, so por_n is
# bounded instead of timed against clk.
set_max_delay 1000 -ignore_clock_latency -from [get_ports por_n]
set_false_path -hold -from [get_ports por_n]

# The outputs also follow por_n through gates, to hold their reset values before the first
# edge. No clock edge samples that change, so the output delays do not apply to it.
set_false_path -from [get_ports por_n] -to [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# OUTPUTS
# trim and the results change on the falling edge. The trim DAC and the preamp get 20 us of the
# low phase to settle before the latch decides on the next rising edge, and the foot reads the
# flags and results on that edge too.
set registered [get_ports {trim[*] cal_sat hits[*] hit_clock[*] held overflow saturated}]
set_output_delay -clock clk -max 20000 $registered
set_output_delay -clock clk -min 0 $registered
set_load 0.01 [all_outputs]   ;# pF, trim DAC gates and column wiring

# CHANNEL RESET
# In counting mode rst_ch_n = not (hit and clk and armed), so the self-reset pulse runs from the
# latch's decision to the falling edge through gates and no clock edge captures it. Every path
# to rst_ch_n is bounded instead, so that its edges stay within 20 ns of those of clk, hit, the
# bus and armed; the bounds from hit and the bus add their input delays.
set_max_delay 20 -to [get_ports rst_ch_n]
set_max_delay 1020 -from [get_ports hit] -to [get_ports rst_ch_n]
set_max_delay 30 -from [get_ports {run counting}] -to [get_ports rst_ch_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
