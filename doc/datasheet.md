# kokil-hit datasheet

kokil-hit is one electron-hit channel of a direct-detection pixel chip for scanning electron
microscopes, in SKY130 at 1.8 V. Each pixel electrode floats on a 0.5 pF MIM capacitor and is read
against a matched, shielded reference capacitor by one NMOS pair. Both capacitors are precharged
together, so reset feedthrough and supply coupling cancel in a single phase. The reference is
precharged 20 mV lower, and a StrongARM latch clocked at 20 kHz flags the hit once the electrode
has lost 20 mV. At power-up a successive-approximation search in the calibration logic sets a
6-bit current trim in the preamp loads, which nulls the channel offset, and a half step switched
on after the search centres what is left. A beta multiplier biases the channel.

```
                vpre      vpref     rst_n
                  |         |         |
              +-----------------------------+
 elec ---+--- |  reset switches (PMOS lvt)  | --- eref ---+
         |    +-----------------------------+             |
        Cs to vss                                        Cr to vss, shielded, with the dummy electrode
         |                                                |
         +-------> inp  +---------------+  outp  +-------------------+
                        | NMOS pair,    | -----> | StrongARM latch   |
  eref --------> inn    | lvt diodes    | -----> | + SR              | ---> hit
                        +---------------+  outn  +-------------------+
                          ^          ^                   ^ clk
                          | vbn      | trim currents
                 +--------+--+   +---+-------------+
                 | beta-mult.|   | trim DAC, 6 bit |<--- t0..t5, th
                 | bias      |   | + half step     |
                 +-----------+   +-----------------+
                                          ^ trim[5:0], th = cal_done
   clk, por_n, hit, mode, frame --> kokil_logic (SAR, frames) --> cal_done, cal_sat, arm,
                                                                 rst_ch_n (to rst_n), count, last,
                                                                 count_valid, overflow, saturated
```

## Pins

The analog channel (kokil_channel, spice/kokil_channel.spice) and its logic (kokil_logic,
rtl/kokil_logic.sv) are separate blocks. The logic is two blocks joined: kokil_column_logic, which
sits once at the column's foot, and kokil_pixel_logic, which sits in every tile's logic strip. The
column joins them: trim drives t0 to t5, cal_done drives th, rst_ch_n drives rst_n, arm steps the
column's vpref, and hit goes back to the tile's logic. The clocks bus passes every core on
clocks0 to clocks15, under the protective plane.

| pin | block | direction | description |
|---|---|---|---|
| elec | channel | analog | the pixel electrode, the floating sense node |
| eref | channel | analog | the reference node, for probing only |
| vpre | channel | analog input | precharge level of elec, 0.95 V |
| vpref | channel | analog input | precharge level of eref, vpre while arm is low and vpre - 20 mV while it is high |
| rst_n | channel | input | low precharges both nodes, high integrates; driven from rst_ch_n |
| clk | channel, logic | input | 20 kHz; the latch decides while clk is high |
| t0 .. t5 | channel | input | trim code from the logic |
| th | channel | input | half step of the trim, driven from cal_done |
| hit | channel, logic | output, input | decision of the latch, held until the next rising clk edge |
| vdd, vss | channel | supply | 1.62 to 1.98 V |
| clocks0 .. clocks15 | channel | pass-through | the column's clocks bus, no device in the core |
| por_n | logic | input | power-on reset, active low; starts a new search when it rises |
| mode | logic | input | 0 for time to threshold, 1 for self-reset counting, taken when a frame starts |
| frame | logic | input | high while a frame runs, sampled on the falling clk edge |
| trim[5:0] | logic | output | trim code, 32 while por_n is low |
| cal_done | logic | output | high once the search has ended |
| cal_sat | logic | output | high when the search ended on code 0 or 63 |
| arm | logic | output | high from one clock after cal_done; the column lowers vpref while it is high |
| rst_ch_n | logic | output | the channel's reset: low outside frames, high while the node integrates |
| count[15:0] | logic | output | counting: hits in the frame, held at 65535; time to threshold: the clock of the hit, 0 if none |
| last[15:0] | logic | output | clock of the last counted hit, counted from the release |
| count_valid | logic | output | high from the close of a frame to the start of the next one |
| overflow | logic | output | counting: a hit came with the count at 65535; time to threshold: 65535 clocks passed without a hit |
| saturated | logic | output | counting: hit was sampled high while the channel was not armed |

