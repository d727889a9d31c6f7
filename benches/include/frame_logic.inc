* The whole logic of the channel, kokil_logic, in one Verilator library, placed beside the
* channel with the column's reference that arm steps. The deck drives frame, mode and show_last.

.subckt frame_logic clk por_n hit mode frame show_last t0 t1 t2 t3 t4 t5 cal_done cal_sat arm rst_ch
+ result_level valid overflow saturated vdrv vss

* INPUT BRIDGES
ain [clk por_n hit mode frame show_last] [clk_d por_n_d hit_d mode_d frame_d show_d] logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* LOGIC
* The first node of each list is the highest bit of the wrapper's vector. The result field
* holds count, or last while show_last is high.
alogic [clk_d por_n_d hit_d mode_d frame_d show_d] [sat_d over_d valid_d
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
xlogic clk por_n hit mode frame show_last t0 t1 t2 t3 t4 t5 cal_done cal_sat arm rst_ch
+ result_level count_valid overflow saturated vbench 0 frame_logic
xbrst rst_ch 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
bvpref vpref_set 0 v = v(vpre_in) - {varm / vdd} * v(arm)
