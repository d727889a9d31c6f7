kokil-hit whole channel, hit time against C * 20 mV / I

* PARAMETERS
* The run ends 30% past C * 20 mV / I at 0.65 pF, above the largest node of the corners.
.param tramp = 1u
.param tpre = 35u
.param iflux = 10p
.param qtest = 10f
.param dstep = 0
.param varm = 20m
.param window = 1
.param integrate = 1
.param tstop = {tint + 1.3 * 0.65p * 20m / iflux + 2 * tclk}

* FIXTURE
.include "benches/include/channel_bench.inc"
.include "benches/include/column_bench.inc"
xcal clk por_n hit t0 t1 t2 t3 t4 t5 cal_done cal_sat vbench 0 cal_logic

.control
* tstop only bounds a late hit, and the run ends at the hit.
save v(elec) v(eref) v(rst_n) v(clk) v(hit) i(viflux) i(vqtest) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(hit_late)
stop when v(hit_late) > 0.9
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata hit.dat v(elec) v(eref) v(rst_n) v(clk) v(hit) i(viflux) i(vqtest)

* TRIM
* the code that the search left, for the model bench
let last = length(time) - 1
let half = v(rst_n)[last] / 2
let low_bits = (v(t0)[last] gt half) + 2 * (v(t1)[last] gt half) + 4 * (v(t2)[last] gt half)
let trim_code = low_bits + 8 * (v(t3)[last] gt half) + 16 * (v(t4)[last] gt half) + 32 * (v(t5)[last] gt half)
print trim_code
.endc

.end