The column bus runs from the foot to every tile. Apart from start, every line changes only on a
falling clk edge and is static while the nodes integrate.

| line | width | meaning |
|---|---|---|
| clocks | 16 | falling edges since the release, held at 65535 |
| sar | 3 | trim bit under test: 0 none, 1 to 6 for bits 5 to 0 |
| start | 1 | this edge accepts a frame |
| run | 1 | the channels integrate, from the release to the closing edge |
| counting | 1 | mode of the accepted frame |

Each tile keeps its trim, armed, a wrapping count of its self-resets, the clocks bus at its last
counted hit, and its flags (cal_sat, overflow, saturated). The foot's readout adds the clock of the
hit, holds the count at 65535, gives the time to threshold as count and gates both by por_n.

## Tile

The tile is the pixel. Its core (kokil_core) carries the electrode as a met5 plate over the core,
with a met5 vss guard at its edge, and a logic strip of 60 by 53 um lies below it.

| figure | value | limit | run |
|---|---|---|---|
| core | 60.0 x 114.90 um, 6,894 um2 | 60 um wide, 4,000 um2 (open) | CI, kokil_core |
| tile, core and strip | 60.0 x 167.90 um, 10,074 um2 | 60 um wide, 7,200 um2 (open) | CI, kokil_tile |
| electrode plate | 3,203 um2 of met5 | | layout/kokil_core.py |
| free slot beside elec | 10 by 10 um, under the plate | | layout/kokil_core.py |

- met3 under the plate is a vss plane of MIM bottom plates and fill. Under the plate only elec
  runs on met4, and every other wire stays on met2 or below.
- Cr, the neutralisation capacitor on eref and the output capacitors lie under met5 vss shields,
  which also cover the latch, the eref dummy and the column lines' fan-outs.
- The dummy on eref is a met4 plate between the plane and a vss shield, sized to the electrode
  plate on the extraction, so that both track over the corners.
- The column lines (clocks0 to clocks15, vdd, vss) pass the core on met1 under the plane and cross
  the strip on met4. vbn is not carried past the core, and the column brings it to each tile.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 to 1.98 V, 1.8 V typical |
| temperature | 0 to 70 C |
| clock | 20 kHz, 50% duty |
| precharge levels | vpre 0.95 V, driven through 2 kOhm or less |
| threshold step | vpre - vpref = 20 mV after calibration |
| power-on reset | por_n rises 50 us or more after the supply has settled (59 us in the benches) |
| electrode | the core's met5 plate; the benches add only the flux current |

## Operation

After power-up the bias settles within a few microseconds. por_n then rises with both nodes held
at vpre, and the logic waits two clocks before it makes six decisions, one bit a clock, from code
32. The latch decides while clk is high, and the logic samples hit on the falling edge, so the trim
has half a period to settle. cal_done rises after eight clocks, and with it th. arm follows one
clock later, and the column lowers vpref by 20 mV. A frame then releases rst_n. The electrode
falls at I/C, and hit rises at the first rising clock edge after elec - eref + offset goes
negative. Every hit count starts at the rst_n edge that opens the integration, because hit also
toggles during calibration.

The benches of the specification's rows drive rst_n and the step of vpref from the bench, with
the trim search alone in the logic. They open the integration 5 us after a falling clock edge and
read the floating nodes 1 us or more away from any clock edge, because the latch kicks both nodes
by up to 0.25 mV for about a microsecond after each rising edge. C is the capacitance of elec
alone, taken by a 10 fC charge step after calibration with vpref already 20 mV low, so that
elec - eref sweeps from +20 mV towards zero as in a hit. The frames and quiet benches run the
whole logic, which releases the node on a falling edge, and read the nodes from 1 us after it.

## Frames

