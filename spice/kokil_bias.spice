.subckt kokil_bias vbn vdd vss

* REFERENCE DIODE
* The same W=2 L=4 unit as the preamp tail, so every unit on vbn copies its 1 uA.
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* K = 8 BRANCH
* eight repeated reference units, which keeps R short and the pair offset small against
* 93 mV of dVgs at tt (startup bench, extracted bias)
xm2a vbp vbn src vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b vbp vbn src vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c vbp vbn src vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d vbp vbn src vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2e vbp vbn src vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2f vbp vbn src vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2g vbp vbn src vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2h vbp vbn src vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEGENERATION
* two equal segments, about 92 kOhm in all at tt, for 1.00 uA (0.82 uA at ss_cold,
* 1.30 uA at ff_hot, startup bench, extracted bias)
xr1 src mid vss sky130_fd_pr__res_high_po w=0.35 l=45.5
xr2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=45.5

* PMOS MIRROR
* long for line rejection, W=4 to hold vbp at 0.41 V at ss_cold for the K branch (startup
* bench, extracted bias)
xm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* xmkick is fed from vbp, not vdd. Once the loop runs, vbp - vbn stays below its
* threshold at every corner, so the leg draws leakage only and has no standing current.
* xmkick: narrow and long, it only charges the gate of xmstart
xmkick kick vbn vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xmsense: much stronger than xmkick, so kick falls as soon as vbn rises
xmsense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xmstart: small, to limit the surge on vbp and the overshoot of vbn
xmstart vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kokil_bias
