kokil-hit whole channel, one frame of time to threshold or self-reset counting

* PARAMETERS
* mode 1 counts for 26 clocks at 50 pA, 70 at 10 pA and 10 at 1 nA, where the mask lets every
* second decision count, and mode 0 waits up to 30 clocks for its hit, past the latest one of the
* corners.
.param tramp = 1u
.param tpre = 35u
.param iflux = 10p
.param qtest = 10f
.param dstep = 0
.param varm = 20m
.param mode = 1
.param clocks = {mode > 0.5 ? (iflux > 500p ? 10 : iflux > 20p ? 26 : 70) : 30}
.param tstop = {tend + 20u}

* FIXTURE
.include "benches/include/channel_bench.inc"
.include "benches/include/frame_logic.inc"

* FRAMES
* The first frame, in mode 0 and at zero flux, is the C window: the node floats for one clock
* from its release, and the charge pulse runs from 5 to 15 us after it. The flux then starts,
* and the second frame opens, in the deck's mode, two clocks after the first one closed.
.param tcrelease = {tarm - 10u + 2 * tclk}
.param tcpulse = {tcrelease + 5u}
.param tflux = {tcrelease + tclk + 5u}
.param tint = {tcrelease + 3 * tclk}
.param tend = {tint + clocks * tclk}
.param tstep = {tint + 90u}
vframe frame 0 pwl(0 0 {tarm} 0 {tarm + 2n} {vdd} {tcrelease + 10u} {vdd} {tcrelease + 10u + 2n} 0
+ {tflux + 5u} 0 {tflux + 5u + 2n} {vdd} {tend - tclk + 10u} {vdd} {tend - tclk + 10u + 2n} 0)
vmode mode 0 pwl(0 0 {tflux} 0 {tflux + 2n} {mode * vdd})
* The result field shows the clocks bus through the frames, then count from 2 us after the
* closing edge, and last from 10 us after it.
vshowcount show_count 0 pwl(0 0 {tend + 2u} 0 {tend + 2u + 2n} {vdd} {tend + 10u} {vdd} {tend + 10u + 2n} 0)
vshowlast show_last 0 pwl(0 0 {tend + 10u} 0 {tend + 10u + 2n} {vdd})
.csparam tcount = {tend + 8u}

.control
save v(elec) v(eref) v(rst_n) v(clk) v(hit) v(frame) v(mode) v(show_last) i(viflux) i(vqtest)
+ v(result_level) v(count_valid) v(overflow) v(saturated)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata frames.dat v(elec) v(eref) v(rst_n) v(clk) v(hit) v(frame) v(mode) v(show_last) i(viflux) i(vqtest)
+ v(result_level) v(count_valid) v(overflow) v(saturated)

* RESULTS
* the logic's outputs once the frame has closed, count before show_last rises and last after
let end = length(time) - 1
meas tran count find v(result_level) at=$&tcount
let last = v(result_level)[end]
let count_valid = v(count_valid)[end]
let overflow = v(overflow)[end]
let saturated = v(saturated)[end]
print count last count_valid overflow saturated
.endc

.end
