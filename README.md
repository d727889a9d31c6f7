# kokil-hit

kokil-hit is one pixel of a direct-detection electron sensor for scanning electron microscopes, in
SKY130 at 1.8 V (1.62 to 1.98 V) over 0 to 70 C, drawn as a tile that a column stacks at a 60 um
pitch. The electrode is a met5 plate over the tile's core, above a vss plane on met3, and the tile's
logic sits in a 60 by 53 um strip below the core.

![The tile's core under its electrode plate](doc/kokil_core_layout.png)

| tile | figure | limit |
|---|---|---|
| core, under the plate | 60.0 x 114.90 um, 6,894 um2 | 60 um wide, 4,000 um2 (open) |
| tile, core and logic strip | 60.0 x 167.90 um, 10,074 um2 | 60 um wide, 7,200 um2 (open) |
| electrode plate | 3,203 um2 of met5 | |
| C of the electrode node, tt, ss_cold, ff_hot | 0.642, 0.708, 0.582 pF | |

C is the whole elec node with the plate, taken by a 10 fC charge step in the hit bench on the
extracted channel (CI run of fdfab95), and the sizes from the layout checks of the same run. The plate and its wiring add about 0.14 pF to the 0.52 pF of
the schematic node. Both sizes stand in signoff/pending after two recorded attempts (doc/notes.md,
"Core area, attempts").

The channel reads a floating electrode on a 0.5 pF MIM capacitor against a matched, shielded
reference capacitor with one NMOS pair, so reset feedthrough and supply coupling cancel in one
phase. The reference precharges 20 mV lower, and a StrongARM latch clocked at 20 kHz flags the hit
once the electrode has lost 20 mV. A 6-bit current trim DAC in the preamp loads, set at power-up by
a successive-approximation search in SystemVerilog, nulls the offset, and a half step switched on
after the search centres the residual. A beta multiplier biases the channel.

```
 elec --[Cs]--+--> preamp --> StrongARM + SR --> hit --> kokil_pixel_logic (trim, armed, count, flags)
 eref --[Cr]--+      ^  ^           ^ clk                  ^ column bus: clocks[15:0], sar, start, run, counting
   reset switches    |  +-- trim DAC <-- t0..t5, th        |
       ^ rst_n       +----- bias (beta multiplier)   kokil_column_logic at the column's foot
       +------------------ rst_ch_n                  (clocks counter, search steps, frame and mode)
```

The datasheet, doc/datasheet.md, gives the pins, the column bus, the operating conditions and every
result with its view and run.

## Results

The channel runs whole on transistors, with its logic in ngspice through d_cosim. Both of its
blocks are drawn: the core (sense capacitors, electrode plate, preamp, latch and trim DAC) by
layout/kokil_core.py and the bias by layout/kokil_bias.py. Every channel deck simulates their
extractions (capacitance only), and only the vbn wire between them stays an estimate (15 fF). The
bench's kit cells (the buffers that drive clk, rst_n, por_n, th, the trim bits and the clocks bus,
and the inverter that loads hit) come from the kit's own layouts, extracted too. The
threshold-noise estimate alone runs the latch from its schematic, in a deck of its own. The
real-number model (model/kokil_model.sv) runs the same logic and takes its parameters from block
simulations at the same corner. Every figure below comes from `signoff run` in .ci/run on a clean
clone of commit fdfab95, where kokil.toml and kokil_bias.toml ended SIGNOFF PASS and kokil_core.toml
SIGNOFF OPEN on the two size rows alone, with ten fixed seeds of mismatch for the offset rows.
signoff/pending holds what is still open.

