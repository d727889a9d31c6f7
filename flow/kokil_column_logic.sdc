current_design kokil_column_logic

# CLOCK
create_clock -name clk -period 50000 [get_ports clk]

# INPUTS
# mode and frame come from the chip's control and are taken on the falling edge, 1 us after the
# rising edge at the latest.
set_input_delay -clock clk -max 1000 [get_ports {mode frame}]
set_input_delay -clock clk -min 0 [get_ports {mode frame}]

# The tile read out launches its results on the falling edge.
set tile [get_ports {hits[*] hit_clock[*] held overflow}]
set_input_delay -clock clk -clock_fall -max 1000 $tile
set_input_delay -clock clk -clock_fall -min 0 $tile

# por_n is asynchronous. On the first edge after its release the search changes only step[0],
# and the frame logic changes only for a frame that is already high, which it refuses whichever
# of its flops leave reset in time. A release close to that edge therefore delays the logic by
# one clock and nothing else, and it is bounded instead of timed against clk.
set_max_delay 1000 -ignore_clock_latency -from [get_ports por_n]
set_false_path -hold -from [get_ports por_n]

# The outputs also follow por_n through gates, to hold their reset values before the first
# edge. No clock edge samples that change, so the output delays do not apply to it.
set_false_path -from [get_ports por_n] -to [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# COLUMN BUS
# The tiles take the bus on the falling edge that follows. Every line holds for 1 ns after the
# falling edge at these pins, which covers the tiles' own clock insertion. clocks, sar, run and
# counting settle within 10 ns, since run and counting reach rst_ch_n through gates in each tile.
# start also follows frame and needs only to settle 1 us before the falling edge.
set bus [get_ports {clocks[*] sar[*] run counting}]
set_output_delay -clock clk -clock_fall -max 49990 $bus
set_output_delay -clock clk -clock_fall -min -1 $bus
set_output_delay -clock clk -clock_fall -max 1000 [get_ports start]
set_output_delay -clock clk -clock_fall -min -1 [get_ports start]
set_load 0.05 [get_ports {clocks[*] sar[*] start run counting}]   ;# pF, column lines over eight tiles

# READOUT AND FLAGS
# arm goes to the column's reference, which gets 20 us of the low phase to settle vpref before
# the latch decides on the next rising edge. The column reads the flags and counts on that edge too.
set readout [get_ports {cal_done arm count_valid count[*] last[*]}]
set_output_delay -clock clk -max 20000 $readout
set_output_delay -clock clk -min 0 $readout
set_load 0.01 $readout

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
