kokil_cal search against a stand-in comparator

* INCLUDE
.include "benches/include/cal_logic.inc"

* PARAMETERS
.param target = 37.5
.param tclk = 50u

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK AND RESET
* por_n rises in the low phase of clk, well away from the falling edge that samples.
vclk clk_src 0 pulse(0 {vdd} 25u 2n 2n {tclk/2-2n} {tclk})
vpor por_src 0 pwl(0 0 110u 0 110.002u {vdd})
xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbpor por_src 0 0 vbench vbench por_n sky130_fd_sc_hd__buf_2

* DUT
xcal clk por_n hit t0 t1 t2 t3 t4 t5 cal_done cal_sat vdd 0 cal_logic

* TRIM LOAD
xbias vbn vdd 0 kokil_bias
xbth cal_done 0 0 vdd vdd th sky130_fd_sc_hd__buf_2
xdac t0 t1 t2 t3 t4 t5 th vdd vdd vbn vdd 0 kokil_trimdac

* STAND-IN COMPARATOR
* The RC puts the hit edge about 35 us after the trim moves, inside the next high phase of clk.
bcode code 0 v = u(v(t0)-{vdd/2}) + 2*u(v(t1)-{vdd/2}) + 4*u(v(t2)-{vdd/2}) + 8*u(v(t3)-{vdd/2}) + 16*u(v(t4)-{vdd/2}) + 32*u(v(t5)-{vdd/2})
bcmp cmp_raw 0 v = {vdd}*u(v(code)-{target})
rdelay cmp_raw cmp 1meg
cdelay cmp 0 62p
xbhit cmp 0 0 vbench vbench hit sky130_fd_sc_hd__buf_2

* ANALYSIS
.save v(por_n) v(cal_done) v(cal_sat) v(code)
.tran 100n 600u

* MEASURES
.meas tran por_rise when v(por_n)={vdd/2} rise=1
.meas tran done_rise when v(cal_done)={vdd/2} rise=1
.meas tran final_code find v(code) at=590u
.meas tran sat_level find v(cal_sat) at=590u
.meas tran cal_clocks param='(done_rise - por_rise) / tclk'
.meas tran cal_sat param='sat_level > vdd/2 ? 1 : 0'

.end
