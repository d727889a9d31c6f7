kokil-hit whole channel, calibration and one hit at 10 pA

* PARAMETERS
* The run shows thresholds up to 41 mV at ss_cold, so a search that ends on an end code still
* gives a figure.
.param tramp = 1u
.param tpre = 100u
.param iflux = 10p
.param qtest = 0
.param dstep = 0
.param varm = 20m
.param window = 0
.param integrate = 1
.param tstop = {tint + 2.6m}

* FIXTURE
.include "benches/include/channel_bench.inc"
xcal clk por_n hit t0 t1 t2 t3 t4 t5 cal_done cal_sat vbench 0 cal_logic

.control
save v(elec) v(eref) v(rst_n) v(clk) v(hit) v(por_n) v(cal_done) v(cal_sat) i(viflux) i(vidd)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata func.dat v(elec) v(eref) v(rst_n) v(clk) v(hit) v(por_n) v(cal_done) v(cal_sat) i(viflux)

* SUPPLY CURRENT
* ten whole clock periods of the integration, before the hit
let half = v(rst_n)[length(time) - 1] / 2
meas tran topen when v(rst_n)=$&half rise=1
let tfrom = topen + 20u
let tto = tfrom + 500u
meas tran iavg avg i(vidd) from=$&tfrom to=$&tto
let idd_ua = 1e6 * iavg
print idd_ua
.endc

.end
