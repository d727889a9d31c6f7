kokil_latch decision time at 0.1 mV over the preamp output range, from the preamp output resistance

* PARAMETERS
* cmlow, cmhigh and rsource are placeholders. The control block sets them from the
* preamp operating points at the end codes before the transient.
.param vcm = 0.95
.param dv = 50u
.param cmlow = 0.8
.param cmhigh = 0.9
.param rsource = 270k
.param cmstep = {(cmhigh - cmlow) / 3}
.param cm1 = {cmlow}
.param cm2 = {cmlow + cmstep}
.param cm3 = {cmlow + 2 * cmstep}
.param cm4 = {cmhigh}

* SUPPLIES
vlatch vdd 0 {vdd}
vpreamp vdda 0 {vdd}
vbench vbuf 0 {vdd}

* PREAMP AT THE END CODES
* The preamp sits on its real bias and trim DAC with both inputs at vcm. It only sets
* the levels and the source resistance, and is not connected to the latch.
xbias vbn vdda 0 kokil_bias
vpre pre 0 {vcm}
xpreamp pre pre outp outn vbn vdda 0 kokil_preamp
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
* th follows the bits at the end codes, which gives the widest outputs that the latch sees:
* code 0 during the search, code 63 after it.
vth th 0 0
xtrim t0 t1 t2 t3 t4 t5 th outp outn vbn vdda 0 kokil_trimdac
itestp 0 outp 0
itestn 0 outn 0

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
* the measured output resistance and the preamp's own 0.29 pF output capacitor
rsp srcp inp {rsource}
rsn srcn inn {rsource}
xcop inp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcon inn 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* DEVICE UNDER TEST
xdut inp inn clk hit vdd 0 kokil_latch
xload hit 0 0 vbuf vbuf hitb sky130_fd_sc_hd__inv_1

* The SR latch has no reset input. Start it with hit low, opposite to the first decision.
.ic v(xdut.q)=0

* The default reltol lets the integration error outweigh the 0.1 mV input, so the
* decision followed the time step. Tighten it to make the input decide. No node floats here,
* and with the project's gmin of 1e-15 every operating point at ss_cold fell back to a
* transient one once the DAC had its half-step cell, so this bench takes 1e-12.
.option reltol=1e-5 gmin=1e-12

.control
save v(vdd) v(outp) v(outn)

* Each op opens a new plot and hides the vectors of the last one, so the
* results are kept in the constants plot and each op is read by plot name.
op
set run = $curplot
setplot const
let supply = {$run}.v(vdd)
let itest = 10n

* PREAMP LEVELS AND OUTPUT RESISTANCE
* outp and outn at codes 0 and 63, each also with itest pushed into it alone
let levels = vector(4)
let routs = vector(4)
let index = 0
foreach code 0 63
  let level = supply * $code / 63
  alter vt0 dc = level
  alter vt1 dc = level
  alter vt2 dc = level
  alter vt3 dc = level
  alter vt4 dc = level
  alter vt5 dc = level
  alter vth dc = level
  alter itestp dc = 0
  alter itestn dc = 0
  op
  set run = $curplot
  setplot const
  let outp_v = {$run}.v(outp)
  let outn_v = {$run}.v(outn)
  alter itestp dc = itest
  op
  set run = $curplot
  setplot const
  let outp_rout = ({$run}.v(outp) - outp_v) / itest
  alter itestp dc = 0
  alter itestn dc = itest
  op
  set run = $curplot
  setplot const
  let outn_rout = ({$run}.v(outn) - outn_v) / itest
  let levels[index] = outp_v
  let levels[index + 1] = outn_v
  let routs[index] = outp_rout
  let routs[index + 1] = outn_rout
  let index = index + 2
end

* The preamp and the DAC are symmetric, so code 63 must mirror code 0. An operating
* point that fell back to a transient one would break that, and voids the run.
if abs(levels[0] - levels[3]) gt 1m or abs(routs[0] - routs[3]) gt 1k
  echo "the end codes do not mirror each other: $&levels V, $&routs Ohm"
  quit 1
end

let cmlow = vecmin(levels)
let cmhigh = vecmax(levels)
let rsource = vecmax(routs)
let rsource_low = vecmin(routs)
let preamp_low_v = cmlow
let preamp_high_v = cmhigh
let rsource_kohm = rsource / 1e3
let rsource_low_kohm = rsource_low / 1e3
echo "preamp_low_v = $&preamp_low_v"
echo "preamp_high_v = $&preamp_high_v"
echo "rsource_kohm = $&rsource_kohm"
echo "rsource_low_kohm = $&rsource_low_kohm"

* LATCH TRANSIENT
* The largest resistance of the four drives both inputs, which is the slowest
* recovery from kickback.
alterparam cmlow = $&cmlow
alterparam cmhigh = $&cmhigh
alterparam rsource = $&rsource
reset
save v(clk) v(hit) v(inp) v(inn) v(srcp) v(srcn) v(vdd) i(vlatch)

* The preamp rides along in the transient, so the largest step is 100 ns to keep the
* run short. Decisions, their times and kickback agreed with 10 ns steps within
* 0.01 ns and 0.01 mV at ss_1v62_0c and ff_rc_high.
tran 10n 425u 0 100n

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
  meas tran vp find v(inp) at=$&tbefore
  meas tran vn find v(inn) at=$&tbefore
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