Calibration is column-wide and runs with frame low and arm low. arm rises one clock after
cal_done, and a frame whose rise the logic sees before that is refused, so count_valid stays low
until frame falls. The logic samples frame on the falling clk edge. At an accepted rise it holds
rst_ch_n low for one more clock to precharge the node, releases it on the next falling edge, and
counts clocks from there. The falling edge that sees frame low closes the frame, still counting
a hit decided at that edge. count, last and the flags then hold until the next frame starts, and
count_valid is high. mode is taken when the frame starts, so a change in mid-frame applies to the
next frame. por_n falling ends a frame at once, clears count_valid and drops arm and th, and a
new search follows.

- **Time to threshold.** count is the clock at which hit was first sampled high, the first
  falling edge after the release being clock 1. The node is then held in reset until the frame
  closes.
- **Self-reset counting.** rst_ch_n = not (hit and clk and armed). A hit decided on a rising
  edge resets the node until the next falling edge, which counts it and clears armed. armed is set
  again on the falling edge after that, whatever hit is then, so the stale hit that the SR latch
  holds for a few nanoseconds after the next rising edge cannot pulse rst_ch_n. Each count cycle
  is a whole number of periods, N = ceil(τ/T + 1/2) with τ = C·20 mV/I. Above about
  C·20 mV/(T/2), 0.44 nA, the node has crossed again by the decision that armed masks, so the
  channel counts every second period and saturated rises.

![A counting frame at 50 pA, tt, make frame-png](frame_timing.png)

A counting frame at 50 pA at tt (`make frame-png`, the frames bench, extracted). frame rises
one clock before the release, and rst_ch_n (rst_n here) precharges the node for that clock. Each
hit decided on a rising edge pulls rst_n low until the next falling edge, which counts it, and the
node restarts from 20 mV. The result field carries the clocks bus while the frame runs, so it
counts the clocks since the release, and it shows count (4) once frame has fallen. The short
spikes on hit are the clock coupling at the falling edge (R36 in doc/design_review.rst).

### Counting accuracy

A steady flux gives count cycles of N = ceil(τ/T + 1/2) periods, so the raw count falls short of
the charge by up to one period a cycle. The corrected count takes one period off each cycle and
scales the rate to the frame F:

    corrected = F·count / (last·T − count·T)

where last is the clock of the last counted hit. Its error is bounded by T/(2τ − T) plus the hit's
own error from offset, pedestal, pull and leakage. The table gives the model's corrected error
in frames of 20,000 clocks (1 s), against the charge I·F/(C·20 mV), from `make linearity` at
commit ac2d797.

| flux | tt | ss_cold | ff_hot | bound of the plan | view | run |
|---|---|---|---|---|---|---|
| 2 pA | +1.29% | +0.45% | +0.70% | 1.5% | model | `make linearity` |
| 10 pA | +0.37% | -0.35% | +2.82% | 7% | model | `make linearity` |
| 50 pA | +10.40% | -0.35% | -2.32% | 17% | model | `make linearity` |

The corrected error first reaches 10% in cycles of 6 periods, at 3,333 counts a second: at 40 pA
at tt, 45 pA at ss_cold and 35.5 pA at ff_hot. Below that rate the corrected count stays within
10% at every corner. Each corner sits at one point of the sawtooth between decisions, so the
errors above lie inside their bounds rather than at them (doc/linearity.md). Time to threshold
has the same quantisation, up to one period late, and suits low flux.

![Raw and corrected counts of the model against the charge over 1 s, make linearity](count_vs_charge.png)

The model runs the frames deck's sequence with the tt parameters. Its counts in the transistors'
short frames equal theirs: 5 counts with the last at clock 25 at 50 pA, and 3 with the last at
clock 69 at 10 pA (`make linearity`, model against extracted).

## Results

Every figure is marked with its view:

- *extracted*: the core (sense capacitors, electrode plate, preamp, latch, trim DAC) and the bias,
  each extracted from its layout with capacitance. Only the vbn wire between them is an estimate,
  15 fF. The bench's kit buffers and the inverter on hit come from the kit's layouts, extracted too.
- *schematic*: the blocks as their schematics.
- *model*: the real-number model (model/kokil_model.sv) or the RTL in Icarus.
- *routed*: the tile's and the foot's logic after the stock OpenROAD flow, with their extracted
  parasitics.

