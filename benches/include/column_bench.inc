* The column of the rows' decks: rst_n and the step of vpref come from the bench, and kokil_cal
* runs alone. Each deck sets window and integrate.

* TIMING
* The integration opens 5 us after a falling edge, off the clock grid, because the latch kicks
* both floating nodes for about a microsecond after each rising edge.
.param tcopen = {tarm + tclk}
.param tint = {tcopen + 2 * tclk - 5u}
.param tstep = {tint + 90u}

* C WINDOW
* With window = 1 the nodes float for 20 us after calibration, with vpref already 20 mV low, and
* a 10 us charge pulse sweeps elec - eref from +20 mV towards zero as a hit does. The pulse ends
* 2.8 us before the next rising clock edge. The flux starts once the window has closed.
.param tcpulse = {tcopen + 2u}
.param tcclose = {tcopen + 20u}
.param tflux = {tcclose + 5u}

* REFERENCE STEP
vpref_src vpref_set 0 pwl(0 0 {tramp} 0 {tramp + 1u} {vpre} {tarm} {vpre} {tarm + 1u} {vpre - varm})

* RESET
vrst rst_src 0 pwl(0 0 {tcopen} 0 {tcopen + 2n} {window * vdd} {tcclose} {window * vdd} {tcclose + 2n} 0
+ {tint} 0 {tint + 2n} {integrate * vdd})
xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

* CLOCKS BUS
* No frame runs, so the column's clock count stays at zero. Each line is held low through the
* output resistance of a kit buffer.
rbus0 clocks0 0 1k
rbus1 clocks1 0 1k
rbus2 clocks2 0 1k
rbus3 clocks3 0 1k
rbus4 clocks4 0 1k
rbus5 clocks5 0 1k
rbus6 clocks6 0 1k
rbus7 clocks7 0 1k
rbus8 clocks8 0 1k
rbus9 clocks9 0 1k
rbus10 clocks10 0 1k
rbus11 clocks11 0 1k
rbus12 clocks12 0 1k
rbus13 clocks13 0 1k
rbus14 clocks14 0 1k
rbus15 clocks15 0 1k
