kokil_trimdac transfer over the 64 codes into the preamp loads

* PARAMETERS
.param vcm = 0.95

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
xbias vbn vdd 0 kokil_bias

* PREAMP LOADS
vinp inp 0 {vcm}
vinn inn 0 {vcm}
xpreamp inp inn outp outn vbn vdd 0 kokil_preamp

* DEVICE UNDER TEST
* The two zero-volt sources read the current that each output sinks from its load.
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
* th low, as during the search
vth th 0 0
vsinkp outp ioutp 0
vsinkn outn ioutn 0
xtrim t0 t1 t2 t3 t4 t5 th ioutp ioutn vbn vdd 0 kokil_trimdac

* One code step is near 16 nA, so the current tolerance sits far below a
* thousandth of it.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
save v(vdd) i(vsinkp) i(vsinkn)

* Each op opens a new plot and hides the vectors of the last one, so the
* results are kept in the constants plot and each op is read by plot name.
op
set run = $curplot
setplot const
let supply = {$run}.v(vdd)

* CODES
let idiff = vector(64)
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
  let idiff_na = 1e9 * idiff[code]
  set index = "$&code"
  echo "code{$index}_idiff_na = $&idiff_na"
  destroy $run
  let code = code + 1
end

* LINEARITY
* The LSB is the mean step between the end codes, and INL is taken from that line.
let lsb = (idiff[63] - idiff[0]) / 63
let dnl_lsb_max = 0
let inl_lsb_max = 0
let monotonic = 1
let code = 0
while code lt 64
  let inl = abs(idiff[code] - idiff[0] - code * lsb) / lsb
  if inl gt inl_lsb_max
    let inl_lsb_max = inl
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
  end
  let code = code + 1
end
let lsb_na = 1e9 * lsb

* HALF STEP
* th high at code 32, as after the search, in code steps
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
let half_step_lsb = ({$run}.i(vsinkp) - {$run}.i(vsinkn) - idiff[32]) / lsb

* FIGURES
echo "lsb_na = $&lsb_na"
echo "dnl_lsb_max = $&dnl_lsb_max"
echo "inl_lsb_max = $&inl_lsb_max"
echo "monotonic = $&monotonic"
echo "half_step_lsb = $&half_step_lsb"
rusage time
.endc

.end
