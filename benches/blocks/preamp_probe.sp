kokil_preamp operating points, gain and trim step with its real bias, trim and latch

* PARAMETERS
.param vcm = 0.95
.param tclk = 50u

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* BIAS
xbias vbn vdd 0 kokil_bias

* INPUTS
* The two precharge levels reach the pair through their 2 kOhm buffers and the
* closed reset switches, as they do during calibration.
vpre_src vpre_in 0 {vcm}
vpref_src vpref_in 0 {vcm}
rpre vpre_in vpre 2k
rpref vpref_in vpref 2k
vrst rst_src 0 0
xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xsense inp inn vpre vpref rst_n 0 kokil_sense

* DEVICE UNDER TEST
xpreamp inp inn outp outn vbn vdd 0 kokil_preamp

* TRIM
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
* th low, as during the search
vth th 0 0
xtrim t0 t1 t2 t3 t4 t5 th outp outn vbn vdd 0 kokil_trimdac

* OUTPUT RESISTANCE
itestp 0 outp 0
itestn 0 outn 0
iacp 0 outp dc 0 ac 1

* LATCH
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xlatch outp outn clk hit vdd 0 kokil_latch
xhitload hit 0 0 vbench vbench hitb sky130_fd_sc_hd__inv_1

* The trim search below resolves microvolts at the outputs, which the default
* tolerances would leave to the solver.
.option reltol=1e-5 vntol=1e-8

.control
save v(vdd) v(vpre_in) v(outp) v(outn) v(xpreamp.tail)
save @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[id] @m.xpreamp.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xpreamp.xmp1a.msky130_fd_pr__pfet_01v8[id] @m.xpreamp.xmp1b.msky130_fd_pr__pfet_01v8[id]
save @m.xtrim.xmr0a.msky130_fd_pr__nfet_01v8[id] @m.xtrim.xu0_0.xms.msky130_fd_pr__nfet_01v8[id]

* Each analysis opens a new plot and hides the vectors of the last one, so the
* figures are kept in the constants plot and each result is read by plot name.
op
set run = $curplot
setplot const
let supply = {$run}.v(vdd)
let vcm = {$run}.v(vpre_in)

* GAIN
* Code 32 is where the search starts, one unit off balance.
alter vt5 dc = supply
alter vpre_src dc = vcm + 0.25m
alter vpref_src dc = vcm - 0.25m
op
set run = $curplot
setplot const
let high = {$run}.v(outp) - {$run}.v(outn)
alter vpre_src dc = vcm - 0.25m
alter vpref_src dc = vcm + 0.25m
op
set run = $curplot
setplot const
let low = {$run}.v(outp) - {$run}.v(outn)
let gain = (high - low) / 1m

* BRANCH CURRENTS AT CODE 32
alter vpre_src dc = vcm
alter vpref_src dc = vcm
op
set run = $curplot
setplot const
let pair_ua = 1e6 * {$run}.@m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[id]
let diode_ua = 1e6 * {$run}.@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let bleeder_ua = 1e6 * ({$run}.@m.xpreamp.xmp1a.msky130_fd_pr__pfet_01v8[id] + {$run}.@m.xpreamp.xmp1b.msky130_fd_pr__pfet_01v8[id])
let dac_reference_na = 1e9 * {$run}.@m.xtrim.xmr0a.msky130_fd_pr__nfet_01v8[id]
let dac_unit_na = 1e9 * {$run}.@m.xtrim.xu0_0.xms.msky130_fd_pr__nfet_01v8[id]

* OUTPUT POLE
* A unit AC current into outp reads its impedance, and the pole is where it falls by 3 dB.
ac dec 50 1k 100meg
set run = $curplot
let zlevel = vm(outp)[0] / sqrt(2)
meas ac pole_hz when vm(outp)=$&zlevel fall=1
setplot const
let pole_mhz = {$run}.pole_hz / 1e6

