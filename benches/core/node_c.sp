kokil_core capacitance of the elec and eref nodes by 10 fC charge steps, drawn electrode on elec

* PARAMETERS
* As in the channel's C window, both nodes float from one precharge level. The reset opens at
* trel1 and a 10 fC pulse (10 nA for 1 us) leaves elec at tq1; the reset closes and opens again
* at trel2, and the same pulse leaves eref at tq2. Each node is read just before its pulse and
* 0.5 us after it ends.
.param vpre = 0.95
.param qtest = 10f
.param trel1 = 2u
.param tq1 = 5u
.param tclose = 8u
.param trel2 = 10u
.param tq2 = 13u
.param tstop = 15u

* SUPPLY AND BIAS
* vbn from an ideal 1 uA into the 2 x 4 um reference device
vdd vdd 0 {vdd}
ibias vdd vbn 1u
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE LEVELS, RESET, CLOCK AND TRIM
* The latch stays in reset and the trim sits at mid-code.
vpre vpre 0 {vpre}
vpref vpref 0 {vpre}
vrst rst_n 0 pwl(0 0 {trel1} 0 {trel1 + 2n} {vdd} {tclose} {vdd} {tclose + 2n} 0 {trel2} 0 {trel2 + 2n} {vdd})
vclk clk 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
* th high, as after the search
vth th 0 {vdd}

* ELECTRODE
* The drawn plate of the extracted core is the electrode, and the core's drawn dummy loads eref.

* TEST CHARGES
iqelec elec 0 pulse(0 {qtest / 1u} {tq1} 10n 10n 990n 1)
iqeref eref 0 pulse(0 {qtest / 1u} {tq2} 10n 10n 990n 1)

* CORE
xcore elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 th hit vbn vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 kokil_core

.tran 10n {tstop} 0 20n
.csparam qtest = {qtest}
.csparam e0 = {tq1 - 0.1u}
.csparam e1 = {tq1 + 1.5u}
.csparam r0 = {tq2 - 0.1u}
.csparam r1 = {tq2 + 1.5u}

.control
save v(elec) v(eref)
run
rusage time
meas tran elec_before find v(elec) at=$&e0
meas tran elec_after find v(elec) at=$&e1
meas tran eref_before find v(eref) at=$&r0
meas tran eref_after find v(eref) at=$&r1
let c_elec_pf = 1e12 * qtest / (elec_before - elec_after)
let c_eref_pf = 1e12 * qtest / (eref_before - eref_after)
let c_match_pct = 100 * (c_eref_pf - c_elec_pf) / c_elec_pf
print c_elec_pf c_eref_pf c_match_pct
.endc

.end
