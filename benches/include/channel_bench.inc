* Fixture of the whole-channel decks. Each deck sets tramp, tpre, iflux, qtest, dstep, varm and
* tstop before it includes this file. It then includes column_bench.inc, for rst_n and vpref from
* the bench, or places the whole logic of frame_logic.inc.

.include "spice/kokil_core.spice"
.include "spice/kokil_bias.spice"
.include "benches/include/cal_logic.inc"

* TIMING
* Clock edges rise at 25 us and every 50 us after, so every falling edge lies on a multiple of
* the period. por_n rises 10 us into a low phase, at least tpre after tsettled (the bias settles
* within 2 us of a 1 us ramp), and tarm lies 10 us after the falling edge at which the logic
* raises arm. The column include or the deck sets tint, tstep, tcpulse and tflux.
.param tclk = 50u
.param vpre = 0.95
.param tsettled = {tramp + 10u}
.param tpor = {tclk * ceil((tsettled + tpre) / tclk) + 10u}
.param tarm = {tpor + 9 * tclk}

* SUPPLIES
* The channel supply carries a step for the supply-coupling run (dstep, 0 elsewhere).
vramp vsource 0 pwl(0 0 {tramp} {vdd})
vdist vstepped vsource pwl(0 0 {tstep} 0 {tstep + 1u} {dstep})
rsupply vstepped vdd 2
vidd vdd vdd_channel 0
vbench vbench 0 pwl(0 0 {tramp} {vdd})

* PRECHARGE LEVELS
* reference buffers with 2 kOhm of output resistance
vpre_src vpre_in 0 pwl(0 0 {tramp} 0 {tramp + 1u} {vpre})
rpre vpre_in vpre 2k
esearch vpref_src_out vpref_set search 0 -1
rpref vpref_src_out vpref 2k

* SEARCH LEVEL
* The offset deck's search drives the node search with V(elec) - V(eref). Elsewhere it rests at 0 V.
rsearch search 0 1g

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vdd} 25u 2n 2n {tclk / 2 - 2n} {tclk})
vpor por_src 0 pwl(0 0 {tpor} 0 {tpor + 2n} {vdd})
xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbpor por_src 0 0 vbench vbench por_n sky130_fd_sc_hd__buf_2

* ELECTRODE
* Current out of elec from tflux. The electrode's capacitance is the drawn plate in the core.
viflux elec flux_node 0
iflux flux_node 0 pwl(0 0 {tflux} 0 {tflux + 1u} {iflux})

* TEST CHARGE
vqtest elec qtest_node 0
iqtest qtest_node 0 pulse(0 {qtest / 10u} {tcpulse} 100n 100n {10u - 100n} 1)

* CHANNEL
* The two blocks of kokil_channel and its vbn load are placed here rather than kokil_channel
* itself. signoff renames the inner nodes of an extracted cell (xcore.xlatch.q becomes
* xcore.xlatch_q) only where the deck places that cell. tests/unit/test_channel_placement.py
* holds these lines to spice/kokil_channel.spice. Both blocks are drawn and extracted, and the
* vbn wire between them is the one estimate left, 15 fF.
* The column's clocks bus passes the core on clocks0 to clocks15, driven by the frame logic or
* held low by the column include.
xcore elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 th hit vbn vdd_channel 0
+ clocks0 clocks1 clocks2 clocks3 clocks4 clocks5 clocks6 clocks7 clocks8 clocks9 clocks10 clocks11 clocks12 clocks13 clocks14 clocks15 kokil_core
xbias vbn vdd_channel 0 kokil_bias
cwvbn vbn 0 15f

* HALF STEP
* th follows cal_done through a kit buffer, as the trim bits do.
xbth cal_done 0 0 vbench vbench th sky130_fd_sc_hd__buf_2

* HIT LOAD
xhitload hit 0 0 vbench vbench hit_counter sky130_fd_sc_hd__inv_1

* PROBES
* differential and common mode of the two nodes, for the decks' measures
bdiff diff 0 v = v(elec) - v(eref)
bcommon common 0 v = (v(elec) + v(eref)) / 2

* The SR latch has no reset input, so it starts from a defined state.
.ic v(xcore.xlatch.q)=0

* HIT AFTER THE OPENING
* 1 once hit is high after rst_n has opened the integration, for the decks that stop at the hit
bhitlate hit_late 0 v = (time > {tint}) * v(hit) / {vdd}

* ANALYSIS
* Steps of 1 us or more let the latch settle on the wrong side, so the largest step is 500 ns.
* The Sparse solver is kept, because KLU needed some 40 iterations a time point at ss_cold with
* the frame logic on the drawn tile, which made those runs 20 to 30 times slower.
.tran 100n {tstop} 0 500n
