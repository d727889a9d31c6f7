kokil_latch input pair noise while it integrates, and the length of its integration

* benches/noise.py places the corner header, the cells and the parameters cmp, cmn (the
* preamp output levels) and rout (the preamp output resistance) after the title line.

* ngspice refuses .noise under KLU, so the Sparse solver is chosen here and the command
* checks the log for it.
.option sparse

* PARAMETERS
* The held drains sit low in the swing of the integration, where the pair is saturated.
.param hold = {0.1 * vdd}

* SUPPLIES
vdd vdd 0 {vdd}

* HELD LATCH
* Until regeneration starts, the latch integrates the difference of the pair's drain currents
* on its inner nodes, so the pair's drain noise over that window is its input noise. Noise that
* enters later is divided by the gain built up by then, and is left out.
* clk is high, so the tail is on and the reset devices are off, as just after the clock edge.
* dip and din are inner nets of the latch. A top-level node with the expanded name is that
* net, so two sources hold them and the current-controlled sources turn the current of each
* into a noiseless output voltage (1 V per A).
vinp inp 0 dc {cmp} ac 1
vinn inn 0 dc {cmn}
vclkh clkh_src 0 {vdd}
xbclkh clkh_src 0 0 vdd vdd clkh sky130_fd_sc_hd__buf_2
xheld inp inn clkh hith vdd 0 kokil_latch
xloadh hith 0 0 vdd vdd hithb sky130_fd_sc_hd__inv_1
vdip xheld.dip 0 {hold}
vdin xheld.din 0 {hold}
hsensep sensep 0 vdip 1
hsensen sensen 0 vdin 1

* CLOCKED LATCH
* The same inputs reach it through the preamp output resistance and output capacitor,
* and clk rises at 2 ns through a kit buffer.
vsrcp srcp 0 {cmp}
vsrcn srcn 0 {cmn}
rsp srcp cinp {rout}
rsn srcn cinn {rout}
xcop cinp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcon cinn 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 20n 40n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xclocked cinp cinn clk hit vdd 0 kokil_latch
xload hit 0 0 vdd vdd hitb sky130_fd_sc_hd__inv_1

* The SR latch has no reset input, so it starts from a defined state.
.ic v(xclocked.q)=0

.control
set sqrnoise

* OPERATING POINT
op
let pair_vds = abs(@m.xheld.xminp.msky130_fd_pr__pfet_01v8_lvt[vds])
let pair_vdsat = abs(@m.xheld.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pairn_vds = abs(@m.xheld.xminn.msky130_fd_pr__pfet_01v8_lvt[vds])
let pairn_vdsat = abs(@m.xheld.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_gm = @m.xheld.xminp.msky130_fd_pr__pfet_01v8_lvt[gm]
let pair_id = abs(@m.xheld.xminp.msky130_fd_pr__pfet_01v8_lvt[id])
let vthn = @m.xclocked.xmcnp.msky130_fd_pr__nfet_01v8[vth]
echo "result pair_vds = $&pair_vds"
echo "result pair_vdsat = $&pair_vdsat"
echo "result pairn_vds = $&pairn_vds"
echo "result pairn_vdsat = $&pairn_vdsat"
echo "result pair_gm = $&pair_gm"
echo "result pair_id = $&pair_id"
echo "result vthn = $&vthn"

* DRAIN CURRENT NOISE
* up to 100 GHz, far above the integration's own bandwidth
noise v(sensep, sensen) vinp dec 20 100 100g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata latch_spectrum.txt onoise_spectrum inoise_spectrum
setplot noise2
print all > latch_contributions.txt

* INTEGRATION
* From clk rising through vdd/2 at the latch to the outputs' mean reaching the threshold
* of the cross-coupled NMOS, where regeneration takes over.
tran 2p 12n
let half = v(vdd)[0] / 2
let threshold = op1.vthn
let outmean = (v(xclocked.outp) + v(xclocked.outn)) / 2
let tclk = -1
let tregen = -1
meas tran tclk when v(clk)=$&half rise=1
meas tran tregen when outmean=$&threshold rise=1
let window = tregen - tclk
echo "result tclk = $&tclk"
echo "result tregen = $&tregen"
echo "result window = $&window"
.endc

.end
