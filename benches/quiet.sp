kokil-hit whole channel, 5 ms of self-reset counting at zero flux

* PARAMETERS
.param tramp = 1u
.param tpre = 35u
.param iflux = 0
.param qtest = 0
.param dstep = 0
.param varm = 20m
.param clocks = 100
.param tstop = {tend + 20u}

* FIXTURE
.include "benches/include/channel_bench.inc"
.include "benches/include/frame_logic.inc"

* FRAME
* One frame in counting mode opens at the first falling edge after arm rose, and the channel is
* released one clock later. There is no C window and no flux.
.param tint = {tarm - 10u + 2 * tclk}
.param tend = {tint + clocks * tclk}
.param tstep = {tint + 90u}
.param tcpulse = {tint}
.param tflux = {tint}
vframe frame 0 pwl(0 0 {tarm} 0 {tarm + 2n} {vdd} {tend - tclk + 10u} {vdd} {tend - tclk + 10u + 2n} 0)
vmode mode 0 {vdd}
* The result field shows the clocks bus through the frame, then count from 2 us after the
* closing edge, and last from 10 us after it.
vshowcount show_count 0 pwl(0 0 {tend + 2u} 0 {tend + 2u + 2n} {vdd} {tend + 10u} {vdd} {tend + 10u + 2n} 0)
vshowlast show_last 0 pwl(0 0 {tend + 10u} 0 {tend + 10u + 2n} {vdd})
.csparam tcount = {tend + 8u}

.control
save v(elec) v(eref) v(rst_n) v(hit) v(clk) v(frame) v(mode) v(show_last) v(result_level) v(count_valid)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata quiet.dat v(elec) v(eref) v(rst_n) v(hit) v(clk) v(frame) v(mode) v(show_last) v(result_level) v(count_valid)

* COUNT
meas tran count find v(result_level) at=$&tcount
let count_valid = v(count_valid)[length(time) - 1]
print count_valid
.endc

.end
