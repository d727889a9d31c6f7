kokil-hit whole channel, calibration and one hit at 10 pA

* PARAMETERS
* The run shows thresholds up to 25 mV at the largest node, above the row's 23 mV.
.param tramp = 1u
.param tpre = 35u
.param iflux = 10p
.param qtest = 0
.param dstep = 0
.param varm = 20m
.param window = 0
.param integrate = 1
.param tstop = {tint + 1.6m}

* FIXTURE
.include "benches/include/channel_bench.inc"
.include "benches/include/column_bench.inc"
xcal clk por_n hit t0 t1 t2 t3 t4 t5 cal_done cal_sat vbench 0 cal_logic

.control
* The run ends two falling clock edges after the hit, which show the dips of hit and rst_n.
save v(elec) v(eref) v(rst_n) v(clk) v(hit) v(por_n) v(cal_done) v(cal_sat) i(viflux) i(vidd) v(hit_late)
stop when v(hit_late) > 0.9
run
let tend = time[length(time) - 1] + 2 * 50u
delete all
stop when time > $&tend
resume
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
