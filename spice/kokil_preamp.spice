* kokil_preamp: NMOS pair with lvt diode loads and bleeders

.subckt kokil_preamp inp inn outp outn vbn vdd vss

* INPUT PAIR
* 8 x 1 um (8 um2) for 1.2 mV sigma, moderate inversion at 1.48 uA each at tt
* (1.21 uA at ss_cold, 1.93 uA at ff_hot, preamp_probe bench, make blocks)
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAIL
* three copies of the reference unit on vbn (1.00 uA at tt, 0.82 uA at ss_cold, startup
* bench, extracted bias)
xmt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DIODE LOADS
* lvt so the outputs stay above the pair's source at ss_cold (pair Vds 233 mV or more);
* long and narrow for low gm, so the gain is 8.97 at tt, 8.07 at ss_cold and 10.0 at ff_hot
* (preamp_probe bench, make blocks)
xm3 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLEEDER BIAS
* half of the reference current sets the bleeder gate
xmb0 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLEEDERS
* two copies a side carry 0.88 uA at tt (0.67 uA at ss_cold, 1.23 uA at ff_hot), and the
* diode keeps 0.83 uA of the branch at tt (preamp_probe bench, make blocks)
xmp1a outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1b outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2a outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2b outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT POLE
* 0.29 pF each puts the pole at 1.35 MHz at tt (1.18 MHz at ss_cold, preamp_probe bench,
* make blocks), which limits the preamp's noise bandwidth
xco1 outp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xco2 outn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* NEUTRALISATION
* Each input couples to the output that falls with it, which cancels the pull of
* Cgd and Cgs of the other device on the floating eref as elec falls. With the core's
* wiring under the plate, 5.8 fF leaves +0.35% of the fall of elec on eref at tt, -0.27% at
* ss_cold and +1.23% at ff_hot (hit bench at 2 pA, extracted channel, CI run of fdfab95).
xcn1 inp outp sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xcn2 inn outn sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

.ends kokil_preamp
