kokil-hit whole channel, input offset before and after trim

* PARAMETERS
* Nine decisions of the untrimmed search (+-16 mV in 64 uV steps) come before por_n, and seven of
* the trimmed one (+-2 mV in 32 uV steps) after cal_done. Both nodes stay in reset, and the search
* sets V(elec) - V(eref) through vpref.
.param tramp = 1u
.param tpre = 460u
.param iflux = 0
.param qtest = 0
.param dstep = 0
.param varm = 0
.param window = 0
.param integrate = 0
.param tstop = {tpor + 15 * tclk - 5u}

* FIXTURE
.include "benches/include/channel_bench.inc"
.include "benches/include/column_bench.inc"

* The trimmed search steps 32 uV at the input. It runs at the default reltol, which gave the same
* decisions as 1e-4 in each of five runs over the corners and two seeds, at 30% less CPU.

* LOGIC AND TRIP SEARCH
* The bench's own binary search runs apart from the trim logic. A hit keeps the bit under test.
vgo go 0 pwl(0 0 {tpor - 9 * tclk} 0 {tpor - 9 * tclk + 2n} {vdd} {tpor - 5u} {vdd} {tpor - 5u + 2n} 0
+ {tpor + 8 * tclk} 0 {tpor + 8 * tclk + 2n} {vdd})
vfine fine 0 pwl(0 0 {tpor - 5u} 0 {tpor - 5u + 2n} {vdd})
xlogic clk por_n hit go fine t0 t1 t2 t3 t4 t5 cal_done cal_sat search vbench 0 offset_logic

.control
save v(elec) v(eref) v(hit) v(clk) v(por_n) v(cal_done) v(rst_n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(por_n) v(cal_done) v(rst_n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)

* DECISIONS
* Each level is read 1 us before the rising clock edge that evaluates it, and the decision
* just before the falling edge that samples it.
let half = v(por_n)[length(time) - 1] / 2
let vdiff = v(elec) - v(eref)
meas tran tpor when v(por_n)=$&half rise=1
let k = 0
while k lt 16
  if k lt 9
    set phase = untrimmed
    let tedge = tpor - 435u + 50u * k
  else
    set phase = trimmed
    let tedge = tpor + 415u + 50u * (k - 9)
  end
  let tlevel = tedge - 1u
  let tdecide = tedge + 24u
  meas tran vd find vdiff at=$&tlevel
  meas tran decision find v(hit) at=$&tdecide
  let hitbit = decision gt half
  echo "search phase=$phase vd=$&vd hit=$&hitbit"
  let k = k + 1
end
.endc

.end
