* kokil_tile: the core over the logic strip of one pixel, at the column pitch

.subckt kokil_tile elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 th hit vbn vdd vss
+ clocks0 clocks1 clocks2 clocks3 clocks4 clocks5 clocks6 clocks7 clocks8 clocks9 clocks10 clocks11 clocks12 clocks13 clocks14 clocks15

* The logic strip is still empty. The column lines cross it on met4, above the logic's routing.
xcore elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 th hit vbn vdd vss
+ clocks0 clocks1 clocks2 clocks3 clocks4 clocks5 clocks6 clocks7 clocks8 clocks9 clocks10 clocks11 clocks12 clocks13 clocks14 clocks15
+ kokil_core

.ends kokil_tile
