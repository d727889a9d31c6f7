kokil_trimdac transfer over the 64 codes, alone and on the preamp outputs of the core

* PARAMETERS
.param vcm = 0.95

* SUPPLIES
vdd vdd 0 {vdd}

* TRIM
* One transient steps the code once a window, from 0 to 63, and the window after them holds code
* 32 again with th high. Each op of a code alone fell back to a transient op at ss_cold on the
* extracted core and returned unsettled levels.
.param tfirst = 20u
.param twin = 10u
.param tedge = 10n
.param tstop = {tfirst + 65 * twin}
vt0 t0 0 pulse(0 {vdd} {tfirst + twin} {tedge} {tedge} {twin - tedge} {2 * twin})
vt1 t1 0 pulse(0 {vdd} {tfirst + 2 * twin} {tedge} {tedge} {2 * twin - tedge} {4 * twin})
vt2 t2 0 pulse(0 {vdd} {tfirst + 4 * twin} {tedge} {tedge} {4 * twin - tedge} {8 * twin})
vt3 t3 0 pulse(0 {vdd} {tfirst + 8 * twin} {tedge} {tedge} {8 * twin - tedge} {16 * twin})
vt4 t4 0 pulse(0 {vdd} {tfirst + 16 * twin} {tedge} {tedge} {16 * twin - tedge} {32 * twin})
vt5 t5 0 pwl(0 0 {tfirst + 32 * twin} 0 {tfirst + 32 * twin + tedge} {vdd})
* th low, as during the search, until the last window
vth th 0 pwl(0 0 {tfirst + 64 * twin} 0 {tfirst + 64 * twin + tedge} {vdd})

* DAC ALONE
* The DAC sinks from the loads of a preamp with both inputs at vcm. The two zero-volt sources
* read the current that each output sinks.
xbias_dac vbn_dac vdd 0 kokil_bias
vinp inp 0 {vcm}
vinn inn 0 {vcm}
xpreamp inp inn outp outn vbn_dac vdd 0 kokil_preamp
vsinkp outp ioutp 0
vsinkn outn ioutn 0
xtrim t0 t1 t2 t3 t4 t5 th ioutp ioutn vbn_dac vdd 0 kokil_trimdac

* CORE
* Both nodes sit in reset on vcm, the latch waits with clk low, and the column's clocks lines,
* which only pass the core, are held low. The preamp outputs are read inside the core, where
* the drawing labels them, so that the extracted netlist and a layout fault keep their names.
.include "spice/kokil_core.spice"
xbias vbn vdd 0 kokil_bias
vpre vpre 0 {vcm}
vpref vpref 0 {vcm}
vrst rst_n 0 0
vclk clk 0 0
xcore elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 th hit vbn vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 kokil_core

* One code step is near 14 nA and 4 mV at the outputs, so the tolerances sit below a thousandth
* of either. Gear integration keeps the trapezoidal rule's ringing out of the currents that the
* ammeters read.
.option reltol=1e-5 vntol=1e-8 method=gear
.tran 50n {tstop} 0 1u
.csparam tfirst = {tfirst}
.csparam twin = {twin}

.control
save i(vsinkp) i(vsinkn) v(xcore.outp) v(xcore.outn)
run

* CODES
* Each window is read 0.5 us before its end.
let idiff = vector(65)
let vdiff = vector(65)
let code = 0
while code lt 65
  let tread = tfirst + (code + 1) * twin - 0.5u
  meas tran sinkp find i(vsinkp) at=$&tread
  meas tran sinkn find i(vsinkn) at=$&tread
  meas tran levelp find v(xcore.outp) at=$&tread
  meas tran leveln find v(xcore.outn) at=$&tread
  let idiff[code] = sinkp - sinkn
  let vdiff[code] = levelp - leveln
  if code lt 64
    let idiff_na = 1e9 * idiff[code]
    let vdiff_mv = 1e3 * vdiff[code]
    set index = "$&code"
    echo "code{$index}_idiff_na = $&idiff_na"
    echo "code{$index}_vdiff_mv = $&vdiff_mv"
  end
  let code = code + 1
end

* LINEARITY
* The step is the mean one between the end codes, and INL is taken from that line, for the
* DAC's current alone and for the core's output.
let lsb = (idiff[63] - idiff[0]) / 63
let out_lsb = (vdiff[63] - vdiff[0]) / 63
let dnl_lsb_max = 0
let inl_lsb_max = 0
let out_dnl_lsb_max = 0
let out_inl_lsb_max = 0
let monotonic = 1
let out_monotonic = 1
let code = 0
while code lt 64
  let inl = abs((idiff[code] - idiff[0] - code * lsb) / lsb)
  if inl gt inl_lsb_max
    let inl_lsb_max = inl
  end
  let inl = abs((vdiff[code] - vdiff[0] - code * out_lsb) / out_lsb)
  if inl gt out_inl_lsb_max
    let out_inl_lsb_max = inl
  end
  if code gt 0
    let step = idiff[code] - idiff[code - 1]
    if step le 0
      let monotonic = 0
    end
    let dnl = abs(step / lsb - 1)
    if dnl gt dnl_lsb_max
      let dnl_lsb_max = dnl
    end
    let step = (vdiff[code] - vdiff[code - 1]) / out_lsb
    if step le 0
      let out_monotonic = 0
    end
    let dnl = abs(step - 1)
    if dnl gt out_dnl_lsb_max
      let out_dnl_lsb_max = dnl
    end
  end
  let code = code + 1
end
let lsb_na = 1e9 * lsb
let out_lsb_mv = 1e3 * out_lsb

* HALF STEP
* th high at code 32 in the last window, against the mean step of the core's output from
* code 24 to 40. The loads bow the output's transfer by 1% there, so the step near code 32 is used
* and not the line through the end codes. A DAC that steers the wrong way turns the code step
* against the half step, and the figure negative.
let mid_lsb = (vdiff[40] - vdiff[24]) / 16
let half_step_lsb = (vdiff[64] - vdiff[32]) / mid_lsb
let dac_half_step_lsb = (idiff[64] - idiff[32]) / lsb

* FIGURES
echo "lsb_na = $&lsb_na"
echo "dnl_lsb_max = $&dnl_lsb_max"
echo "inl_lsb_max = $&inl_lsb_max"
echo "monotonic = $&monotonic"
echo "dac_half_step_lsb = $&dac_half_step_lsb"
echo "out_lsb_mv = $&out_lsb_mv"
echo "out_dnl_lsb_max = $&out_dnl_lsb_max"
echo "out_inl_lsb_max = $&out_inl_lsb_max"
echo "out_monotonic = $&out_monotonic"
echo "half_step_lsb = $&half_step_lsb"
rusage time
.endc

.end
