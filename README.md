# kokil-hit

kokil-hit is a self-calibrating electron-hit channel for a direct-detection pixel chip in scanning
electron microscopes, in SKY130 at 1.8 V (1.62 to 1.98 V) over 0 to 70 C. A floating electrode on a
0.5 pF MIM capacitor is read against a matched, shielded reference capacitor by one NMOS pair, so
reset feedthrough and supply coupling cancel in one phase. The reference precharges 20 mV lower, and
a StrongARM latch clocked at 20 kHz flags the hit once the electrode has lost 20 mV. A 6-bit current
trim DAC in the preamp loads, set at power-up by a successive-approximation search in SystemVerilog,
nulls the offset, and a half step switched on after the search centres the residual. A beta
multiplier biases the channel.

```
 elec --[Cs]--+--> preamp --> StrongARM + SR --> hit
 eref --[Cr]--+      ^  ^           ^ clk
   reset switches    |  +-- trim DAC <-- t0..t5, th <-- kokil_logic (SAR, frames)
       ^ rst_n       +----- bias (beta multiplier)        |
       +--------------------------------------------- rst_ch_n, arm, count, last
```

The datasheet, doc/datasheet.md, gives the pins, the operating conditions and every result with
its view and run.

## Results

The channel runs whole on transistors, with the trim logic in ngspice through d_cosim. Both of its
blocks are drawn: the core (sense capacitors, preamp, latch and trim DAC) by layout/kokil_core.py
and the bias by layout/kokil_bias.py. Every channel deck simulates their extractions (capacitance
only), and only the vbn wire between them stays an estimate (15 fF). The bench's kit cells (the
buffers that drive clk, rst_n, por_n, th and the trim bits, and the inverter that loads hit) come
from the kit's own layouts, extracted too. The threshold-noise estimate alone runs the latch from
its schematic, in a deck of its own. The real-number model (model/kokil_model.sv) runs the same
logic and takes its parameters from block simulations at the same corner. Every figure below comes
from `signoff run` in .ci/run on a clean clone of commit c3b4509, where all three configurations
ended SIGNOFF PASS, with ten fixed seeds of mismatch for the offset rows. signoff/pending holds
what is still open.

