* kokil_core: sense, preamp, latch and trim DAC; the wiring is extracted from layout/kokil_core.py

.subckt kokil_core elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 th hit vbn vdd vss

xsense elec eref vpre vpref rst_n vss kokil_sense
xpreamp elec eref outp outn vbn vdd vss kokil_preamp
xlatch outp outn clk hit vdd vss kokil_latch
xtrim t0 t1 t2 t3 t4 t5 th outp outn vbn vdd vss kokil_trimdac

* DUMMY ELECTRODE
* The same two elements as the electrode model: 5.0 fF to the substrate and 20.0 fF to the
* protective metal on vdd at tt, both following the cap corner, so supply steps stay common.
xcdsub eref vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xcdpm vdd eref sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

.ends kokil_core
