* kokil_sense: autocorrelating input pair of the pixel

.subckt kokil_sense elec eref vpre vpref rst_n vss

* SAMPLING CAPACITOR
* two 11 x 11 um units, 0.497 pF at tt; the elec node is 0.642 pF with the drawn plate,
* the pair's gate, the neutralisation and the wiring (hit bench, extracted channel, tt,
* CI run of fdfab95)
xcs1 elec vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcs2 elec vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* REFERENCE CAPACITOR
* the same two units, shield on vss
xcr1 eref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcr2 eref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* RESET SWITCHES
* Each n-well sits on its own precharge level, so the switch has no body effect
* and its drain junction stays near zero bias while the node floats.
xmrs elec rst_n vpre vpre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrr eref rst_n vpref vpref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kokil_sense