| figure | tt | ss_cold | ff_hot | limit | view | bench |
|---|---|---|---|---|---|---|
| threshold, electrode drop at the hit | 20.35 mV | 20.51 mV | 20.84 mV | 17 to 23 mV | extracted channel | func |
| hit time error at 2 pA | -0.00% | -0.18% | -0.23% | within 15% | extracted channel | hit |
| hit time error at 10 pA | +1.45% | +1.91% | +4.48% | within 15% | extracted channel | hit |
| node capacitance C, elec alone | 0.552 pF | 0.623 pF | 0.488 pF | | extracted channel | hit |
| pull of eref, 2 pA and 10 pA | -0.32%, -0.21% | -0.93%, -0.71% | +0.38%, +0.42% | | extracted channel | hit |
| model against the transistors at 2 pA | -0.91% | | | within 5% | model | model |
| residual offset after trim, worst of 10 seeds | 0.240 mV | 0.208 mV | 0.208 mV | 1.0 mV (0.5 mV stretch) | extracted channel | offset |
| offset before trim, worst of 10 seeds | 3.04 mV | 3.42 mV | 2.72 mV | reported | extracted channel | offset |
| calibration | 7.8 clocks | 7.8 clocks | 7.8 clocks | 16 clocks | extracted channel | offset |
| half step after the search | 0.536 code | 0.539 code | 0.537 code | 0.45 to 0.6 code (own row) | schematic | dac_transfer |
| hits and counts in a 5 ms counting frame at zero flux | | | 0, 0 | 0, 0 (own row) | extracted channel | quiet |
| counts in a short frame at 50 pA and 10 pA, less the whole cycles predicted | 0, 0 | 0, 0 | 0, 0 | 0 (own row) | extracted channel | frames |
| elec - eref after a self-reset against 20 mV - I·t/C, worst | 0.011 mV | 0.015 mV | 0.027 mV | 0.5 mV (own row) | extracted channel | frames |
| rst_n pulses without a count | 0 | 0 | 0 | 0 (own row) | extracted channel | frames |
| time to threshold at 10 pA less the transistors' hit time | +0.50 clock | +0.50 clock | +0.50 clock | within 1 clock (own row) | extracted channel | frames |
| corrected count error of the model in 1 s frames at 2, 10 and 50 pA | +1.29%, +0.37%, +10.40% | +0.45%, -0.35%, -0.35% | +0.70%, +2.82%, -2.32% | the plan's 1.5%, 7%, 17% | model | `make linearity` |
| count rate where the corrected error reaches 10% | 3,333 /s (40 pA) | 3,333 /s (45 pA) | 3,333 /s (35.5 pA) | | model | `make linearity` |
| model's counts in the transistors' short frames at 50 and 10 pA | 5, 3 (equal) | | | equal | model against extracted channel | `make linearity` |
| pedestal 10 us after reset | 0.023 mV | 0.020 mV | 0.026 mV | 0.5 mV | extracted channel | pedestal |
| supply current | 6.11 uA | 4.99 uA | 8.01 uA | 20 uA at tt | extracted channel | func |
| bias start-up, 1 us ramp | 1.46 us | 1.98 us | 1.17 us | 100 us | extracted bias | startup |
| elec - eref after a 100 mV supply step | 0.054 mV | 0.000 mV | 0.070 mV | 0.1 mV (own row) | extracted channel | supply |
| dip of hit and rst_n at the falling clk edge | 380, 198 mV | 349, 194 mV | 416, 212 mV | | extracted channel | func |
| lowest hit at that edge above 0.7 vdd | 0.160 V | 0.137 V | 0.178 V | 0 V or more (own row) | extracted channel | func |
| threshold noise with kT/C, estimate from .noise | 0.151 mV | 0.139 mV | 0.168 mV | 0.2 mV (stretch) | extracted channel, latch schematic | noise |
| capacitance of eref against elec | -0.09% | -0.05% | -0.12% | 1% (own row) | extracted core | core, signoff/kokil_core.toml |
| failed checks of the logic bench, unknown outputs after reset | 0, 0 | | | 0, 0 | model (RTL) | logic |
| setup and hold slack, slow and fast corners, 5% derate | 16.64 ns, 0.244 ns | | | 0 or more | routed logic | flow |
| routing, DRC and antenna violations of the logic | 0 | | | 0 | routed logic | flow |
| core and bias area | 33,266 um2, 1,729 um2 | | | | layout | signoff/kokil_core.toml, signoff/kokil_bias.toml |

C is taken from elec alone with vpref already 20 mV low, where the integration runs. The charge
over the change of elec - eref is printed beside it (0.552, 0.620 and 0.491 pF). The dips of hit
and rst_n come from the clock spine of the drawn core at the falling edge where the logic samples
hit, and the lowest hit there stays above the logic's input level at every corner.

With a 1 ms supply ramp, func and offset at tt give the same figures as with the 1 us ramp: a
threshold of 20.35 mV, 6.11 uA, an untrimmed offset of 0.080 mV and a residual of -0.176 mV without
mismatch (`signoff sim signoff/kokil.toml BENCH --corner tt --at tramp=1e-3`, extracted channel, at
commit 38a64e5). Over 100 seeds at tt the residual is 0.272 mV at worst and -0.033 mV on average,
with a sigma of 0.139 mV, and the untrimmed offset has a sigma of 2.19 mV (doc/mismatch.md,
extracted channel, `make mismatch MISMATCH_CORNERS=tt`). No 100-seed record has been made at
ff_hot.

`make linearity` runs the model bench at each corner, where the model's hit at 2 pA is -0.00% from
the transistors' at ss_cold and ff_hot, and then the model alone from 0.5 to 100 pA, in hit time
and in frames of 1 s in both modes (doc/linearity.md, model, at commit ac2d797). The model runs the
whole logic. Its corrected count is within the error sum of the plan at every flux and corner,
and reaches 10% first at 3,333 counts a second. In the transistors' short frames at tt it counts
exactly as they do. The block
benches and their figures are in doc/blocks.md, the crossings in doc/crossings.md, and the review
findings with the run that covers each in doc/design_review.rst.

