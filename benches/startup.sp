kokil_bias start-up from a supply ramp

* PARAMETERS
.param tramp=1e-6

* SUPPLY
vramp ramp 0 pwl(0 0 {tramp} {vdd})
rsource ramp vdd 10
vsense vdd vdd_bias 0

* DUT
xbias vbn vdd_bias 0 kokil_bias

* LOADS
* Preamp tail (three units) and trim DAC reference. The drains sit at 0.5 V, as
* the tail drain is held by the input pair, so only the bias moves the current.
vmeas tail1 0 0.5
vhold tail 0 0.5
xtail1 tail1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ANALYSIS
* Gear integration, because the trapezoidal rule leaves a sample-to-sample ringing
* of 0.6% on the tail current after the fast ramp.
.option method=gear
.tran 10n {tramp+400u} 0 0.2u

.control
save v(vdd) i(vmeas) i(vsense) @m.xbias.xmkick.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
run
rusage time

* SETTLING DATA
set wr_singlescale
set wr_vecnames
let iref = -i(vmeas)
wrdata startup.dat v(vdd) iref

* END VALUES
let last = length(time) - 1
let iref_ua = 1e6*iref[last]
let ibias_ua = 1e6*i(vsense)[last]
let startup_na = 1e9*(abs(@m.xbias.xmkick.msky130_fd_pr__pfet_01v8[id][last]) + abs(@m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id][last]))
print iref_ua ibias_ua startup_na
.endc

.end
