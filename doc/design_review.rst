Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at
the worst corner with real loads. A second reading of the plan against the specification added
S1 and S2. The first cut was then reviewed on its committed schematics at tt,
ss_cold, ff_hot and three crossings, which gave R16 to R23. The half-step cell, which changed the
ports of the trim DAC, the core and the channel, was reviewed the same way once it was drawn, and
gave R24 to R30. The signed-off channel was then tried as a new user would, on a fresh clone with
an empty HOME, and its benches and extracted core were read and simulated at the three corners,
which gave R31 to R36. The plan of the logic's counting modes was reviewed by working its frames
through the extracted channel's figures at the three corners, which gave R37 to R41. The counting
channel was then read and run on its extracted frames, which gave R42 to R49, and the plan of the
tile was read against the built design and the kit's extraction coefficients, which gave R50 and
R51. Each finding below is a fault that was shown with a failing case. Severity is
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
     - latch_decision bench at 0.1 mV at every corner (``make latch-decision``)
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
     - untrimmed_offset beside residual_offset over ten seeds at each corner; 100 seeds at tt in
       doc/mismatch.md (``make mismatch``): 2.19 mV sigma untrimmed, extracted channel
   * - R6
     - 30 to 60 fF on each preamp output leaves the preamp noise near 0.2 mV rms.
     - costs margin
     - A 0.29 pF MIM capacitor on each output.
     - threshold_noise (stretch), an estimate from .noise and kT/C: 0.151, 0.139 and 0.168 mV
       at tt, ss_cold and ff_hot, the preamp's share 0.08 mV (noise bench, extracted core)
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
     - model_hit_2pA: the model is +0.91% from the transistors at tt (model bench), +1.61% and
       +1.02% at ss_cold and ff_hot (``make linearity``)
   * - R9
     - Planted faults rerun their rows at every corner, and a fault on a long row takes CI past
       30 minutes.
     - costs margin
     - Circuit faults aim at short rows.
     - CI prints its wall time (739 s); the circuit faults rerun pedestal_10us (about 17 s of
       CPU a corner) and function_tt (72 s), the logic fault the logic bench (7 s), the layout
       fault only LVS
   * - R10
     - An offset beyond the range leaves the SAR on an end code and cal_done rises anyway.
     - costs margin
     - kokil_cal raises cal_sat when the search ends on code 0 or 63.
     - logic_bench: cal_sat checked at both end codes and beyond the range in 909 cases, no
       failure; the planted fault cal_sat_from_trim is caught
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
     - hit prints eref_pull_pct beside err_pct; the model takes the pull from a 50 pA hit run
       at the same corner (model_hit_2pA)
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
     - pedestal_10us, hit and offset on the extracted core (signoff/kokil.toml lists kokil_core
       with its layout); the row node_match of signoff/kokil_core.toml holds the capacitances of
       the two nodes within 1% of each other
   * - R16
     - With eref floating, the pair's Cgs and Cgd pulled eref down by 3.6 to 5.0% of the fall of
       elec over the corners, and the hit came 4.5 points late from that alone.
     - blocks
     - Two kit MIM capacitors of 1.55 x 1.55 um (5.8 fF at tt) in kokil_preamp, from inp to
       outp and from inn to outn. Each input now couples to the output that falls with it.
       The size was set on the extracted core, whose wiring adds about 1 fF to each.
     - hit prints eref_pull_pct beside err_pct at every corner: -0.31, -0.93 and +0.41% at
       2 pA (tt, ss_cold, ff_hot, extracted core)
   * - R17
     - The DAC's 0.42 x 13 um unit reference did not track the 2 x 4 um tail units, so the step
       was 0.55 mV at ff_hot and the range +-11.5 mV at ss_cold.
     - costs margin
     - The reference is a series stack of eight 2 x 4 um tail units on vbn, mirrored 1:1 into a
       diode of 16 unit sources.
     - preamp_probe prints lsb_mv, range_mv and gain at every corner (``make preamp-probe``):
       0.436, 0.398 and 0.489 mV, +-13.7, +-12.5 and +-15.4 mV; residual_offset and
       untrimmed_offset over ten seeds
   * - R18
     - The dummy electrode was 28.6 fF against the bench's 25 fF, and a 100 mV supply step moved
       elec - eref by up to 0.77 mV.
     - costs margin
     - The dummy uses the bench electrode's own elements and values (cap_mim_m3_1, 5.0 and
       20.0 fF at tt), following the same cap corner. The bench loads elec only.
     - supply bench with a 100 mV step during the integration, own row supply_step (0.1 mV)
       at every corner: 0.014, 0.068 and 0.007 mV
   * - R19
     - The elec node measured 0.495 to 0.627 pF, outside the plan's first window.
     - minor
     - The window is 0.49 to 0.63 pF, and the CPU budget counts the longer run. With the
       neutralisation the node is 0.484 pF at ff_hot on the schematic, just below the window,
       which moves only the run time.
     - hit prints c_node_pf at every corner: 0.547, 0.616 and 0.484 pF
   * - R20
     - Two minutes of CPU a simulated millisecond put the 2 pA run at ss_cold near 14 minutes.
     - blocks
     - The decks run trapezoidal with a 500 ns largest step (longer steps made the latch decide
       wrongly), reltol 1e-4 only in the offset search, and save only what they measure. They
       solve with KLU, and the hit deck stops at the hit, with tstop 30% past the ideal time at
       the largest node as a bound.
     - .ci/run prints the CPU table per bench and corner and its wall time. On the machine of the
       CI run of 38a64e5 the 2 pA hit at ss_cold took 458 s and the model bench 692 s, over the
       plan's six minutes (doc/notes.md, whole channel over the CPU budget)
   * - R21
     - Sizing comments disagreed with the devices (the DAC reference ratio, the output pole, the
       bleeder currents, the node capacitance).
     - minor
     - Each comment gives the simulated figure and its corner.
     - reading each block against its bench
   * - R22
     - The latch bench took its common-mode window from vdd alone, drove the latch through
       100 kOhm against the preamp's 270 kOhm, and its kickback reached the floating nodes
       through nothing measured.
     - costs margin
     - The latch bench spans the preamp's measured output range through its real source
       impedance. quiet prints the drift of elec - eref over 5 ms.
     - latch_decision at every corner and crossing (``make latch-decision``, ``make
       crossings``): the preamp is measured in the same run (outputs 0.52 to 1.15 V, 335 to
       338 kOhm at the corners), no wrong decision of 8 at 0.1 mV, slowest 5.84 ns at
       ss_cold, kickback up to 100 mV common and 8.2 mV differential; quiet at ff_hot prints
       diff_drift_mv
   * - R23
     - There was no ``make test`` or .ci/run, a unit test failed on a clean clone, the preamp
       bench printed no figure, and a stale pending row turned OPEN into FAIL.
     - minor
     - Every README figure comes from a bench that prints it, and ``make test`` runs the unit
       tests and every configuration.
     - .ci/run on a clean clone
   * - R24
     - The model had no half step. On the extracted core at tt the search now ends on code 32
       with -0.176 mV, while the model kept +0.080 mV, and an offset of +1.0 mV that the
       transistors trim to code 34 sent the model's search to code 33.
     - costs margin
     - The model lowers its offset by half a step once cal_done is high, and the model bench
       fits the step through the untrimmed offset at code 32 and the residual at the chosen
       code with the half step on.
     - model_hit_2pA; a model unit test with the half step at 1 pA
   * - R25
     - No check looked at the half step. With its switches swapped the residual rises by half a
       step after the search, 0.73 mV at worst on the ten seeds at ff_hot, which still passes
       the 1.0 mV row.
     - costs margin
     - dac_transfer prints the move of the DAC output as th rises at code 32, in code steps, and
       a row of our own holds it between 0.45 and 0.6 at every corner.
     - half_step (dac_transfer at tt, ss_cold and ff_hot in CI)
   * - R26
     - The mid-code DNL still reaches the 0.5 mV stretch limit. A DC run of the DAC gave a step
       of up to 1.73 codes at 31 to 32 for one of 20 seeds, which allows 0.50 to 0.54 mV after
       the half step.
     - costs margin
     - None now. It takes an untrimmed offset just below that transition, and the 1.0 mV row
       holds up to a step of 2.6 codes.
     - residual_offset_fine (stretch); 100 seeds at tt give 0.272 mV at worst (``make
       mismatch``, extracted channel); no 100-seed record at ff_hot
   * - R27
     - During the search the half cell sinks from outn, which moves the trim range by 0.27 step.
       At ss_cold an offset of -13.5 mV now ends on code 0 with -1.07 mV instead of -0.96 mV.
     - minor
     - None. The range still covers 3.9 sigma of the plan's 3.5 mV and 5.7 sigma of the 2.19 mV
       measured over 100 seeds at tt on the extracted channel.
     - untrimmed_offset and residual_offset over ten seeds at each corner
   * - R28
     - The half cell is one island with two 6 um gates, 6.29 um wider than a unit slot, so the
       units of its row shift by 3.15 um and the centroid of bit 1 moves 1.57 um off the
       array centre. The core grows to 33,266 um2.
     - minor
     - None. DRC, LVS and extraction pass, and the residual over the seeds shows no cost.
     - signoff/kokil_core.toml; ``make mismatch``
   * - R29
     - cal_cosim drove th straight from the d_cosim bridge.
     - minor
     - A kit buffer drives th, as in the channel fixture.
     - reading the deck
   * - R30
     - The planted fault patches applied only with fuzz after the layout changed, and the
       README still gave the old core area.
     - minor
     - The patches were made again from the current files, and the README follows the last run.
     - the faults check in ``signoff run``; reading
   * - R31
     - On a fresh clone ``make`` stopped at once, because the channel target built the logic but
       not the core's GDS.
     - blocks
     - The channel target depends on everything that it simulates, the logic and both layouts.
     - the README's two commands on a fresh clone with nothing built and an empty HOME
   * - R32
     - On a fresh machine with an empty HOME, .ci/run failed in the unit tests, because a test
       of the transient plot imports matplotlib and nothing installed it.
     - blocks
     - .ci/run installs matplotlib 3.10.8 with pip before the build.
     - .ci/run on a fresh clone with an empty HOME
   * - R33
     - C was taken from a charge step before calibration, where elec - eref swept from 0 to
       -18 mV, the side of the preamp's transfer that a hit never visits. It read 0.563 pF at
       tt where the integration sees 0.552 pF, so every hit error came out about 2% early and
       the model a clock late.
     - costs margin
     - The charge step is taken after calibration with vpref already 20 mV low, and the flux
       starts once the window has closed. C is from elec alone. hit prints the charge over the
       change of elec - eref and the pull of eref beside it.
     - hit at every corner (C 0.552, 0.623 and 0.488 pF, error at 2 pA -0.00, -0.18 and -0.23%,
       extracted channel); model_hit_2pA
   * - R34
     - The integration opened 10 us before a rising clock edge, so the pedestal, the start of
       the eref pull and the model's leakage were read inside the latch's kick.
     - costs margin
     - The integration opens 5 us after a falling edge. measure.py and the model bench fail any
       node reading within 1 us of a clock edge, and the threshold and the pull end 1 us before
       the deciding edge. The supply step falls 90 us after the opening, and the leakage is read
       over ten whole periods.
     - pedestal, hit, func, quiet and supply at every corner; unit tests of the clearance check.
       The model's leakage is still of the wrong sign at ss_cold, -19.8 fA (``make
       linearity``, doc/notes.md)
   * - R35
     - Sizing comments quoted figures that the last runs did not give (the pull, the gain, the
       latch decision), and the hit window was sized for 0.63 pF where ss_cold measured
       0.633 pF.
     - minor
     - Each comment gives the last run's figure and names the bench and run. The hit window
       covers 0.65 pF.
     - reading each block against its bench
   * - R36
     - On the extracted core each falling clk edge dips hit by about 0.4 V and rst_n by 0.2 V
       for a few nanoseconds, at the instant the logic samples hit.
     - costs margin
     - The dip is printed with its margin. The lowest hit at a falling edge stays 0.14 V or more
       above the 0.7 vdd at which the logic reads a one, and a row of our own holds it there.
       rst_n stays at 1.43 V or more, far above the switches' turn-on near vpre less their
       threshold.
     - hit_edge_margin (func at every corner)
   * - R37
     - With a steady flux every count cycle is a whole number of periods, ceil(τ/T + 1/2), so the
       error repeats each cycle instead of averaging out. Over 10 ms at 10 pA the corrected count
       was -6.2% (tt), -8.2% (ss_cold) and -5.9% (ff_hot) against a 3% budget, and at 50 pA it
       flipped between +1% and -20% on 0.02 mV of offset. The bound is T/(2τ - T), not T/(2τ),
       and each count also carries the hit's own error.
     - blocks
     - The budgets follow the error sum, about 7% at 10 pA and 17% at 50 pA. The logic holds the
       clock of the last counted hit beside the count, so the unfinished cycle at the end of a
       frame is not lost. On transistors the frames bench checks that a short frame holds exactly
       the whole number of cycles that its first cycle gives from the same run's C and
       threshold, and the model carries the accuracy over flux in frames of 1 s.
     - count_exact (frames at 50 pA over 26 clocks and 10 pA over 70 clocks at every corner,
       extracted channel, CI run of 5eeb6b3: 5, 4 and 5 counts and 3, 2 and 3 counts, each as
       predicted). The model's corrected count at 2, 10 and 50 pA: +1.29%, +0.37% and +10.40%
       at tt, +0.45%, -0.35% and -0.35% at ss_cold, +0.70%, +2.82% and -2.32% at ff_hot, each
       within T/(2τ - T) plus its own hit error, and the model counts 5 and 3 in the
       transistors' short frames at tt, as they do (``make linearity``, model, commit ac2d797,
       doc/linearity.md).
   * - R38
     - With rst_n = not (hit and clk), rst_n pulses low for a few nanoseconds at the rising edge
       after each self-reset, because the SR latch still holds the old hit until the latch decides
       again. The pulse lands on the first decision after the reset and gives back part of the
       drop.
     - costs margin
     - A flop armed falls on the falling edge that counts and rises on the next falling edge,
       whatever hit is then, and rst_n = not (hit and clk and armed). armed does not wait for a
       low hit, since a flux above 0.44 nA would then stop the channel for good. The dips of hit
       and rst_n at the falling edge (R36) meet this gate on every edge. They can only raise
       rst_ch_n, and the lowest hit at a sampling edge of a counting frame is printed.
     - logic bench (stale hit, saturation at 5 nA, every rst_ch_n pulse matched to a count, any
       pulse under 1 us fails; the planted fault armed_waits_for_low_hit gives 10 failures);
       self_reset_pulses and reset_recovery (frames at every corner, CI run of 5eeb6b3: no rst_n pulse without a
       count, the shortest 24.97 us, elec - eref within 0.027 mV of 20 mV - I·t/C, the lowest
       hit at a sampling edge 0.139 V or more above 0.7 vdd)
   * - R39
     - A new calibration during counting sees vpref already 20 mV low. The search then reads no
       hit at every decision, ends on code 63 with cal_sat, and the threshold falls to 4.6 to
       7.5 mV, so counts run 2.7 to 4.3 times high. por_n also dropped th and reset the trim in
       mid-frame.
     - blocks
     - The logic drives arm, which tells the column's reference to lower vpref one clock after
       cal_done. Calibration is column-wide with frame low. A frame seen before cal_done and one
       arm clock is refused, and por_n during a frame ends it and clears count_valid.
     - logic bench (a frame before cal_done, one seen at the edge where arm rises, one an edge
       later, por_n between frames and during a counting frame); the frames and quiet benches
       step vpref from arm
   * - R40
     - A 10 pA frame of 10 ms with power-up and calibration costs about 370 CPU-s a corner, over
       the six-minute run limit, and the counting set would add about 33 CPU-minutes to CI.
     - costs margin
     - Short frames on transistors (50 pA over 26 clocks, 10 pA over 70 clocks) with exact counts,
       the zero-flux count in the quiet run, and the accuracy over flux in the model.
     - the CPU table of .ci/run; quiet_count (quiet at ff_hot, 0 counts in 5 ms, CI run of
       5eeb6b3). CI took 472 s on the machine of the CI run of c3b4509, against 514 s before
       the offset search and por_n were shortened (doc/notes.md)
   * - R41
     - The first plan failed the C bench when C from elec alone and the charge over the change of
       elec - eref differed by 0.5%. They differ by the pull of eref, -0.93% at ss_cold and up to
       +1.61% at ff_hot, so the check would have been a hidden 0.5% limit on the pull.
     - costs margin
     - C is taken from elec alone. The other figure and the pull are printed beside it. The pull
       has a budget of its own, 1.5%, which the plan sets and no row gates.
     - hit at every corner prints c_node_pf, c_diff_pf and eref_pull_pct (pull -0.93 to +0.42%
       at 2 pA in the CI run of 38a64e5); the frames bench takes C the same way
   * - R42
     - count_exact took the threshold halfway between the readings that bracket the flagging
       decision, so its N was the clock of the first hit whatever C, I or the threshold were. A
       channel that trips at 25 mV passed with a count error of 0.
     - silently weak row
     - N = ceil(C·20 mV/(I·T) + 1/2) from the deck's own charge step and the 20 mV that it drives.
       The count must lie within one of it, the fractional part is printed (cycle_fraction), and
       the bracket is printed as repeat_bracket_mv. count_cycle holds the first count within one
       clock of N.
     - count_exact and count_cycle (frames at every corner, CI run of fdfab95: count errors and first-count errors 0 at both fluxes and every corner); unit cases with a
       25 mV threshold, which fails at 50 pA on the count and at 10 pA on the first cycle
   * - R43
     - reset_recovery skipped the first self-reset, and its unit test expected the skip.
     - weak check
     - Every self-reset is checked.
     - reset_recovery; a unit case with 0.7 mV of error on the first reset only, which reads
       0.7 mV
   * - R44
     - time_to_threshold is +0.50 clock by construction, and its window of -1 to +1 also passed a
       logic one clock early.
     - weak check
     - The window is 0.4 to 0.6 clock.
     - time_to_threshold (frames in mode 0 at every corner)
   * - R45
     - In counting mode rst_n rises on the falling edge that samples hit, and no row read the
       margin of hit there.
     - costs margin
     - The counting frames print their lowest hit at a sampling edge, with a row of their own
       beside the func row.
     - hit_edge_margin and hit_edge_margin_counting (0.423 V or more above 0.7 vdd in both, CI run of fdfab95)
   * - R46
     - Above about 0.44 nA a stale hit with armed high drops rst_ch_n before the latch has decided.
       saturated flags it, but no transistor run showed the flag or the counts.
     - robustness
     - A counting frame of 10 clocks at 1 nA on the extracted channel, which must flag saturated
       and count exactly what the mask allows (every second decision).
     - saturated_flag and saturated_count (frames at 1 nA at every corner, CI run of fdfab95: 5 counts in 10 clocks and saturated high at each)
   * - R47
     - The flow's setup slack was the margin of a 20 ns bound on the combinational path from clk
       to rst_ch_n, not of a register path.
     - minor
     - The datasheet names the path of every slack of both logic blocks.
     - the datasheet's flow table
   * - R48
     - half_step was the one figure of our own still read on the schematic.
     - minor
     - The deck places kokil_core and reads the preamp's outputs on the extraction, against the
       mean output step from code 24 to 40.
     - half_step (0.536, 0.539 and 0.536 code on the extraction, CI run of fdfab95); the planted
       fault trim_steering_crossed fails the row in signoff's fault check of the same run
   * - R49
     - The model's leakage of -19.8 fA at ss_cold came from a window that began inside the
       search's wake after the release.
     - minor
     - The window opens 1.01 ms after the release. The steps that the old window saw are charge
       that the solver leaves at the latch's kicks (doc/notes.md, "Leakage read in the search's
       wake").
     - model bench's parameter table (-1.94 fA at tt, CI run of fdfab95)
   * - R50
     - The whole channel logic (737 cells, 5,321 um2) does not fit in any tile beside the core.
     - blocks
     - What every channel shares (the clocks counter, the search's step, frame and mode) moves to
       kokil_column_logic at the column's foot, and each tile keeps kokil_pixel_logic: its trim,
       armed, raw count, the bus value at its last count and its flags.
     - the flow bench: the tile's logic routed on a 60 x 53 um strip with no violation
       (CI run of fdfab95: 232 cells at 84%, worst setup and hold slack 3.33 and 0.155 ns over both blocks); tile_area
   * - R51
     - The electrode plate lies over the tile's wiring, which no netlist held, and 15 aF from a
       1.8 V line is 0.05 mV on the node.
     - blocks
     - The core is drawn under its plate: met3 is a vss plane of MIM bottom plates and fill, only
       elec runs on met4 under the plate, every other wire stays on met2 or below, and the
       reference and the output capacitors lie under met5 vss shields. The eref dummy is a drawn
       met4 plate sized to the electrode plate.
     - node_match and logic_kick on the extraction (node_match +0.17%, +0.15% and +0.20%; logic_kick 0.000 mV at every corner, CI run of fdfab95); the extraction holds no
       capacitance from any clocks line to elec or eref
