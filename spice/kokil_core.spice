* kokil_core: sense, preamp, latch and trim DAC; the wiring is extracted from layout/kokil_core.py

.subckt kokil_core elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 th hit vbn vdd vss
+ clocks0 clocks1 clocks2 clocks3 clocks4 clocks5 clocks6 clocks7 clocks8 clocks9 clocks10 clocks11 clocks12 clocks13 clocks14 clocks15

xsense elec eref vpre vpref rst_n vss kokil_sense
xpreamp elec eref outp outn vbn vdd vss kokil_preamp
xlatch outp outn clk hit vdd vss kokil_latch
xtrim t0 t1 t2 t3 t4 t5 th outp outn vbn vdd vss kokil_trimdac

* ELECTRODE AND ITS DUMMY
* The electrode is the met5 plate over the drawn core, and its capacitance to the met3 vss
* plane, the guard ring and the shields is part of the wiring of elec. eref carries a drawn
* dummy of the same capacitance: a met4 plate between the plane and a met5 vss shield over
* the DAC (DUMMY_WIDTH and DUMMY_HEIGHT in layout/kokil_core.py). Both are metal, so
* they stay matched at every cap corner. Neither has a device here, since LVS compares devices
* only.

* The clocks bus passes through the core with no device on it.

.ends kokil_core
