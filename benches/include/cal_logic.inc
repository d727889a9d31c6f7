.subckt cal_logic clk por_n hit t0 t1 t2 t3 t4 t5 cal_done cal_sat vdrv vss

* INPUT BRIDGES
ain [clk por_n hit] [clk_d por_n_d hit_d] cal_in
.model cal_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* SAR LOGIC
* The first node of each list is the highest bit of the wrapper's vector.
* Run one transient a deck. The Verilator model keeps its state through a second tran or a
* reset while the bridges start again, and unchanged bits are never driven to the pins.
acal [clk_d por_n_d hit_d] [sat_d done_d t5_d t4_d t3_d t2_d t1_d t0_d] cal_core
.model cal_core d_cosim simulation="$ROOT/build/kokil_cal_cosim.so"

* OUTPUT BRIDGES
aout [t0_d t1_d t2_d t3_d t4_d t5_d done_d sat_d] [t0_a t1_a t2_a t3_a t4_a t5_a cal_done cal_sat] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd}

xdrive t0_a t1_a t2_a t3_a t4_a t5_a t0 t1 t2 t3 t4 t5 cal_done cal_sat vdrv vss trim_drivers

.ends cal_logic

.subckt offset_logic clk por_n hit go fine t0 t1 t2 t3 t4 t5 cal_done cal_sat search vdrv vss

* INPUT BRIDGES
ain [clk por_n hit go fine] [clk_d por_n_d hit_d go_d fine_d] offset_in
.model offset_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* TRIM LOGIC AND TRIP SEARCH
* Two Verilator libraries in one ngspice run crash it, so one library holds both.
alogic [clk_d por_n_d hit_d go_d fine_d] [l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 sat_d done_d t5_d t4_d t3_d t2_d t1_d t0_d] offset_core
.model offset_core d_cosim simulation="$ROOT/build/offset_cosim.so"

* OUTPUT BRIDGES
aout [t0_d t1_d t2_d t3_d t4_d t5_d done_d sat_d] [t0_a t1_a t2_a t3_a t4_a t5_a cal_done cal_sat] offset_out
.model offset_out dac_bridge out_low=0 out_high={vdd}
alevel [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9] level_out
.model level_out dac_bridge out_low=0 out_high=1

xdrive t0_a t1_a t2_a t3_a t4_a t5_a t0 t1 t2 t3 t4 t5 cal_done cal_sat vdrv vss trim_drivers

* SEARCH LEVEL
* V(elec) - V(eref) in steps of 32 uV about zero, for the bench's precharge reference
bsearch search vss v = 32u * (v(a0) + 2 * v(a1) + 4 * v(a2) + 8 * v(a3) + 16 * v(a4) + 32 * v(a5)
+ + 64 * v(a6) + 128 * v(a7) + 256 * v(a8) + 512 * v(a9) - 512)

.ends offset_logic

.subckt trim_drivers t0_a t1_a t2_a t3_a t4_a t5_a t0 t1 t2 t3 t4 t5 cal_done cal_sat vdrv vss

* TRIM DRIVERS
* The bridge outputs are referred to ground, so vss must be the bench ground.
xdrv0 t0_a vss vss vdrv vdrv t0 sky130_fd_sc_hd__buf_2
xdrv1 t1_a vss vss vdrv vdrv t1 sky130_fd_sc_hd__buf_2
xdrv2 t2_a vss vss vdrv vdrv t2 sky130_fd_sc_hd__buf_2
xdrv3 t3_a vss vss vdrv vdrv t3 sky130_fd_sc_hd__buf_2
xdrv4 t4_a vss vss vdrv vdrv t4 sky130_fd_sc_hd__buf_2
xdrv5 t5_a vss vss vdrv vdrv t5 sky130_fd_sc_hd__buf_2

* FLAG LOADS
cdone cal_done vss 2f
csat cal_sat vss 2f

.ends trim_drivers