The run *CI* is `signoff run` on signoff/kokil.toml, signoff/kokil_core.toml and
signoff/kokil_bias.toml as .ci/run makes them on a clean clone of commit fdfab95. kokil.toml and
kokil_bias.toml ended SIGNOFF PASS, and kokil_core.toml SIGNOFF OPEN on the core's and the tile's
size alone. The offset rows take ten fixed mismatch seeds at each corner, and the other CI figures
are nominal. The bench that prints each figure is named after the run. Runs named by another commit
were made on the sparse core before the tile and have not been made again.

| figure | tt | ss_cold | ff_hot | limit | view | run |
|---|---|---|---|---|---|---|
| threshold, drop of elec - eref at the hit | 20.47 mV | 20.04 mV | 20.72 mV | 17 to 23 mV | extracted | CI, func |
| hit time against C·20 mV/I, 2 pA | +0.83% | +0.53% | +0.88% | within 15% | extracted | CI, hit |
| hit time against C·20 mV/I, 10 pA | +2.85% | +0.24% | +4.83% | within 15% | extracted | CI, hit |
| model hit time against the transistors, 2 pA | -0.77% | | | within 5% at tt | model | CI, model |
| node capacitance C of elec, with the plate | 0.642 pF | 0.708 pF | 0.582 pF | | extracted | CI, hit (10 fC charge step) |
| charge over the change of elec - eref | 0.645 pF | 0.709 pF | 0.589 pF | | extracted | CI, hit |
| fall of eref as a share of the fall of elec, 2 pA | +0.35% | -0.27% | +1.23% | | extracted | CI, hit |
| fall of eref as a share of the fall of elec, 10 pA | +0.35% | -0.16% | +1.05% | | extracted | CI, hit |
| residual offset after trim, worst of 10 seeds | 0.304 mV | 0.208 mV | 0.368 mV | 1.0 mV (0.5 mV stretch) | extracted | CI, offset |
| offset before trim, worst of 10 seeds | 4.51 mV | 4.58 mV | 4.58 mV | reported | extracted | CI, offset |
| residual offset after trim, 100 seeds, mean and sigma | -0.033 mV, 0.139 mV | | | | extracted, sparse core | `make mismatch` at 38a64e5, offset |
| offset before trim, sigma of 100 seeds | 2.19 mV | | | | extracted, sparse core | `make mismatch` at 38a64e5, offset |
| calibration, por_n to cal_done | 7.8 clocks | 7.8 clocks | 7.8 clocks | 16 clocks | extracted | CI, offset |
| half step after the search | 0.536 code | 0.539 code | 0.536 code | 0.45 to 0.6 code (own row) | extracted | CI, dac_transfer |
| code step at the core's outputs, mean of the 63 | 3.89 mV | 3.17 mV | 4.89 mV | | extracted | CI, dac_transfer |
| code step at the input | 0.436 mV | 0.398 mV | 0.489 mV | | schematic | `make blocks`, preamp_probe |
| hits in 5 ms at zero flux | | | 0 | 0 | extracted | CI, quiet |
| drift of elec - eref over 5 ms at zero flux | | | +0.004 mV | | extracted | CI, quiet |
| counts in a 5 ms counting frame at zero flux | | | 0 | 0 (own row) | extracted | CI, quiet |
| counts in a 26-clock frame at 50 pA, and N | 4, 6 clocks | 3, 7 clocks | 4, 6 clocks | whole cycles of N, within 1 (own row) | extracted | CI, frames |
| counts in a 70-clock frame at 10 pA, and N | 2, 27 clocks | 2, 29 clocks | 2, 24 clocks | whole cycles of N, within 1 (own row) | extracted | CI, frames |
| first count less N, 50 pA and 10 pA | 0, 0 | 0, 0 | 0, 0 | within 1 clock (own row) | extracted | CI, frames |
| counts in a 10-clock frame at 1 nA, and saturated | 5, 1 | 5, 1 | 5, 1 | every second decision, 1 (own rows) | extracted | CI, frames |
| elec - eref before the first decision after a self-reset, against 20 mV - I·t/C, worst at 10 and 50 pA | 0.028 mV | 0.029 mV | 0.032 mV | 0.5 mV (own row) | extracted | CI, frames |
| the same at 1 nA | 0.157 mV | 0.057 mV | 0.428 mV | | extracted | CI, frames |
| rst_n pulses without a count in a counting frame, shortest pulse | 0, 24.99 us | 0, 24.98 us | 0, 24.99 us | 0 (own row) | extracted | CI, frames |
| lowest hit at a sampling edge of a counting frame, above 0.7 vdd | 0.475 V | 0.423 V | 0.522 V | 0 V or more (own row) | extracted | CI, frames |
| time to threshold at 10 pA, logic's clock and transistors' hit time | 27, 26.50 clocks | 29, 28.50 clocks | 24, 23.50 clocks | 0.4 to 0.6 clock apart (own row) | extracted | CI, frames |
| move of elec - eref across a five-bit carry of the clocks bus, less that across one bit | 0.000 mV | 0.000 mV | 0.000 mV | 0.05 mV (own row) | extracted | CI, kick |
| move of elec - eref across either edge | 0.9 uV | 0.7 uV | 1.0 uV | | extracted | CI, kick |
| pedestal, 10 us after rst_n rises | 0.028 mV | 0.026 mV | 0.034 mV | 0.5 mV | extracted | CI, pedestal |
| elec - eref after a 100 mV supply step | 0.006 mV | 0.052 mV | 0.001 mV | 0.1 mV (own row) | extracted | CI, supply |
| dip of hit at the falling clk edge | 65 mV | 63 mV | 72 mV | | extracted | CI, func |
| lowest hit there, above 0.7 vdd | 0.475 V | 0.423 V | 0.522 V | 0 V or more (own row) | extracted | CI, func |
| dip of rst_n at the falling clk edge | 0.07 mV | 0.05 mV | 0.08 mV | | extracted | CI, func |
| supply current | 6.11 uA | 4.99 uA | 8.09 uA | 20 uA at tt | extracted | CI, func |
| bias start-up, 1 us supply ramp | 1.46 us | 1.98 us | 1.17 us | 100 us | extracted | CI, startup |
| bias reference current | 1.00 uA | 0.82 uA | 1.30 uA | | extracted | CI, startup |
| threshold noise with kT/C, estimate | 0.146 mV | 0.136 mV | 0.161 mV | 0.2 mV (stretch) | extracted, latch schematic | CI, noise |
| kT/C of both nodes | 0.113 mV | 0.103 mV | 0.127 mV | | extracted | CI, noise |
| latch decision at 0.1 mV, slowest | 3.0 ns | 5.74 ns | 2.1 ns | | schematic | `make blocks`, latch_decision |
| C(eref) - C(elec) | +0.17% | +0.15% | +0.20% | 1% (own row) | extracted | CI, core (kokil_core) |
| core, 60 um wide | 6,894 um2 | | | 4,000 um2 (open) | layout | CI, kokil_core |
| tile, core and logic strip, 60 um wide | 10,074 um2 | | | 7,200 um2 (open) | layout | CI, kokil_tile |
| bias area | 1,729 um2 | | | | layout | CI, kokil_bias |
| failed checks of the logic's self-checking benches | 0 of 2,412,572 | | | 0 | model | CI, logic |
| unknown outputs after reset | 0 of 6,840 bits | | | 0 | model | CI, logic (Icarus) |
| routing, DRC and antenna violations, tile and foot | 0, 0 | | | 0 | routed | CI, flow |