The CI run of c3b4509 took 472 s of wall time on 8 cores and 49 minutes of CPU, where the tree
before the offset search and por_n were shortened took 514 s and 53 minutes on the same machine
(doc/notes.md, "Shorter offset search and earlier por_n"). Wall time depends on the machine about
three to one: an earlier machine took 1781 to 2009 s for that tree, so the 25 minutes we aim at
are held by cutting CPU. The longest runs were the flow (176 s of CPU), the model bench (164 s),
the 2 pA hits (141 to 164 s), quiet (104 s) and the counting frames at 10 pA (86 to 100 s). The
flow starts late in the order of the rows and ends them. The CI run of b0a6e7f, which runs the
unit tests beside the builds, gave the same figures in 383 s and 39 minutes of CPU, on the same
machine running faster that time (its 2 pA hits took 92 to 107 s). The CI run of 4875861, with
the trimmed offset search one clock earlier and the flow on four threads, gave the same worst
cases in 500 s and 54 minutes of CPU, with the machine slower again (the frames bench took 892 s
of CPU there against 556 s in the run of b0a6e7f). Runs on this machine vary by a third, so the
gain is judged by the simulated time, which the changes cut by about 11%.
.ci/run prints the CPU time of every bench and corner, and its own wall time.

## Use

On a new machine with the image's ngspice, Verilator, Icarus Verilog, Magic, netgen, KLayout,
OpenROAD with its flow scripts in $FLOW_HOME, the sky130A kit and `signoff`:

    make          # builds the logic for d_cosim and both layouts, then runs the whole channel at tt: hit time and offset
    make test     # unit tests of the bench measures, then signoff run on each configuration

`make` needs nothing beyond the image. `make test` also needs matplotlib for one unit test, which
.ci/run installs (`python3 -m pip install matplotlib==3.10.8`).

