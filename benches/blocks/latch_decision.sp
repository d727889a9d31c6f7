kokil_latch decision time at 0.1 mV over the preamp output range

* COMMON-MODE LEVELS
* The preamp output range follows the supply corner, so the levels are picked from vdd.
.param cmlow = {vdd < 1.7 ? 0.45 : (vdd < 1.9 ? 0.70 : 0.90)}
.param cmhigh = {vdd < 1.7 ? 0.75 : (vdd < 1.9 ? 1.00 : 1.25)}
.param cmstep = {(cmhigh - cmlow) / 3}
.param cm1 = {cmlow}
.param cm2 = {cmlow + cmstep}
.param cm3 = {cmlow + 2 * cmstep}
.param cm4 = {cmhigh}
.param dv = 50u

* SUPPLIES
vlatch vdd 0 {vdd}
vbench vbuf 0 {vdd}

* CLOCK
vclkin clkin 0 pulse(0 {vdd} 25u 1n 1n 25u 50u)
xclkbuf clkin 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2

* INPUTS
* Even cycles put inp below inn and odd cycles above, so every decision flips hit.
vinp srcp 0 pwl(0 {cm1-dv}
+ 62.5u {cm1-dv} 62.51u {cm1+dv}
+ 112.5u {cm1+dv} 112.51u {cm2-dv}
+ 162.5u {cm2-dv} 162.51u {cm2+dv}
+ 212.5u {cm2+dv} 212.51u {cm3-dv}
+ 262.5u {cm3-dv} 262.51u {cm3+dv}
+ 312.5u {cm3+dv} 312.51u {cm4-dv}
+ 362.5u {cm4-dv} 362.51u {cm4+dv})
vinn srcn 0 pwl(0 {cm1+dv}
+ 62.5u {cm1+dv} 62.51u {cm1-dv}
+ 112.5u {cm1-dv} 112.51u {cm2+dv}
+ 162.5u {cm2+dv} 162.51u {cm2-dv}
+ 212.5u {cm2-dv} 212.51u {cm3+dv}
+ 262.5u {cm3+dv} 262.51u {cm3-dv}
+ 312.5u {cm3-dv} 312.51u {cm4+dv}
+ 362.5u {cm4+dv} 362.51u {cm4-dv})

* PREAMP OUTPUT MODEL
rsp srcp inp 100k
rsn srcn inn 100k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* DEVICE UNDER TEST
xdut inp inn clk hit vdd 0 kokil_latch
xload hit 0 0 vbuf vbuf hitb sky130_fd_sc_hd__inv_1

* The SR latch has no reset input. Start it with hit low, opposite to the first decision.
.ic v(xdut.q)=0

* The default reltol lets the integration error outweigh the 0.1 mV input, so the
* decision followed the time step. Tighten it to make the input decide.
.option reltol=1e-5

.control
save v(clk) v(hit) v(inp) v(inn) v(srcp) v(srcn) v(vdd) i(vlatch)
tran 10n 425u

* THRESHOLD
meas tran supply find v(vdd) at=1u
let half = supply / 2
let unset = -1
let vdiff = v(inp) - v(inn)

* DECISIONS
let k = 0
let worst = 0
let wrong = 0
let kickmax = 0
let kickdiffmax = 0
let leakhigh = 0
let leaklow = 0
while k lt 8
  let tk = 25u + k * 50u
  let tbefore = tk - 1u
  let tkick = tk + 1u
  let tlate = tk + 24u

  * Reset both crossing times first, because a failed meas keeps the value of the cycle before.
  let tclk = unset
  meas tran tclk when v(clk)=$&half rise=1 td=$&tbefore
  let thit = unset
  meas tran thit when v(hit)=$&half cross=1 td=$&tbefore
  meas tran hitstart find v(hit) at=$&tbefore
  meas tran hitend find v(hit) at=$&tlate
  meas tran vp find v(srcp) at=$&tbefore
  meas tran vn find v(srcn) at=$&tbefore
  meas tran inpeak max v(inp) from=$&tk to=$&tkick
  meas tran diffhigh max vdiff from=$&tk to=$&tkick
  meas tran difflow min vdiff from=$&tk to=$&tkick

  let expect = vp lt vn
  let started = hitstart gt half
  let ended = hitend gt half
  let ok = (started ne expect) and (ended eq expect) and (tclk gt 0) and (thit gt tclk) and (thit lt tlate)
  let dns = (thit - tclk) * 1e9
  let level = floor(k / 2) + 1
  let cm = (vp + vn) / 2
  if expect
    set label = rise_cm
    echo "cm_v_$&level = $&cm"
  else
    set label = fall_cm
  end
  if ok
    echo "decision_ns_$label$&level = $&dns"
    if dns gt worst
      let worst = dns
    end
  else
    echo "decision failed in cycle $&k"
    let wrong = wrong + 1
  end

  let kick = inpeak - vp
  if kick gt kickmax
    let kickmax = kick
  end
  let kickdiff = abs(diffhigh - vp + vn)
  if abs(difflow - vp + vn) gt kickdiff
    let kickdiff = abs(difflow - vp + vn)
  end
  if kickdiff gt kickdiffmax
    let kickdiffmax = kickdiff
  end

  * held phases, once the nodes have settled
  let thighstart = tk + 15u
  let tlowstart = tk + 27u
  let tlowend = tk + 37u
  meas tran ihigh avg i(vlatch) from=$&thighstart to=$&tlate
  meas tran ilow avg i(vlatch) from=$&tlowstart to=$&tlowend
  if abs(ihigh) gt leakhigh
    let leakhigh = abs(ihigh)
  end
  if abs(ilow) gt leaklow
    let leaklow = abs(ilow)
  end
  let k = k + 1
end

* EIGHT WHOLE PERIODS
meas tran iavg avg i(vlatch) from=24u to=424u

* FIGURES
let ivdd_na = -iavg * 1e9
let leak_high_na = leakhigh * 1e9
let leak_low_na = leaklow * 1e9
let leak_na = leak_high_na
if leak_low_na gt leak_na
  let leak_na = leak_low_na
end
let kickback_mv = kickmax * 1e3
let kickback_diff_mv = kickdiffmax * 1e3
echo "decision_ns_worst = $&worst"
echo "wrong_decisions = $&wrong"
echo "ivdd_na = $&ivdd_na"
echo "leak_high_na = $&leak_high_na"
echo "leak_low_na = $&leak_low_na"
echo "leak_na = $&leak_na"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
.endc

.end
