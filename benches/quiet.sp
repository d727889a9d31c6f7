kokil-hit whole channel, 5 ms at zero flux

* PARAMETERS
.param tramp = 1u
.param tpre = 100u
.param iflux = 0
.param qtest = 0
.param dstep = 0
.param varm = 20m
.param window = 0
.param integrate = 1
.param tstop = {tint + 5m}

* FIXTURE
.include "benches/include/channel_bench.inc"
xcal clk por_n hit t0 t1 t2 t3 t4 t5 cal_done cal_sat vbench 0 cal_logic

.control
save v(elec) v(eref) v(rst_n) v(hit) v(clk)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata quiet.dat v(elec) v(eref) v(rst_n) v(hit) v(clk)
.endc

.end
