* kokil_channel: one channel, core and bias

.include "spice/kokil_core.spice"

.subckt kokil_channel elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 th hit vdd vss
+ clocks0 clocks1 clocks2 clocks3 clocks4 clocks5 clocks6 clocks7 clocks8 clocks9 clocks10 clocks11 clocks12 clocks13 clocks14 clocks15

xcore elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 th hit vbn vdd vss
+ clocks0 clocks1 clocks2 clocks3 clocks4 clocks5 clocks6 clocks7 clocks8 clocks9 clocks10 clocks11 clocks12 clocks13 clocks14 clocks15 kokil_core
xbias vbn vdd vss kokil_bias

* WIRE LOADS, BIAS
* Core and bias are drawn. vbn runs along the column between them and stays an estimate.
cwvbn vbn vss 15f

.ends kokil_channel