| figure | tt | ss_cold | ff_hot | limit | view | bench |
|---|---|---|---|---|---|---|
| threshold, electrode drop at the hit | 20.47 mV | 20.04 mV | 20.72 mV | 17 to 23 mV | extracted channel | func |
| hit time error at 2 pA | +0.83% | +0.53% | +0.88% | within 15% | extracted channel | hit |
| hit time error at 10 pA | +2.85% | +0.24% | +4.83% | within 15% | extracted channel | hit |
| node capacitance C, elec alone | 0.642 pF | 0.708 pF | 0.582 pF | | extracted channel | hit |
| pull of eref, 2 pA and 10 pA | +0.35%, +0.35% | -0.27%, -0.16% | +1.23%, +1.05% | | extracted channel | hit |
| model against the transistors at 2 pA | -0.77% | | | within 5% | model | model |
| residual offset after trim, worst of 10 seeds | 0.304 mV | 0.208 mV | 0.368 mV | 1.0 mV (0.5 mV stretch) | extracted channel | offset |
| offset before trim, worst of 10 seeds | 4.51 mV | 4.58 mV | 4.58 mV | reported | extracted channel | offset |
| calibration | 7.8 clocks | 7.8 clocks | 7.8 clocks | 16 clocks | extracted channel | offset |
| half step after the search | 0.536 code | 0.539 code | 0.536 code | 0.45 to 0.6 code (own row) | extracted core | dac_transfer |
| hits and counts in a 5 ms counting frame at zero flux | | | 0, 0 | 0, 0 (own row) | extracted channel | quiet |
| counts in a short frame at 50 pA and 10 pA, less the whole cycles of N = ceil(C·20 mV/(I·T) + 1/2) | 0, 0 | 0, 0 | 0, 0 | within 1 (own row) | extracted channel | frames |
| first count less N, 50 pA and 10 pA | 0, 0 | 0, 0 | 0, 0 | within 1 clock (own row) | extracted channel | frames |
| counts at 1 nA less those that the mask allows, and saturated | 0, 1 | 0, 1 | 0, 1 | 0 and 1 (own rows) | extracted channel | frames |
| elec - eref after a self-reset against 20 mV - I·t/C, worst at 10 and 50 pA | 0.028 mV | 0.029 mV | 0.032 mV | 0.5 mV (own row) | extracted channel | frames |
| rst_n pulses without a count | 0 | 0 | 0 | 0 (own row) | extracted channel | frames |
| time to threshold at 10 pA less the transistors' hit time | +0.50 clock | +0.50 clock | +0.50 clock | 0.4 to 0.6 clock (own row) | extracted channel | frames |
| move of elec - eref at a five-bit carry of the clocks bus, less that at one bit | 0.000 mV | 0.000 mV | 0.000 mV | 0.05 mV (own row) | extracted channel | kick |
| pedestal 10 us after reset | 0.028 mV | 0.026 mV | 0.034 mV | 0.5 mV | extracted channel | pedestal |
| supply current | 6.11 uA | 4.99 uA | 8.09 uA | 20 uA at tt | extracted channel | func |
| bias start-up, 1 us ramp | 1.46 us | 1.98 us | 1.17 us | 100 us | extracted bias | startup |
| elec - eref after a 100 mV supply step | 0.006 mV | 0.052 mV | 0.001 mV | 0.1 mV (own row) | extracted channel | supply |
| dip of hit and rst_n at the falling clk edge | 65, 0.07 mV | 63, 0.05 mV | 72, 0.08 mV | | extracted channel | func |
| lowest hit at a sampling edge above 0.7 vdd, func and counting frames | 0.475, 0.475 V | 0.423, 0.423 V | 0.522, 0.522 V | 0 V or more (own rows) | extracted channel | func, frames |
| threshold noise with kT/C, estimate from .noise | 0.146 mV | 0.136 mV | 0.161 mV | 0.2 mV (stretch) | extracted channel, latch schematic | noise |
| capacitance of eref against elec | +0.17% | +0.15% | +0.20% | 1% (own row) | extracted core | core, signoff/kokil_core.toml |
| failed checks of the logic bench, unknown outputs after reset | 0 of 2,412,572, 0 | | | 0, 0 | model (RTL) | logic |
| setup and hold slack, slow and fast corners, 5% derate, worst of tile and foot | 3.33 ns, 0.155 ns | | | 0 or more | routed logic | flow |
| routing, DRC and antenna violations of tile and foot | 0 | | | 0 | routed logic | flow |
| tile logic: cells, cell area, die, utilisation | 232, 2,223 um2, 60 x 53 um, 84% | | | | routed logic | flow |
| foot logic: cells, cell area, die, utilisation | 470, 3,787 um2, 80 x 80 um, 80% | | | | routed logic | flow |
| bias area | 1,729 um2 | | | | layout | signoff/kokil_bias.toml |

C is taken from elec alone with vpref already 20 mV low, where the integration runs. The dips of
hit and rst_n come from the clock spine of the drawn core at the falling edge where the logic
samples hit, and the lowest hit there stays above the logic's input level at every corner. The
clocks bus has no capacitance to elec or eref in the extraction, so a carry moves elec - eref by
the same 0.7 to 1.0 uV as a single bit does. The untrimmed offset of the ten seeds is larger than
on the sparse core (3.4 mV at worst), because the redrawn core orders its devices, and with them
the mismatch draws, differently; the residual stays within 0.37 mV.

The records below were made on the sparse core before the tile, and have not been made again. With
a 1 ms supply ramp, func and offset at tt gave the same figures as with the 1 us ramp (commit
38a64e5). Over 100 seeds at tt the residual was 0.272 mV at worst with a sigma of 0.139 mV, and the
untrimmed offset had a sigma of 2.19 mV (doc/mismatch.md, `make mismatch MISMATCH_CORNERS=tt`).
`make linearity` ran the model bench at each corner and the model alone from 0.5 to 100 pA, in hit
time and in frames of 1 s in both modes (doc/linearity.md, model, at commit ac2d797). Its
corrected count was within the error sum of the plan at every flux and corner. The block benches
and their figures are in doc/blocks.md, the crossings in doc/crossings.md, and the review findings
with the run that covers each in doc/design_review.rst.

The CI run of fdfab95 took 962 s of wall time on 8 cores and 99 minutes of CPU for the rows of
signoff/kokil.toml, against 500 s and 54 minutes for the sparse core in the CI run of 4875861 on
the same machine. The node is 16% larger with the plate, so every hit and frame integrates longer,
the channel decks run on the Sparse solver (doc/notes.md, "Whole-logic decks stalled at ss_cold"),
the flow takes two blocks, and the kick, 1 nA and counting-margin rows are new. The longest runs
were the flow (368 s of CPU, 179 s for the tile and 169 s for the foot), quiet (311 s), the 2 pA
hits (235 to 299 s), the model bench (247 s) and the 10 pA counting frames (181 to 238 s). Every deck stays under 6 minutes of CPU, and each of the two flows does too. The CI run of
d65df85, with the offset deck's library built on the trim wrapper, gave the same figures in 644 s
and 60 minutes of CPU, on the same machine with less beside it.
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