The flow takes the tile's logic (kokil_pixel_logic) on the strip's own die and the foot's
(kokil_column_logic) on a die of its own, each timed at the slow and fast Liberty corners with a 5%
derate. The judged slacks are the worse of the two blocks. The tile routes on met1 to met3 only, with
met1 rails and met2 straps at its sides, so that met4 and met5 stay free over the strip.

| block | die | cells, cell area | utilisation | setup slack and its path | hold slack and its path | power, typical Liberty |
|---|---|---|---|---|---|---|
| kokil_pixel_logic | 60 x 53 um | 232, 2,223 um2 | 84% | 16.95 ns slow, 18.90 ns fast: the combinational path from clk to rst_ch_n, against its 20 ns bound | 0.255 ns slow: the bus into the hit_clock flops; 0.269 ns fast: into the overflow flop | 0.079 uW |
| kokil_column_logic | 80 x 80 um | 470, 3,787 um2 (1,236 um2 of hold buffers) | 80% | 3.33 ns slow, 7.70 ns fast: the sar[2] output against its 10 ns budget | 0.81 ns slow: into the armed_column flop; 0.155 ns fast: the clocks[5] output | 0.115 uW |

The logic's power comes from OpenROAD's estimate at the typical Liberty corner with default
switching activity. It is not in the simulated supply current, because the logic runs as a model
in ngspice. The pull of eref is read from 10 us after rst_n rises to 1 us before the clock edge
that flags the hit. Both readings lie off the clock edges, outside the latch's kick of up to
0.25 mV in the microsecond after each rising edge. The model figures at ss_cold and ff_hot come
from `make linearity`, which runs the same model bench at those corners. The threshold-noise
estimate simulates the latch alone from its schematic, at the preamp's measured output levels.

