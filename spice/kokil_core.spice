* kokil_core: sense, preamp, latch and trim DAC, with the core's wiring

.subckt kokil_core elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 hit vbn vdd vss

xsense elec eref vpre vpref rst_n vss kokil_sense
xpreamp elec eref outp outn vbn vdd vss kokil_preamp
xlatch outp outn clk hit vdd vss kokil_latch
xtrim t0 t1 t2 t3 t4 t5 outp outn vbn vdd vss kokil_trimdac

* DUMMY ELECTRODE
* The same two elements as the electrode model: 5.0 fF to the substrate and 20.0 fF to the
* protective metal on vdd at tt, both following the cap corner, so supply steps stay common.
xcdsub eref vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xcdpm vdd eref sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* WIRE LOADS, SENSE
* Estimated until the core is drawn and extracted as one cell. The reset and clock
* routes couple equally into both floating nodes, so their feedthrough stays common.
cwelec elec vss 3f
cweref eref vss 3f
cwrst_elec rst_n elec 0.1f
cwrst_eref rst_n eref 0.1f
cwrst rst_n vss 8f

* WIRE LOADS, PREAMP AND LATCH
cwoutp outp vss 4f
cwoutn outn vss 4f
cwclk clk vss 10f
cwhit hit vss 4f

* WIRE LOADS, TRIM DAC
cwt0 t0 vss 3f
cwt1 t1 vss 3f
cwt2 t2 vss 3f
cwt3 t3 vss 3f
cwt4 t4 vss 3f
cwt5 t5 vss 3f

.ends kokil_core
