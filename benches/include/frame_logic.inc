* The column's foot and one tile of the channel's logic in one Verilator library, placed beside
* the channel with the column's reference that arm steps. The deck drives frame, mode and the
* result select, show_last and show_count.

.subckt frame_logic clk por_n hit mode frame show_last show_count t0 t1 t2 t3 t4 t5 cal_done cal_sat arm
+ rst_ch result_level valid overflow saturated bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10
+ bus11 bus12 bus13 bus14 bus15 vdrv vss

* INPUT BRIDGES
ain [clk por_n hit mode frame show_last show_count] [clk_d por_n_d hit_d mode_d frame_d last_d count_d]
+ logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* LOGIC
* The first node of each list is the highest bit of the wrapper's vector. The result field
* holds the clocks bus while both selects are low, count while show_count alone is high and last
* while show_last is high.
alogic [clk_d por_n_d hit_d mode_d frame_d last_d count_d] [sat_d over_d valid_d
+ r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ rst_d arm_d csat_d done_d t5_d t4_d t3_d t2_d t1_d t0_d] logic_core
.model logic_core d_cosim simulation="$ROOT/build/kokil_logic_cosim.so"

* TRIM AND RESET
aout [t0_d t1_d t2_d t3_d t4_d t5_d done_d csat_d rst_d] [t0_a t1_a t2_a t3_a t4_a t5_a cal_done cal_sat rst_ch]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd}
xdrive t0_a t1_a t2_a t3_a t4_a t5_a t0 t1 t2 t3 t4 t5 cal_done cal_sat vdrv vss trim_drivers

* ARM
* The column's reference steps vpref over 1 us, as the rows' decks do.
aarm [arm_d] [arm] arm_out
.model arm_out dac_bridge out_low=0 out_high={vdd} t_rise=1u t_fall=1u

* COLUMN BUS
* The result field drives the bus lines through kit buffers, as the trim bits are driven.
abus [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15]
+ [b0_a b1_a b2_a b3_a b4_a b5_a b6_a b7_a b8_a b9_a b10_a b11_a b12_a b13_a b14_a b15_a] logic_out
xbus0 b0_a vss vss vdrv vdrv bus0 sky130_fd_sc_hd__buf_2
xbus1 b1_a vss vss vdrv vdrv bus1 sky130_fd_sc_hd__buf_2
xbus2 b2_a vss vss vdrv vdrv bus2 sky130_fd_sc_hd__buf_2
xbus3 b3_a vss vss vdrv vdrv bus3 sky130_fd_sc_hd__buf_2
xbus4 b4_a vss vss vdrv vdrv bus4 sky130_fd_sc_hd__buf_2
xbus5 b5_a vss vss vdrv vdrv bus5 sky130_fd_sc_hd__buf_2
xbus6 b6_a vss vss vdrv vdrv bus6 sky130_fd_sc_hd__buf_2
xbus7 b7_a vss vss vdrv vdrv bus7 sky130_fd_sc_hd__buf_2
xbus8 b8_a vss vss vdrv vdrv bus8 sky130_fd_sc_hd__buf_2
xbus9 b9_a vss vss vdrv vdrv bus9 sky130_fd_sc_hd__buf_2
xbus10 b10_a vss vss vdrv vdrv bus10 sky130_fd_sc_hd__buf_2
xbus11 b11_a vss vss vdrv vdrv bus11 sky130_fd_sc_hd__buf_2
xbus12 b12_a vss vss vdrv vdrv bus12 sky130_fd_sc_hd__buf_2
xbus13 b13_a vss vss vdrv vdrv bus13 sky130_fd_sc_hd__buf_2
xbus14 b14_a vss vss vdrv vdrv bus14 sky130_fd_sc_hd__buf_2
xbus15 b15_a vss vss vdrv vdrv bus15 sky130_fd_sc_hd__buf_2

* RESULTS
* the result field as a level of 1 V a count, for the deck's prints
alevel [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 valid_d over_d sat_d]
+ [ra0 ra1 ra2 ra3 ra4 ra5 ra6 ra7 ra8 ra9 ra10 ra11 ra12 ra13 ra14 ra15 valid overflow saturated] level_out
.model level_out dac_bridge out_low=0 out_high=1
bresult result_level vss v = v(ra0) + 2 * v(ra1) + 4 * v(ra2) + 8 * v(ra3) + 16 * v(ra4) + 32 * v(ra5)
+ + 64 * v(ra6) + 128 * v(ra7) + 256 * v(ra8) + 512 * v(ra9) + 1024 * v(ra10) + 2048 * v(ra11)
+ + 4096 * v(ra12) + 8192 * v(ra13) + 16384 * v(ra14) + 32768 * v(ra15)

.ends frame_logic

* PLACEMENT
xlogic clk por_n hit mode frame show_last show_count t0 t1 t2 t3 t4 t5 cal_done cal_sat arm rst_ch
+ result_level count_valid overflow saturated clocks0 clocks1 clocks2 clocks3 clocks4 clocks5 clocks6
+ clocks7 clocks8 clocks9 clocks10 clocks11 clocks12 clocks13 clocks14 clocks15 vbench 0 frame_logic
xbrst rst_ch 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
bvpref vpref_set 0 v = v(vpre_in) - {varm / vdd} * v(arm)
