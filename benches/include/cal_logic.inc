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
* The bridge outputs are referred to ground, so vss must be the bench ground.
aout [t0_d t1_d t2_d t3_d t4_d t5_d done_d sat_d] [t0_a t1_a t2_a t3_a t4_a t5_a cal_done cal_sat] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd}

* TRIM DRIVERS
xdrv0 t0_a vss vss vdrv vdrv t0 sky130_fd_sc_hd__buf_2
xdrv1 t1_a vss vss vdrv vdrv t1 sky130_fd_sc_hd__buf_2
xdrv2 t2_a vss vss vdrv vdrv t2 sky130_fd_sc_hd__buf_2
xdrv3 t3_a vss vss vdrv vdrv t3 sky130_fd_sc_hd__buf_2
xdrv4 t4_a vss vss vdrv vdrv t4 sky130_fd_sc_hd__buf_2
xdrv5 t5_a vss vss vdrv vdrv t5 sky130_fd_sc_hd__buf_2

* FLAG LOADS
cdone cal_done vss 2f
csat cal_sat vss 2f

.ends cal_logic
