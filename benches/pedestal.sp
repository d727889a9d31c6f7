kokil-hit whole channel, differential move 10 us after reset opens at zero flux

* PARAMETERS
.param tramp = 1u
.param tpre = 35u
.param iflux = 0
.param qtest = 0
.param dstep = 0
.param varm = 20m
.param window = 0
.param integrate = 1
.param tstop = {tint + 12u}

* FIXTURE
.include "benches/include/channel_bench.inc"
.include "benches/include/column_bench.inc"
xcal clk por_n hit t0 t1 t2 t3 t4 t5 cal_done cal_sat vbench 0 cal_logic

.control
save v(diff) v(rst_n) v(clk)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata pedestal.dat v(diff) v(rst_n) v(clk)

* PEDESTAL
* from 0.5 us before the rst_n edge to 10 us after it
let half = v(rst_n)[length(time) - 1] / 2
meas tran topen when v(rst_n)=$&half rise=1
let tbefore = topen - 0.5u
let tafter = topen + 10u
meas tran before find v(diff) at=$&tbefore
meas tran settled find v(diff) at=$&tafter
let pedestal_signed_mv = floor(1e6 * (settled - before) + 0.5) / 1e3
let pedestal_mv = abs(pedestal_signed_mv)
print pedestal_mv pedestal_signed_mv
.endc

.end
