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
* Preamp tail (three units), bleeder bias and the trim DAC's stack of eight units. The drains sit at 0.5 V, as
* the tail drain is held by the input pair, so only the bias moves the current.
vmeas tail1 0 0.5
vhold tail 0 0.5
xtail1 tail1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1 tail vbn stack1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 stack1 vbn stack2 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 stack2 vbn stack3 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 stack3 vbn stack4 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref5 stack4 vbn stack5 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref6 stack5 vbn stack6 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref7 stack6 vbn stack7 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref8 stack7 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleed tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP LEG COPIES
* An extracted bias has its devices renumbered, so the leg's current is read from copies of
* xmkick and xmstart outside it. Their terminals follow the bias's nodes through B sources,
* which load none of them. The copy's well is on vdd ahead of vsense, so ibias_ua stays the
* bias's own.
bcopy_vbn copy_vbn 0 v=v(vbn)
bcopy_vbp copy_vbp 0 v=v(xbias.vbp)
bcopy_kick copy_kick 0 v=v(xbias.kick)
xcopy_kick copy_kick copy_vbn copy_vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcopy_start copy_vbp copy_kick 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ANALYSIS
* Gear integration, because the trapezoidal rule leaves a sample-to-sample ringing
* of 0.6% on the tail current after the fast ramp.
.option method=gear
.tran 10n {tramp+400u} 0 0.2u

.control
save v(vdd) v(xbias.vbp) v(xbias.src) v(xbias.kick) i(vmeas) i(vsense) @m.xcopy_kick.msky130_fd_pr__pfet_01v8[id] @m.xcopy_start.msky130_fd_pr__nfet_01v8[id]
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
let startup_na = 1e9*(abs(@m.xcopy_kick.msky130_fd_pr__pfet_01v8[id][last]) + abs(@m.xcopy_start.msky130_fd_pr__nfet_01v8[id][last]))
let kick_mv = 1e3*v(xbias.kick)[last]
let vbp_v = v(xbias.vbp)[last]
let degeneration_mv = 1e3*v(xbias.src)[last]
print iref_ua ibias_ua startup_na kick_mv vbp_v degeneration_mv
.endc

.end
