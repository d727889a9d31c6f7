kokil-hit whole channel, 100 mV supply step during the integration at zero flux

* PARAMETERS
.param tramp = 1u
.param tpre = 35u
.param iflux = 0
.param qtest = 0
.param dstep = 100m
.param varm = 20m
.param window = 0
.param integrate = 1
.param tstop = {tstep + 30u}

* FIXTURE
.include "benches/include/channel_bench.inc"
.include "benches/include/column_bench.inc"
xcal clk por_n hit t0 t1 t2 t3 t4 t5 cal_done cal_sat vbench 0 cal_logic

.control
save v(diff) v(common) v(rst_n)
run
rusage time

* DIFFERENTIAL MOVE
* from 1 us before the step, 90 us after the rst_n edge, to 20 us after it
let half = v(rst_n)[length(time) - 1] / 2
meas tran topen when v(rst_n)=$&half rise=1
let tbefore = topen + 89u
let tafter = topen + 110u
meas tran before find v(diff) at=$&tbefore
meas tran after find v(diff) at=$&tafter
meas tran common_before find v(common) at=$&tbefore
meas tran common_after find v(common) at=$&tafter
* in mV, rounded to 1 uV
let common_step_mv = floor(1e6 * (common_after - common_before) + 0.5) / 1e3
let step_signed_mv = floor(1e6 * (after - before) + 0.5) / 1e3
let step_mv = abs(step_signed_mv)
print common_step_mv step_signed_mv step_mv
.endc

.end