`make blocks` runs the block benches and writes doc/blocks.md. `signoff sim signoff/kokil.toml
BENCH --corner tt` runs one bench at one corner. `make mismatch` runs the offset bench over 100 seeds
on the extracted channel at each corner of MISMATCH_CORNERS (tt and ff_hot unless set, four runs at
a time) and writes doc/mismatch.md with its histogram. The 100 runs at tt took 11.8 hours of CPU
on the machine of the CI run above, with other runs beside them. It is not part of `make test`, and
it needs matplotlib.
`make crossings` runs the shortest bench of each block at the three corners and at the four
crossings of the ranges (about 4 minutes of CPU) and prints the tables that doc/crossings.md keeps.
It is not part of `make test` either.
`make layout` draws the core and the tile (layout/kokil_core.py) and the bias
(layout/kokil_bias.py, with the core's rows and spines) into build/gds. `signoff run
signoff/kokil_core.toml` checks the core and the tile: Magic's and KLayout's DRC, LVS,
extraction, the match of the two nodes' capacitances and the size of both.
`signoff run signoff/kokil_bias.toml` checks the bias the same way, with its start-up row on the
extracted bias alone. `make layout-png` and `make bias-layout-png` redraw doc/kokil_core_layout.png
and doc/kokil_bias_layout.png.

`make linearity` (best with `make -j4`) runs the model bench at each corner and the frames bench's
two counting frames at tt, then the model alone from 0.5 to 100 pA, and writes doc/linearity.md,
doc/hit_vs_flux.png and doc/count_vs_charge.png (about 12 minutes of CPU). `make transient-png`
redraws doc/calibration_hit.png from one func run, `make frame-png` redraws doc/frame_timing.png
from one counting frame at 50 pA, and `make flow` takes the tile's logic (kokil_pixel_logic, on
the 60 x 53 um strip) and the foot's (kokil_column_logic) through the stock OpenROAD flow into
build/flow. These four need matplotlib or OpenROAD and are
not part of `make test`.

`signoff` is a tool that the project needs. Only its last line SIGNOFF PASS means signed off.
While rows stand in signoff/pending, a run ends SIGNOFF OPEN.

## Benches

| bench | deck | what it prints |
|---|---|---|
| func | benches/func.sp | threshold_mv, idd_ua, hit_dip_mv, hit_margin_v, rst_dip_mv, rst_lowest_v |
| hit | benches/hit.sp | err_pct, c_node_pf, c_diff_pf, eref_pull_pct at 2 pA and 10 pA |
| offset | benches/offset.sp | untrimmed_mv, residual_mv, cal_clocks, over ten seeds |
| frames | benches/frames.sp | a counting or time-to-threshold frame with the whole logic: count_error, cycle_error, cycle_fraction, recovery_mv, uncounted_resets, hit_margin_v, saturated, ttt_error_clocks |
| quiet | benches/quiet.sp | hits, the logic's count, cm_drift_mv, diff_drift_mv over a 5 ms counting frame |
| kick | benches/kick.sp | kick_mv, the move of elec - eref as the clocks bus carries through five bits less that as one bit changes, with the lines that changed |
| pedestal | benches/pedestal.sp | pedestal_mv |
| supply | benches/supply_step.sp | step_mv, common_step_mv |
| startup | benches/startup.sp | settle_us at both ramps, iref_ua, startup_na, kick_mv |
| dac_transfer | benches/blocks/dac_transfer.sp | half_step_lsb on the extracted core's outputs, and the DAC's step, DNL and INL |
| model | benches/model.py | err_pct of the model against the transistors at 2 pA, with the model's parameters |
| noise | benches/noise.py | threshold_noise_mv, an estimate from .noise and kT/C |
| logic | benches/logic.py | failures of the self-checking benches, unknown_outputs of the reset test |
| flow | flow/run_flow.py | setup_slack_ns, hold_slack_ns, violations, the worst of the routed tile and foot logic, and each block's own |

The channel decks share benches/include/channel_bench.inc. It powers the channel from a ramped
supply, drives clk and por_n through kit buffers and the precharge levels through 2 kOhm,
draws the electrode's current out of elec, whose capacitance is the drawn plate, and releases
por_n some 58 us after
the bias has settled. The node capacitance C is taken from elec alone by a 10 fC charge step while
both nodes float after calibration, with vpref already 20 mV low, so that elec - eref sweeps from
+20 mV towards zero as in a hit. The flux starts once that window has closed. Every hit measure and
count starts at the rst_n edge that opens the integration, 5 us after a falling clock edge. The
latch kicks both floating nodes for about a microsecond after each rising edge, so measure.py fails
any node reading that lies within 1 us of a clock edge. The hit and func decks stop at the hit
(func two falling edges later), and tstop only bounds a late one.
The decks of the specification's rows then include benches/include/column_bench.inc, which drives
rst_n through a kit buffer and steps vpref from the bench, with the trim search alone in the logic,
and holds the clocks bus low through 1 kOhm.
The offset deck finds the trip point with a binary search of its own on V(elec) - V(eref), with
both nodes held in reset: nine decisions over +-16 mV in 64 uV steps before por_n, and seven over
+-2 mV in 32 uV steps after cal_done. A trip outside a span fails the measure.

The frames, quiet and kick decks place the whole logic instead (benches/include/frame_logic.inc),
the foot and one tile in one Verilator library. Its rst_ch_n drives rst_n through the same kit
buffer, arm steps vpref, and the result field drives the clocks bus onto the core through 16 kit
buffers while a frame runs. Once the frame has closed it shows count, then last. The frames deck first runs
a frame in time to threshold at zero flux as the C window, with the 10 fC step 5 us after the
release. The flux then starts, and the measured frame runs in the deck's mode, 26 clocks at 50 pA,
70 clocks at 10 pA and 10 clocks at 1 nA while counting, 30 clocks in time to threshold.
measure.py predicts the count cycle N = ceil(τ/T + 1/2) with τ = C·20 mV/I, from the deck's own C
and the 20 mV step that it drives. It then compares the count with the whole number of cycles in
the frame (at 1 nA with what the mask allows, every second decision), the first count with N, and
reads elec - eref 1 us before the first decision after every self-reset. The quiet deck runs one
counting frame of 100 clocks at zero flux. The kick deck runs a frame in time to threshold at zero
flux and reads elec - eref 10 us before and after the falling edges where the clocks bus goes from
15 to 16 and from 16 to 17.

The model bench is one command. At its corner it runs the offset deck, the pedestal deck with a
longer zero-flux window (its leakage read from 1.01 ms after the release) and the hit deck at 50 pA
on the same netlists as the rows, and takes from
them the node capacitance, the pull of eref, the offset at code 32 and after the search, the
pedestal and the differential leakage. It then runs the model in Icarus and the hit deck at 2 pA,
and prints both hit times. The 2 pA hit runs beside the three parameter runs, so the command
keeps two single-threaded ngspice runs going at a time. The logic bench runs the trim search inside the
model over 909 cases of offset, step and hit timing, with por_n falling during searches. It then runs the whole logic beside a
behavioural channel through both modes at fluxes from 2 pA to 5 nA, with mode changes in
mid-frame, refused frames, por_n during a frame, saturation, overflow and the stale hit after a
self-reset. The reset test holds por_n low from time zero with hit, mode and frame unknown, and
samples every output of the whole logic.