* NULL AT EACH END CODE
* A secant search finds the input difference that brings the outputs level.
let null = vector(2)
let index = 0
foreach code 0 63
  let level = supply * $code / 63
  alter vt0 dc = level
  alter vt1 dc = level
  alter vt2 dc = level
  alter vt3 dc = level
  alter vt4 dc = level
  alter vt5 dc = level
  alter vpre_src dc = vcm
  alter vpref_src dc = vcm
  op
  set run = $curplot
  setplot const
  let vdlast = 0
  let errlast = {$run}.v(outp) - {$run}.v(outn)
  let vdnext = -errlast / gain
  let step = 0
  while step lt 6
    alter vpre_src dc = vcm + vdnext / 2
    alter vpref_src dc = vcm - vdnext / 2
    op
    set run = $curplot
    setplot const
    let err = {$run}.v(outp) - {$run}.v(outn)
    let slope = gain
    if abs(err - errlast) gt 1e-12
      let slope = (err - errlast) / (vdnext - vdlast)
    end
    let vdlast = vdnext
    let errlast = err
    let vdnext = vdlast - err / slope
    let step = step + 1
  end
  if abs(errlast) gt 1u
    echo "null search at code $code left $&errlast V at the outputs"
    quit 1
  end
  let null[index] = vdlast
  let index = index + 1
end
let lsb_mv = 1e3 * (null[1] - null[0]) / 63
let range_mv = 1e3 * (null[1] - null[0]) / 2

* OUTPUT RESISTANCE AT EACH END CODE
* A small current pushed into one output at a time, both inputs at vcm
let itest = 10n
alter vpre_src dc = vcm
alter vpref_src dc = vcm
foreach code 0 63
  let level = supply * $code / 63
  alter vt0 dc = level
  alter vt1 dc = level
  alter vt2 dc = level
  alter vt3 dc = level
  alter vt4 dc = level
  alter vt5 dc = level
  op
  set run = $curplot
  setplot const
  let outp_v = {$run}.v(outp)
  let outn_v = {$run}.v(outn)
  alter itestp dc = itest
  op
  set run = $curplot
  setplot const
  let outp_rout_kohm = ({$run}.v(outp) - outp_v) / itest / 1e3
  alter itestp dc = 0
  alter itestn dc = itest
  op
  set run = $curplot
  setplot const
  let outn_rout_kohm = ({$run}.v(outn) - outn_v) / itest / 1e3
  alter itestn dc = 0
  echo "code{$code}_outp_rout_kohm = $&outp_rout_kohm"
  echo "code{$code}_outn_rout_kohm = $&outn_rout_kohm"
end

* CLOCKED OPERATING POINTS
* Each end code runs with both inputs at vcm and the latch clocked. The levels are
* read at the end of the third reset phase, once the kick of the last edge has died out.
option reltol=1e-4 vntol=1e-6
alter vpre_src dc = vcm
alter vpref_src dc = vcm
let pair_vds_min_mv = 1e3
let tail_vds_min_mv = 1e3
foreach code 0 63
  let level = supply * $code / 63
  alter vt0 dc = level
  alter vt1 dc = level
  alter vt2 dc = level
  alter vt3 dc = level
  alter vt4 dc = level
  alter vt5 dc = level
  tran 1u 124.5u
  set run = $curplot
  setplot const
  let last = length({$run}.time) - 1
  let outp_v = {$run}.v(outp)[last]
  let outn_v = {$run}.v(outn)[last]
  let tail_v = {$run}.v(xpreamp.tail)[last]
  let tail_vds_mv = 1e3 * tail_v
  let pair_inp_vds_mv = 1e3 * (outn_v - tail_v)
  let pair_inn_vds_mv = 1e3 * (outp_v - tail_v)
  echo "code{$code}_outp_v = $&outp_v"
  echo "code{$code}_outn_v = $&outn_v"
  echo "code{$code}_pair_inp_vds_mv = $&pair_inp_vds_mv"
  echo "code{$code}_pair_inn_vds_mv = $&pair_inn_vds_mv"
  echo "code{$code}_tail_vds_mv = $&tail_vds_mv"
  if pair_inp_vds_mv lt pair_vds_min_mv
    let pair_vds_min_mv = pair_inp_vds_mv
  end
  if pair_inn_vds_mv lt pair_vds_min_mv
    let pair_vds_min_mv = pair_inn_vds_mv
  end
  if tail_vds_mv lt tail_vds_min_mv
    let tail_vds_min_mv = tail_vds_mv
  end
end

* FIGURES
echo "gain = $&gain"
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
echo "pair_vds_min_mv = $&pair_vds_min_mv"
echo "tail_vds_min_mv = $&tail_vds_min_mv"
echo "pair_ua = $&pair_ua"
echo "diode_ua = $&diode_ua"
echo "bleeder_ua = $&bleeder_ua"
echo "dac_reference_na = $&dac_reference_na"
echo "dac_unit_na = $&dac_unit_na"
echo "pole_mhz = $&pole_mhz"
.endc

.end