## Plots

![Hit time of the model against flux at each corner, with C·20 mV/I dotted, make linearity](hit_vs_flux.png)

The model's hit time from 0.5 to 100 pA at each corner's parameters (`make linearity`, model). The
full table and the points outside 15% are in doc/linearity.md.

![Offset before and after trim over 100 seeds at tt, make mismatch](offset_histogram.png)

The untrimmed offset and the residual after trim over 100 mismatch seeds at tt (`make mismatch`,
extracted).

![One calibration and one hit at 10 pA, tt, make transient-png](calibration_hit.png)

One calibration and one hit at 10 pA at tt (`make transient-png`, the func bench, extracted).
hit toggles while the search runs, and the short spikes on the logic lines are clock coupling on
the buffered lines.

![Layout of kokil_core](kokil_core_layout.png)

The core as drawn by layout/kokil_core.py (`make layout-png`), under its electrode plate (met5)
and the vss shields: the trim DAC array at the bottom, then the preamp, the latch and its input
pair, the pair with the reset switches, and the sense row (Cs and Cr in common centroid with the
neutralisation capacitors) at the top, with the column lines along the left edge.

![Layout of kokil_bias](kokil_bias_layout.png)

The bias as drawn by layout/kokil_bias.py (`make bias-layout-png`): the two res_high_po segments
between dummy strips at the top, then the K-branch units in common centroid about the reference
diode, the start-up devices, and the PMOS mirror at the bottom.

## Limits of this data

- The vbn wire between the core and the bias is an estimate, 15 fF. Everything else in the
  channel decks is extracted. The tile's logic strip is empty in the extraction, because the
  logic runs in ngspice through d_cosim and kit buffers.
- signoff labels the half step's run schematic, because its deck also places the DAC and a preamp
  alone from their schematics for the DAC's own step and DNL. The half step itself is read on the
  extracted core's outputs.
- The core and the tile are larger than the plan's 4,000 and 7,200 um2 (doc/notes.md, "Core area,
  attempts").
- The electrode is the drawn plate alone. Its coupling to a neighbour's plate and to anything
  above the chip is not in these figures.
- The model's hit at 2 pA lies within one clock of the transistors'. At tt its crossing falls a
  few microseconds before a clock edge and the transistors' just after it, so the model is one
  clock early there (-0.91%, CI).
- Above about 50 pA the 50 us clock is a large part of the hit time, and the model's error passes
  15% (doc/linearity.md).
- The residual offset can reach the 0.5 mV stretch limit for a seed whose untrimmed offset sits
  just below the mid-code step, where the DAC's DNL is largest (doc/design_review.rst, R26).
- The threshold noise is an estimate from .noise and kT/C, because ngspice has no periodic noise
  analysis.
- The counting modes are checked on transistors in short frames of a few counts. Their accuracy
  over the flux range comes from the model in long frames, which matches the transistors' counts
  in the short frames at tt only.
- The ten offset seeds draw other mismatch than before 5eeb6b3, most likely because the bench's
  rst_n buffer moved in the deck's device order (doc/notes.md). The 100-seed record of
  doc/mismatch.md was made before.
