kokil_trimdac transfer over the 64 codes, alone and on the preamp outputs of the core

* PARAMETERS
.param vcm = 0.95

* SUPPLIES
vdd vdd 0 {vdd}

* TRIM
* One set of bits drives the DAC alone and the core.
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
* th low, as during the search
vth th 0 0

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
* of either. With reltol at 1e-6 the core's operating points fall back to gmin stepping and to a
* transient op, which moved some codes of the DAC alone by several steps.
.option reltol=1e-5 vntol=1e-8

.control
save v(vdd) i(vsinkp) i(vsinkn) v(xcore.outp) v(xcore.outn)

* Each op opens a new plot and hides the vectors of the last one, so the
* results are kept in the constants plot and each op is read by plot name.
op
set run = $curplot
setplot const
let supply = {$run}.v(vdd)

* CODES
let idiff = vector(64)
let vdiff = vector(64)
let code = 0
while code lt 64
  alter vt0 dc = supply * (code % 2)
  alter vt1 dc = supply * (floor(code / 2) % 2)
  alter vt2 dc = supply * (floor(code / 4) % 2)
  alter vt3 dc = supply * (floor(code / 8) % 2)
  alter vt4 dc = supply * (floor(code / 16) % 2)
  alter vt5 dc = supply * (floor(code / 32) % 2)
  op
  set run = $curplot
  setplot const
  let idiff[code] = {$run}.i(vsinkp) - {$run}.i(vsinkn)
  let vdiff[code] = {$run}.v(xcore.outp) - {$run}.v(xcore.outn)
  let idiff_na = 1e9 * idiff[code]
  let vdiff_mv = 1e3 * vdiff[code]
  set index = "$&code"
  echo "code{$index}_idiff_na = $&idiff_na"
  echo "code{$index}_vdiff_mv = $&vdiff_mv"
  destroy $run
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
* th high at code 32, as after the search, against the mean step of the core's output from code
* 24 to 40. The loads bow the output's transfer by 1% there, so the step near code 32 is used and
* not the line through the end codes. A DAC that steers the wrong way turns the code step
* against the half step, and the figure negative.
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = supply
alter vth dc = supply
op
set run = $curplot
setplot const
let mid_lsb = (vdiff[40] - vdiff[24]) / 16
let half_step_lsb = ({$run}.v(xcore.outp) - {$run}.v(xcore.outn) - vdiff[32]) / mid_lsb
let dac_half_step_lsb = ({$run}.i(vsinkp) - {$run}.i(vsinkn) - idiff[32]) / lsb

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
