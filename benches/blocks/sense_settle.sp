kokil_sense settling of the 20 mV reference step through the reset switch

* PARAMETERS
.param vpre = 0.95
.param varm = 20m
.param tstep = 5u
.param tedge = 10n
.param window = 30u

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* PRECHARGE LEVELS
* reference buffers with 2 kOhm of output resistance
vpre_src vpre_in 0 {vpre}
vpref_src vpref_in 0 pwl(0 {vpre} {tstep} {vpre} {tstep + tedge} {vpre - varm})
rpre vpre_in vpre 2k
rpref vpref_in vpref 2k

* RESET
vrst rst_src 0 0
xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xsense elec eref vpre vpref rst_n 0 kokil_sense

* ELECTRODE AND DUMMY
xcelsub elec 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xcelpm vdd elec sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcdsub eref 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xcdpm vdd eref sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* PREAMP INPUT
xbias vbn vdd 0 kokil_bias
xpreamp elec eref outp outn vbn vdd 0 kokil_preamp

* ANALYSIS
* A 10 uV band on 0.93 V is 1e-5 of the level, so the tolerances sit well below it.
.option reltol=1e-7 vntol=1e-9
.tran 1n {tstep + window} 0 20n
.csparam tstep = {tstep}

.control
save v(eref)
run
set run = $curplot
setplot const
let t = {$run}.time
let e = {$run}.v(eref)
let last = length(t) - 1

* FINAL LEVEL
* The mean over the last 5 us is the final value. A node still moving there voids the run.
let k = last
let sum = 0
let count = 0
let tail_high = e[last]
let tail_low = e[last]
while t[k] gt t[last] - 5u
  let sum = sum + e[k]
  let count = count + 1
  if e[k] gt tail_high
    let tail_high = e[k]
  end
  if e[k] lt tail_low
    let tail_low = e[k]
  end
  let k = k - 1
end
let final = sum / count
if tail_high - tail_low gt 1u
  let drift_uv = 1e6 * (tail_high - tail_low)
  echo "eref still moves by $&drift_uv uV at the end of the window"
  quit 1
end

* SETTLING TIME
* The last sample outside the band, interpolated to the crossing of its edge.
let k = last
while abs(e[k] - final) le 10u
  let k = k - 1
end
let band = 10u
if e[k] lt final
  let band = -10u
end
let tcross = t[k] + (t[k + 1] - t[k]) * (e[k] - final - band) / (e[k] - e[k + 1])
let settle_us = 1e6 * (tcross - tstep)
let step_mv = 1e3 * (e[0] - final)

* FIGURES
echo "settle_us = $&settle_us"
echo "step_mv = $&step_mv"
.endc

.end
