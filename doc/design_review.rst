Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at
the worst corner with real loads. A second reading of the plan against the specification added
S1 and S2. Each finding below is a fault that was shown with a failing case. Severity is
*blocks* (the channel would not work at some corner), *costs margin* (a row would be met with
little margin or by luck) or *minor*. The figures in the last column are schematic unless
stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Standard-threshold PMOS diode loads sit near 1.0 V of Vsg at ss_cold, so the preamp
       outputs fall below the pair's source and the pair leaves saturation.
     - blocks
     - pfet_01v8_lvt diode loads, 1 x 8 um, with PMOS bleeders beside them.
     - preamp_probe bench at ss_cold with the trim at codes 0 and 63 (``make preamp-probe``);
       function at every corner
   * - R2
     - An NMOS-input StrongARM is below threshold at the preamp's output level at ss_cold, so it
       does not decide and the search runs to an end code.
     - blocks
     - PMOS-input StrongARM with the SR latch after it.
     - latch_decision bench at 0.1 mV at ss_cold and ff_hot (``make latch-decision``)
   * - R3
     - A pfet_01v8 reset switch with its bulk on vdd barely conducts at ss_cold, and the 20 mV
       step takes 4 to 20 us to settle.
     - blocks
     - pfet_01v8_lvt switches, each in its own n-well on its own precharge level, vpre 0.95 V.
     - sense_settle bench at ss_cold (``make sense-settle``); pedestal_10us at every corner
   * - R4
     - Offset-binary steering moves two units a code, so 1 uA over 63 units gives a step near
       1 mV and the residual after a plain SAR can exceed 1.0 mV.
     - blocks
     - The code step is designed at 0.42 to 0.46 mV at tt, with units of 6 um2.
     - dac_transfer bench over the 64 codes at tt (``make dac-transfer``); residual_offset
   * - R5
     - The latch offset through a gain of 4 and the load offset take the untrimmed sigma to
       4.5 mV, and 3.5 sigma lies outside the trim range.
     - blocks
     - The untrimmed sigma is budgeted at 2.6 mV, and the range must cover 3.5 sigma at ss_cold.
     - untrimmed_offset beside residual_offset over ten seeds at each corner; the 100-seed run
       is not built yet and stands in the open list
   * - R6
     - 30 to 60 fF on each preamp output leaves the preamp noise near 0.2 mV rms.
     - costs margin
     - A 0.29 pF MIM capacitor on each output.
     - threshold_noise, not built yet and on the open list
   * - R7
     - The MIM density spread moves the node from 0.47 to 0.59 pF over the corners.
     - minor
     - The node window is given per corner.
     - hit prints c_node_pf at each corner
   * - R8
     - Offset-binary codes have no zero, so a model that takes its offset from another run can
       be a whole step away from the transistors.
     - costs margin
     - The model takes the signed residual from a block simulation in the same command.
     - model_hit_2pA, not built yet and on the open list
   * - R9
     - Planted faults rerun their rows at every corner, and a fault on a long row takes CI past
       30 minutes.
     - costs margin
     - Circuit faults aim at short rows.
     - CI prints its wall time; the faults are not built yet and stand in the open list
   * - R10
     - An offset beyond the range leaves the SAR on an end code and cal_done rises anyway.
     - costs margin
     - kokil_cal raises cal_sat when the search ends on code 0 or 63.
     - cal_cosim bench; the logic bench is not built yet and stands in the open list
   * - R11
     - With a 1 ms supply ramp, a por_n released at a fixed time lets the SAR decide before the
       bias is up.
     - blocks
     - The benches release por_n 100 us or more after the ramp ends and the bias has settled,
       and the logic waits two clocks.
     - startup at both ramps; func and offset once at tramp of 1 ms, recorded in README.md
   * - R12
     - gmin across each junction puts about 1 pA into each floating node, and C taken from the
       slope of elec reads up to twice too large.
     - blocks
     - gmin is 1e-15 S, every device has junction areas, C is measured by a 10 fC charge step
       while the nodes float before calibration, and the threshold is the change of
       V(elec) - V(eref).
     - hit prints c_node_pf; quiet prints cm_drift_mv and diff_drift_mv
   * - R13
     - With eref floating, the pair drags eref down by 1.5 to 3% of the fall of elec, and the
       hit comes late by as much.
     - costs margin
     - Kept in the hit budget. Offset and pedestal are designed well inside their rows.
     - hit prints eref_pull_pct beside err_pct; model_hit_2pA is not built yet
   * - R14
     - hit toggles during calibration, so a measure counted from time zero returns a
       calibration edge.
     - minor
     - Every hit measure and count starts at the rst_n edge that opens the integration, and
       hit must be low there.
     - measure.py in the hit, func and quiet benches; unit test on a recorded func trace with a
       calibration edge
   * - R15
     - adc_bridge defaults to 1.0 and 2.0 V, so a 1.62 V signal never reads as 1.
     - minor
     - Bridge thresholds are 0.3 and 0.7 of vdd and bridge outputs swing to vdd.
     - func at every corner; supply_current
   * - S1
     - The capacitance that balances the electrode existed only in the bench. A user who leaves
       eref alone gets 20 fF from vdd to elec and none to eref, and a 100 mV supply dip moves
       elec by 3.6 mV while eref stays.
     - costs margin
     - The dummy electrode is part of kokil_core, with the same elements and values as the
       bench's electrode (5.0 and 20.0 fF of cap_mim_m3_1 at tt). The bench loads elec only.
     - supply bench, a 100 mV supply step during the integration, row supply_step (0.1 mV)
   * - S2
     - The wiring between sense, preamp, latch and trim DAC is in neither the extraction nor
       the estimated loads once the blocks are drawn one by one, so 0.2 fF of unequal coupling
       from rst_n gives a 0.65 mV pedestal.
     - costs margin
     - kokil_core holds the four blocks with the core's estimated wire loads. It is to be
       drawn, checked and extracted as one cell, and that netlist replaces the estimate.
     - pedestal_10us, hit and offset on the extracted core, once drawn; the layout is on the
       open list
