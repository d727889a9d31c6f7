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
