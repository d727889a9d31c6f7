* kokil_trimdac: 6-bit offset-binary current trim into the preamp loads

.subckt kokil_trimdac_unit ioutp ioutn bit bitb vgu vss
* 6 um2 source for matching at 7.2 nA at tt (preamp_probe bench, make blocks); the switches steer it
* to one side or the other
xms src vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp ioutp bit src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn ioutn bitb src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kokil_trimdac_unit

.subckt kokil_trimdac t0 t1 t2 t3 t4 t5 th ioutp ioutn vbn vdd vss

* UNIT REFERENCE
* A series stack of eight of the tail's own 2 x 4 um units carries 111 nA at tt, so the
* unit current tracks the pair current. The PMOS mirror copies it 1:1 into a diode of
* 16 unit sources. The code step is 0.436 mV at tt, 0.398 mV at ss_cold and 0.489 mV at
* ff_hot (preamp_probe bench, make blocks).
xmr0a pref vbn ref1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0b ref1 vbn ref2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0c ref2 vbn ref3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0d ref3 vbn ref4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0e ref4 vbn ref5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0f ref5 vbn ref6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0g ref6 vbn ref7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0h ref7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 vgu pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd0 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd5 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd6 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd7 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd8 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd9 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd10 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd11 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd12 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd13 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd14 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd15 vgu vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPLEMENTS
xmin0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip0 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip3 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin4 t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip4 t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin5 t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip5 t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HALF STEP
* The search ends on the last code whose offset is not negative, which leaves the residual
* between 0 and one step. th follows cal_done and then moves half a unit to ioutp, which
* centres the residual about zero (-0.080 mV at code 31 with th high, offset run of the model
* bench without mismatch, extracted channel, tt, CI run of fdfab95). Two unit
* sources in series carry about half a unit.
xhs1 hmid vgu vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhs2 hsrc vgu hmid vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp ioutp th hsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn ioutn thb hsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminh thb th vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiph thb th vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CELL 0
xu0_0 ioutp ioutn t0 t0b vgu vss kokil_trimdac_unit

* CELL 1
xu1_0 ioutp ioutn t1 t1b vgu vss kokil_trimdac_unit
xu1_1 ioutp ioutn t1 t1b vgu vss kokil_trimdac_unit

* CELL 2
xu2_0 ioutp ioutn t2 t2b vgu vss kokil_trimdac_unit
xu2_1 ioutp ioutn t2 t2b vgu vss kokil_trimdac_unit
xu2_2 ioutp ioutn t2 t2b vgu vss kokil_trimdac_unit
xu2_3 ioutp ioutn t2 t2b vgu vss kokil_trimdac_unit

* CELL 3
xu3_0 ioutp ioutn t3 t3b vgu vss kokil_trimdac_unit
xu3_1 ioutp ioutn t3 t3b vgu vss kokil_trimdac_unit
xu3_2 ioutp ioutn t3 t3b vgu vss kokil_trimdac_unit
xu3_3 ioutp ioutn t3 t3b vgu vss kokil_trimdac_unit
xu3_4 ioutp ioutn t3 t3b vgu vss kokil_trimdac_unit
xu3_5 ioutp ioutn t3 t3b vgu vss kokil_trimdac_unit
xu3_6 ioutp ioutn t3 t3b vgu vss kokil_trimdac_unit
xu3_7 ioutp ioutn t3 t3b vgu vss kokil_trimdac_unit

* CELL 4
xu4_0 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_1 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_2 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_3 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_4 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_5 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_6 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_7 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_8 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_9 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_10 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_11 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_12 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_13 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_14 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit
xu4_15 ioutp ioutn t4 t4b vgu vss kokil_trimdac_unit

* CELL 5
xu5_0 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_1 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_2 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_3 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_4 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_5 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_6 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_7 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_8 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_9 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_10 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_11 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_12 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_13 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_14 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_15 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_16 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_17 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_18 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_19 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_20 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_21 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_22 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_23 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_24 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_25 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_26 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_27 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_28 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_29 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_30 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit
xu5_31 ioutp ioutn t5 t5b vgu vss kokil_trimdac_unit

.ends kokil_trimdac
