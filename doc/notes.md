# Design notes

## Preamp output level too high at ff_hot

With pfet_01v8_lvt diode loads of 1 x 4 um and two bleeders a side, the preamp outputs sat at
1.37 V at ff_hot (schematic, preamp_probe bench, trim DAC absent, vbn from a 1 uA bench reference).
That leaves the PMOS-input latch about 0.6 V of source-gate voltage at 1.98 V. The cause is the low
diode current once the bleeders take most of the branch. We lengthened the diodes to 1 x 8 um, which
raises their source-gate voltage. The outputs are now 0.59 V (ss_cold), 0.89 V (tt) and 1.22 V
(ff_hot), and the gain is 10 to 11.6 (same bench, without the DAC).

## Trim LSB too large

With the unit reference diode made of eight unit sources, the code step was 0.558 mV at tt
(preamp_probe bench with the DAC, schematic), above the 0.42 to 0.46 mV of the plan. We made the
diode ten unit sources, so each unit carries a tenth of the 65 nA reference. The same bench then gave
0.446 mV at tt, 0.361 mV at ss_cold and 0.563 mV at ff_hot, with a range of +-14.0, +-11.4 and
+-17.7 mV. The ff_hot step is above the 0.5 mV of the plan and is still open. Once the
preamp_probe bench ran on the real bias block instead of a bench reference, it gave 0.446, 0.367
and 0.552 mV with a range of +-14.06, +-11.55 and +-17.40 mV.

## Start-up bench current alternating between samples

After the fast ramp, the trapezoidal integration made the mirrored tail current alternate by
about 0.6% from sample to sample (0.9974 and 1.0039 uA at tt, startup bench, schematic). The settled
value then depended on which sample came last. This was numerical ringing and not a real
oscillation. We set `.option method=gear` in the start-up bench, and the trace is now flat
(1.00065 uA).

## Start-up load adding line sensitivity

With a pfet diode feeding the load drain, channel-length modulation in the load doubled the line
sensitivity (2.2% from 1.62 to 1.8 V at tt, DC sweep of the bench circuit). That would have put the
slow-ramp figure just outside the 2% band at 90% of vdd. We held the load drains at 0.5 V instead,
which is where the preamp tail sits.

## Trim at code 0 before the first clock

por_n is low from time zero, so the simulator never sees a falling reset edge, and the flops kept
their all-zero start. The t pins read 0 until the first falling clk edge. We made every flop clear to
zero and store the trim with its MSB inverted, so the all-zero start is the reset state (trim = 32
from t = 0).

## Bench comparator deciding too early

In the cal_cosim bench, the stand-in comparator's 1 MOhm and 50 pF moved hit only 4.8 us after clk
rose (tt). We raised the capacitor to 62 pF, so the edge falls in the middle of the high phase.

## Second transient in one deck

The Verilator model keeps its state through a second tran, and through reset with alterparam, while
the bridges start again. Trim bits that do not change are never driven onto the pins. In one such run
t5 stayed low and the search ended on 31 instead of 37. Every deck that holds the logic runs one
transient.

## Latch decided by the solver

With ngspice's default reltol, a matched latch at 0.1 mV changed its answer and its timing with the
time step (7.5 ns against 2.2 ns for the same cycle at tt, latch_decision bench). We set
`.option reltol=1e-5` in the bench, and 1e-5 and 1e-6 then agree.

## Latch leakage at ff_hot

With every latch device at L = 0.15 um, the latch leaked 92 nA and averaged 53 nA at ff_hot. We moved
the clock inverter, tail, reset switches, SR latch and driver to L = 0.5 um, which brought ff_hot to
about 2 nA of leakage and 4 nA on average.

## Latch hysteresis from the SR state

With the two inverters after the StrongARM also at L = 0.5 um, the held SR state loaded the two
regeneration nodes unequally, and the latch repeated its last decision. A trip search outside the
benches found +-0.36 mV of hysteresis, and the latch_decision bench saw 6 wrong decisions at ss_cold
and 2 at ff_hot. We made those two inverters minimum size (0.42 / 0.15 um). The same search then gave
+-0.03 mV at ss_cold and +-0.07 mV at ff_hot. No registered bench covers a decision that must keep
its state at 0.1 mV.

## Latch deciding wrongly with long time steps

With the largest step raised to 2 us to speed up the whole channel, the latch flagged a hit with
143 mV between outp and outn, and the SAR ended on code 27 instead of 31 (func bench at tt,
schematic). With 1 us the search still ended on 27. Steps that long carry the regeneration over
in one Newton solve, which can land on either stable state. We hold the largest step at 500 ns.
The search then ends on 31 as with 100 ns steps, the threshold agrees to 0.02 mV, and the run
takes about 20 s of CPU a millisecond instead of 43 s.

## Two Verilator libraries in one run

The offset deck first placed the trip search as a second d_cosim instance from its own library.
ngspice crashed with a segmentation fault at the first step at every seed. We now build the trim
logic and the bench's search into one library (offset_cosim), so each deck loads one.

## Supply step of the wrong sign

The supply bench first put the step source in the supply line with its nodes reversed, so vdd fell
by 100 mV and the common mode moved -4.1 mV. Swapping the nodes gives +4.1 mV of common-mode move,
as the 20 fF to the protective metal predicts, and 0.003 mV of differential move at tt (supply
bench, schematic).

## Measures computed twice

A `.meas ... param=` line in a deck that runs its analysis from a control block was evaluated a
second time after the control block, with its expression already replaced by a number, and then
read as failed. The decks now compute derived figures with `let` in the control block and print
them.

## Trip search reading one level both ways

In the first offset run over ten seeds at each corner, 5 of the 30 runs read one level near the trip
as a hit and later as none (offset bench, schematic), and the measure stopped on decisions that were
not monotonic in the level. The levels read both ways lay within 0.13 mV of each other at the
preamp input. We now take the trip as the middle of the levels read both ways and fail the run only
when they span more than 0.15 mV. All 30 runs then give a residual of 0.432 mV or less.

## Supply current of the wrong sign

The func bench first printed idd_ua as the negative of the current through its sense source, which
runs from the supply into the channel, so the row read -6.03 uA at tt (func bench, schematic). The
sign now follows the source, and the row reads 6.03 uA.

## Pair pulling the floating eref

With eref floating, the Cgs and Cgd of the pair dragged eref down by 4.2% of the fall of elec at tt
(3.6% at ss_cold, 5.0% at ff_hot), and the 10 pA hit came 7.6% late at tt (hit bench, schematic).
The cause is the Miller charge of Cgd2, whose drain outp falls as elec falls, and the common source
following elec. We added a 1.5 x 1.5 um MIM capacitor from each input to the output that falls with
it (inp to outp, inn to outn). The pull is now 0.34%, -0.33% and 1.19% at 10 pA, and the 10 pA hit
is 1.5%, 2.3% and 4.4% late (same bench).

## Trim step not tracking the tail

The DAC's unit reference was a 0.42 x 13 um device on vbn, whose current moved against the 2 x 4 um
tail units over the corners, so the code step was 0.552 mV at ff_hot and the range +-11.55 mV at
ss_cold (preamp_probe bench, schematic). We replaced it by a series stack of the tail's own unit.
Nine in series gave 0.388 mV at tt and +-11.1 mV at ss_cold; eight give 0.436, 0.398 and 0.489 mV
at tt, ss_cold and ff_hot, with +-12.5 mV at ss_cold.

## Residual offset of one sign

Over 100 seeds at tt (offset bench, schematic, `make mismatch`), the residuals run from +0.016 to
+0.528 mV, with a mean of +0.249 mV and a sigma of 0.134 mV. Seed 36 gives 0.528 mV, above the
0.5 mV stretch limit, while the 1.0 mV row holds for every seed. The cause is the search. Each
trial bit is kept or cleared on one decision and the last one is never rounded, so the trim stops
on the code just below the trip, and the residual spans up to a code step of one sign instead of
half a step either side.

We tried a fixed extra unit (half a code step) always steered to one side. The search simply
settled one code away, and the residual stayed one-sided: 0.112 to 0.464 mV with the unit on outp
and 0.048 to 0.432 mV with it on outn, against 0.08 to 0.40 mV without it (offset bench, tt, seeds
1 to 10, schematic). A shift that is present during the search moves the trip and the trim alike.
To centre the residual, the half step must switch on only after the last decision, which needs a
control line from the logic (cal_done) into the trim DAC and a new port on kokil_channel.

A smaller step was the second attempt. A reference stack of nine units instead of eight gave steps
of 0.388, 0.354 and 0.435 mV at tt, ss_cold and ff_hot (preamp_probe bench, schematic), and the
residual over the same 100 seeds stayed within 0.464 mV (`make mismatch`, schematic, tt). The range
at ss_cold fell to +-11.1 mV, below the +-12.25 mV that the offset budget needs, and the ff_hot step
still leaves no margin for DNL, so we kept eight units.

The third attempt is the fix. The trim DAC has a half-step cell (two unit sources in series) on a new
input th, which the column drives from cal_done. During the search th is low. Once cal_done rises,
the half unit moves to outp and lowers the offset by about half a step, so the residual straddles
zero. On the extracted core at tt without mismatch the search now ends on code 32 with -0.176 mV
instead of code 31 with +0.432 mV (offset bench). Over the 100 seeds the residual is -0.027 mV on
average with a sigma of 0.145 mV, and 0.336 mV at worst (`make mismatch`, schematic, tt). The new
port runs through kokil_trimdac, kokil_core and kokil_channel, and the layout places the cell in the
spare slot point-mirrored to the unit of bit 0.

## Latch bench off the preamp's output range

The latch_decision bench took its four common-mode levels from vdd alone (0.45 to 0.75 V below
1.7 V) and drove the latch through 100 kOhm. At ff, 1.62 V and 70 C the preamp outputs lie at 0.642
to 0.788 V at the end codes, so the top of that range was never decided, and the preamp's output
resistance is 231 to 338 kOhm at the three corners and 415 kOhm at ff with res and cap high
(preamp_probe bench, schematic). The bench now takes the lowest and highest outputs and the largest
output resistance from operating points of the preamp at codes 0 and 63 in the same run, and drives
each latch input through that resistance onto the preamp's own 0.29 pF output capacitor. Every
decision is right at the three corners and the four crossings, and the slowest takes 5.85 ns (ss at
1.62 V and 0 C, latch_decision bench, schematic). The preamp rides along in that transient and made
the run five times longer, so the largest step went from 10 to 100 ns, which moved no decision time
by more than 0.01 ns.

## Floating nodes kicked by the routing spines

In the first drawing of the core, the elec and eref met3 spines ran about 100 um beside the rst_n,
clk and hit spines. The extraction gave 13.8 fF from rst_n to elec, 8.6 fF from clk to elec and
9 fF from hit to eref, and elec jumped 45 mV at the reset edge (channel benches on the extracted
core, tt). The floating nodes now take no spine. Their met4 buses run straight down from the
capacitor array over the preamp, and the supply spines sit beside outp and outn.

## MIM top plate read as wiring

Magic counts met4 over a MIM capacitor as met4 over met3, so a full met4 top plate added 12.7 fF
between the plates of one 11 x 11 um unit (extraction of a test cell). Each unit now has a 2 x 2 um
met4 pad at one edge, and the vss sheet is slotted under each bus. The wiring of elec to vss fell
from 53 fF to 18 fF.

## Pedestal from one-sided reset routing

With the rst_n track joined to its left spine only, it passed under the elec bus but not the eref
bus (0.15 fF against 0.02 fF), and the pedestal was 0.45 mV on the extracted core against 0.021 mV
on the schematic (pedestal bench, tt). rst_n now takes spines on both sides.

## Supply step through the dummy electrode's pad

The met4 pad of the dummy electrode's vdd capacitor lay over the capacitor and gave eref 0.64 fF
more coupling to vdd than elec has, so a 100 mV supply step moved elec - eref by 0.144 mV (supply
bench, extracted core, ss_cold). A single via3 at the capacitor's edge now joins the plate.

## Inner latch node not found on the extracted core

The channel decks started the SR latch with `.ic v(xchannel.xcore.xlatch.q)=0`. In the extracted
core that node is xlatch_q, and signoff renames such paths only for a cell that the deck places
itself, so the run stopped on a warning. The decks now place kokil_core and kokil_bias as
kokil_channel does, with its vbn load, and start the latch with `.ic v(xcore.xlatch.q)=0`.

## Latch offset from one-sided routing

Once the channel ran on the extracted core, the untrimmed offset was 14.4 mV at tt and 12.3 mV at
ff_hot, and beyond the 16 mV of the trip search at ss_cold, where the trim saturated and left
6.9 mV (offset bench, no mismatch). The extraction showed the regeneration nodes of the latch
loaded unequally: 20.9 fF from clkb to one side and 0.53 fF to the other, 9.8 fF from hit to one
side only, 5.0 against 0.7 fF from clk and 5.7 against 1.75 fF from q and qb. clkb swings at the
start of every evaluation and hit holds the last decision, so the latch had a large offset and some
hysteresis. The latch rows now hold their two regeneration tracks next to the devices between vss
shield tracks, and every other latch net is routed in mirrored pairs with spines on both sides.
Each coupling now agrees within 0.1 fF between the two sides, and the switching nets couple 0.04
to 0.55 fF. The untrimmed offset without mismatch is 0.016 mV at ss_cold and 0.048 mV at tt.

## Neutralisation retuned for the wiring

The extracted wiring adds about 1 fF between each input and its neutralised output, so the 5.4 fF
capacitors of the schematic left the pull of eref off centre once the core was drawn. We tried 4.2,
5.1 and 5.8 fF on the extracted core (hit bench). 4.2 fF left 1.71% at 10 pA at ff_hot, and 5.1 fF
gave 0.29%, -0.24% and 0.97% at 10 pA but 1.74% at 2 pA at ff_hot, where the five-millisecond run
also holds some leakage of eref. With 5.8 fF (1.55 x 1.55 um) the pull lies between -0.93% and
+0.49% at both fluxes and all three corners.

## Circuit fault missed on the extracted core

The fault unequal_reset_switches first widened the reference reset switch in spice/kokil_sense.spice
alone, and pedestal_10us caught it at 0.89 mV at ff_hot while the channel ran on schematics. Once
the channel ran on the extracted core, the patched schematic was no longer simulated, and the
fault run reported that no item went from pass to fail. The patch now widens the switch in the
drawing too, the fault's build redraws the core, and the pedestal reads 0.549 mV at tt and
0.879 mV at ff_hot under it (pedestal bench, extracted core).

## Calibration outputs unknown before the first clock

The Icarus reset test holds por_n low from time zero with hit unknown, and it found all eight
outputs of kokil_cal unknown until the first falling clk edge at 50 us (16 unknown bits over two
samples, logic bench). With no edge on por_n an event-driven simulator never runs the asynchronous
clear, and only Verilator's two-state start had hidden this. The outputs are now gated by por_n
itself (trim reads 32, cal_done and cal_sat read 0 while por_n is low), and the same test finds no
unknown output.

## Latch bench operating points at ss_cold

Once the trim DAC had its half-step cell, every operating point of the latch_decision bench at
ss_cold fell back to a transient one, and code 63 no longer mirrored code 0 (0.612 and 0.628 V on
the outputs where 0.522 and 0.624 V were due, schematic). The bench's own check voided the run. No node floats
in that bench, so it now takes gmin of 1e-12 instead of the project's 1e-15, and every operating
point converges again at tt and ss_cold. th follows the bits at the end codes there, so the end
codes are exact mirrors.

## Model later than the transistors at 2 pA

The model's hit at 2 pA came one or two clocks after the transistors' at every corner (+0.91% at
tt, model bench in the CI run of 65a5ef9). In the 2 pA hit deck at tt, elec fell 20.07 mV between
100 us and 5650 us after rst_n rose, where 2 pA on the 0.5629 pF of the charge step gives 19.72 mV.
The cause was where C was read. The charge step was taken before calibration with both nodes at
vpre, so elec - eref swept from 0 to -18 mV, the side of the preamp's transfer that a hit never
visits. There the pair's common source follows elec less, so elec sees more of the gate
capacitance of its device, and C read 2% above the 0.5517 pF that the integration sees. The step is
now taken after calibration with vpref already 20 mV low, so elec - eref sweeps from +20 mV
towards zero as in a hit. C reads 0.5520 pF at tt, and the model's hit landed on the same clock as
the transistors' (5520 us both, model bench at tt, extracted core with the bias still a schematic).
On the drawn channel in the CI run of 38a64e5 the model's crossing falls about 1 us before the clock
edge at 5470 us after rst_n rises and the transistors' after it, so the model comes one clock early
(-0.91%). About 0.02 mV of threshold separates the two.

## Planted DAC fault under the model bench

With the patch trim_steering_crossed applied, the model bench's offset deck at tt gives trim code 63
and a residual of +14.608 mV (untrimmed +0.464 mV), where the design gives code 32 and -0.176 mV, so
the fitted step turns to -0.45 mV. The bench's 50 pA and 2 pA hit decks then end before the hit,
because their windows reach 26 mV of drop and the threshold is now about 34 mV, and the command stops
with an error. The fault was therefore aimed at function_tt and not at the model row. Its first run
was not counted as caught either: the func deck ended 1.4 ms after rst_n rose, saw no hit, and a
run that prints no figure does not turn a row from pass to fail. The func deck then ran 2.6 ms to
show thresholds up to 41 mV, which cost a millisecond of simulation at every corner. The fault is
now aimed at half_step, a DC row. The half-step cell is not crossed, so under the fault it moves
the DAC output against the code step and dac_transfer reads -0.536 code at tt. The func deck runs
1.6 ms again.

## Model leakage of the wrong sign

The model takes its differential leakage from the slope of elec - eref at zero flux in the
pedestal deck. Read on the clock edges, it came out -15 fA at ss_cold and +7 fA at ff_hot. With
both readings off the edges and ten whole periods apart it is -0.56 fA at tt, -19.8 fA at ss_cold
and -0.24 fA at ff_hot (model bench, extracted channel, `make linearity`). A negative figure means
that elec - eref rises, which no junction leakage out of elec gives. At ss_cold it is a rise of
16 uV over the 500 us, so it is more likely a slow settling of the nodes after the release than a
leakage. We have not found its cause. The model carries the figure as measured, and its hit at
2 pA lands on the transistors' clock at ss_cold.

## Bias resistors extracted under their width's name

Magic extracts each 0.35 um strip of the drawn bias as sky130_fd_pr__res_high_po_0p35 with its l
and no w, not as the schematic's res_high_po. netgen matches the two, and the kit's combined
library defines the 0p35 device as the generic model at w = 0.35 um, so the extracted reference
current equals the schematic's (1.0007 uA at tt, startup bench).

## Start-up leg probes on the extracted bias

The startup deck read the start-up leg's current from the device probes of xmkick and xmstart.
An extracted bias has its devices renumbered, and the probes failed. The deck now places copies of
the two devices outside the bias, whose terminals follow vbn, vbp and kick through B sources that
load none of them, and reads the copies. On the schematic this gives the old figure (7.68e-5 nA at
tt). The deck also prints kick_mv, the gate of xmstart.

## Dummy strips read as silent resistors

The noise bench checks that every poly resistor of the bias makes noise, because a resistor model
that goes silent in .noise would hide its share. With the bias drawn, the extraction keeps the two
dummy strips, each with both ends on vss, and the check failed on them (r.xbias.x4 and r.xbias.x10,
noise bench at tt). noise.py now reads the netlist and passes over the bias resistors whose two
ends share a net. The two real segments give 3.3e-13 V2 each at the preamp output.

## Whole channel over the CPU budget

The first `signoff run signoff/kokil.toml` with both blocks drawn spent 2347 s of wall time on its
rows alone and 257 minutes of CPU on 8 cores, with a few other runs beside it, before the changes
below. The 2 pA hits took 854 to 900 s each, where the CI run of 65a5ef9 gave 216 s at ff_hot on an
earlier machine. Neither the drawn bias nor the new timing costs this. The pedestal deck of 67a5eb4
and the new one, run side by side under the same load, both took 126 s of CPU a simulated
millisecond (85 s and 97 s, the new one running 90 us longer), so this machine is the slower one.
We cut the work that the rows do not need:

- the hit deck stops at the hit, and func two falling edges after it, so tstop only bounds a late
  hit;
- the channel decks solve with KLU, which took 70 s against 85 s on the pedestal deck with the same
  figures;
- the DAC fault moved from function_tt to half_step, a DC row, and func runs 1.6 ms instead of
  2.6 ms;
- the benches were listed longest first, in the belief that signoff starts the runs in the order
  of the configuration. It does not (see "Runs in the order of the rows").

The CI run of 38a64e5, before the last of these, took 1946 s of wall time and 166 minutes of CPU.
The longest runs there were the model bench at tt (692 s, four ngspice runs in one command), the
2 pA hit at ss_cold (458 s), quiet (438 s) and the 2 pA hit at tt (393 s). These four are over the
plan's six minutes a run, and the run is over its 20 minutes of wall time. The offset rows take
6,000 s of the CPU, thirty runs of about 200 s each at the search's reltol of 1e-4. With the
longest benches first, the CI run of 612599f took 1575 s of wall time and 156 minutes of CPU. The
2 pA hits at ss_cold (455 s) and tt (412 s) and the model bench (408 s) were still over six
minutes, and quiet took 281 s.


## Runs in the order of the rows

The folders of the CI run of 1422e8b show when each run started. The func and hit runs came
first, then the thirty offset runs, quiet, pedestal and startup, and the model bench only 992 s
into the rows, after every offset run had started. It then ran alone for its 478 s and set the
end of the rows at 1470 s. signoff starts the runs in the order of the rows that use them, the
locked rows first, whatever the order of the benches in the configuration. The locked order
cannot be changed, so the rows of our own now list the longest runs first, and the cheaper
offset runs below let the model bench start earlier.

## Cheaper transients, attempts

The whole-channel decks spend two thirds of their time loading the devices. A 50 pA frame of
2.07 ms took 10,893 accepted and 2,136 rejected time points, about three Newton iterations
each, at an average step of 0.19 us under the 500 ns cap (frames bench at tt, ngspice's
`rusage all`). Every deck holds a d_cosim instance, so ngspice lowers trtol from 7 to 1 for the
whole circuit. We tried the following with `signoff sim` on copies of the tree before 5eeb6b3,
on the 10 pA hit at tt, extracted channel, against the
reference run of 101.6 s with a threshold of 20.349 mV.

- `set xtrtol=7`: the latch flagged the hit at 10.37 mV, and the offset deck took 28% less time
  with the same decisions. Rejected.
- `set xtrtol=4`: the hit came at 4.92 mV. Rejected. xtrtol=3 gave 20.345 mV in 85.7 s and
  xtrtol=2 gave 20.348 mV in 96.6 s, but a setting one step from a wrong decision is not safe
  at other corners and seeds, so we kept trtol at 1.
- `method=gear`: 20.350 mV in 112 s, slower.
- The offset deck at the default reltol of 1e-3 instead of 1e-4: the same 22 decisions in each
  of five runs (nominal at the three corners and two mismatch seeds at tt), at 126 to 132 s
  against 175 to 185 s. The deck now runs at the default.

A later round, on the func bench at tt, extracted channel, against 33.2 s and a threshold of
20.349 mV, with the same tree and one setting changed at a time:

- largest step 1 us: 20.349 mV in 30.3 s. A fifth fewer time points, but each took more Newton
  iterations, and an earlier func run at 1 us had ended the search on code 27. Rejected.
- largest step 2 us: the hit came at 12.19 mV. Rejected.
- `method=gear` at 2 us and at 5 us: 18.53 mV and 13.09 mV. Rejected.
- `.option bypass=1`: 20.407 mV with the hit four clocks later, in 31.3 s. Rejected.
- clock source edges of 10 ns instead of 2 ns: 20.349 mV in 40.3 s, and the dips changed, since
  the kit buffer then sees a slower input. Rejected.

Two thirds of a run's devices are the trim DAC's 370 unit transistors, which sit still after
calibration but are evaluated at every step. About 240 time points fall in each clock period:
some 100 on the 500 ns cap between edges and the rest in the first 100 ns after each edge.

## Shorter offset search and earlier por_n

The simulator settings above gave nothing safe, so the decks now simulate less time with the
same checks:

- The offset deck's untrimmed search takes nine decisions over +-16 mV in 64 uV steps, and the
  trimmed one seven over +-2 mV in 32 uV steps, where both took eleven over +-16 mV in 32 uV
  steps. The trimmed search starts one clock after cal_done instead of two. The run is 1.255 ms
  long instead of 1.605 ms. A trip outside a span gives decisions of one kind only, and the
  measure fails on that. Starting the untrimmed search at the first rising edge, 25 us, failed
  every run, because the search is reset only on a falling edge with go low, and none comes
  before it.
- The other channel decks raise por_n at 60 us instead of 160 us, 58 us after the bias has
  settled. func, pedestal and supply gave the same figures at all three corners.

The first cut of the fine search started at code 512 and cleared the bit under test on a miss,
as the wide search does. Code 512 has no bit 6, so a trip below zero was never searched, and 14
of the 30 offset runs failed with a trip outside the range. The search now adds and takes off
its steps instead, and tests/cases/trip_search_tb.sv checks the bracket at every trip level of
both spans (tests/unit/test_trip_search.py). Over the 30 CI runs the trim codes were the same as
before, and the residuals moved by at most 32 uV in three of them, one step of the search.

On the machine of this round the CI run of 2326f2e, the tree before these changes, took 514 s of
wall time and 3,184 s of CPU for the rows of signoff/kokil.toml, where an earlier machine took
2009 s and the checks of 2e92ef1 took 1639 s. The same run with these changes took 445 s and
2,842 s of CPU, 13% less wall time. The CI run of c3b4509, with the model's counting modes
as well, took 472 s and 2,928 s of CPU. The same deck took up to 20% more CPU in one of these two
runs than in the other (the 2 pA hits), so the gain lies between 8% and 13%. The flow starts
late in the order of the rows, 243 s in, and ended them at 401 s, some 20 s after the last deck.
With four threads instead of two it gave the same figures in 102 s instead of 114 s alone, so
it now takes four, as most cores are free by then. Wall time depends on the machine three to one, so the 25 minutes are judged by
the ratio to the run of 2326f2e on the same machine. The CI run of b0a6e7f, with the unit tests
beside the builds, took 383 s and 2,363 s of CPU, but its 2 pA hits also took 92 to 107 s
against 141 to 164 s in the run of c3b4509, so much of that gain is the machine's. The CI run
of 4875861 took 500 s and 3,263 s of CPU with the frames bench at 892 s, against 556 s in the run
of b0a6e7f on the same decks. The CPU of one deck varies by a third between runs here, which hides
a gain of 10%. The simulated time is the steadier measure. Over the 58 deck runs of CI that
write their vectors (the model bench's own runs aside) it fell from 118.8 ms in the CI run of
2326f2e to 106.1 ms in that of 4875861, by 11%.

## Result bits above 31 read as garbage

The first frames run read count right and last as 22585 with saturated high, where 25 and low
were right. ngspice's Verilator shim tests each output bit with `1 << i` on an int, so bits 32 and
above of the 45-bit output vector were undefined. The wrapper now puts count or last in one
16-bit field, chosen by an input that the deck raises once the frame has closed, and the vector
is 29 bits wide.

## Count not read in the control block

The frames deck first read the count with `meas ... at={tend + 8u}`, and the measure found
nothing, because braces are not expanded inside .control. The instant is now passed with
`.csparam`.

## Result registers beside the counters

The first cut of the frame logic copied the counters into output registers when the frame
closed. The counters already stop there and hold until the next frame, so the copies only cost
area. Without them the routed logic has 737 cells and 5,321 um2 instead of 904 and 6,844 um2
(`make flow`), and the flow takes 315 s of CPU instead of 649 s.

## Model bench at the end of the rows

The CI run of 5eeb6b3 took 1781 s of wall time and 196 minutes of CPU, with the frames bench
added and the offset runs at 110 to 171 s each instead of about 190 s. Its rows ended at 1587 s.
The model bench started 948 s in and ran alone for 639 s at the end, with its four ngspice runs
one after the other. Its 2 pA hit takes longer than its offset, pedestal and 50 pA runs together
and needs none of them, so it now runs beside them. A model run at tt on its own then took 210 s
of wall time instead of about 480 s, with the same figures (-0.906%).
The CI run of 2e92ef1, with that change, still took 2009 s of wall time. Every run there was
slower, 13,805 s of CPU in all against 11,727 s (quiet 618 s against 462 s, the model bench 880 s
of CPU), so the change did not bring CI under its 25 minutes, and that stays open.

## Other mismatch draws for the same seeds

In the CI run of 5eeb6b3 the ten offset seeds gave an untrimmed offset of 3.02, 3.41 and 2.72 mV
at worst, where the run of 38a64e5 gave 4.94, 5.38 and 4.66 mV, and seed 1 at tt gave 0.624 mV
instead of 1.872 mV. The offset deck's reltol does not cause it, since both reltols gave the same
decisions for two seeds on the old deck. The kit buffer that drives rst_n moved from the fixture to
its column include, later in the deck, and nothing else in the netlists changed, so we take it that
the mismatch draws follow the order of the devices. The residual worst cases are the same, 0.240,
0.208 and 0.208 mV. The 100-seed record in doc/mismatch.md was
made with the old order.

## Tile logic larger than its strip

The first cut of kokil_pixel_logic kept the outputs of today's logic in every tile (count and last
with their +1, saturation at 65535 and the por_n gating of 32 result bits). It came to 3,063 um2
of cells after synthesis, more than the whole 60 x 53 um strip (3,180 um2), and placement stopped
at 118% utilisation. The tile now keeps raw results: hits, which wraps, the bus value at the last
counted hit, and a held flag. The foot's readout in kokil_column_logic adds the clock of the hit,
saturates at 65535, gives the time to threshold as count and gates both by por_n, and count_valid
sits at the foot. That leaves 42 flops and 2,053 um2 after synthesis. Port buffers (about 300 um2)
are left out with DONT_BUFFER_PORTS, because the ports meet the channel and the column's lines
inside the tile. A strip of 49 um (88% utilisation) stalled in detailed routing at 14 violations,
so 53 um stays.

## Clock layer above the strip's routing

With MAX_ROUTING_LAYER = met3 the floorplan stopped with ODB-0137, because the platform's
MIN_CLK_ROUTING_LAYER (met3) must lie below the maximum. It is met2 in the tile's configuration.
The platform's power grid puts straps on met4 and met5, so the strip has its own
(flow/strip_pdn.tcl): met1 rails and a vdd and vss pair of met2 straps at each side, which keeps
met4 and met5 free for the column's lines.

## Hold buffers in every tile

The foot launches the bus on the falling edge at which the tiles sample it. The tile's constraints
take the bus 1 ns or more after the edge, and the foot's make its outputs hold that long
(set_output_delay -min -1). The tile then needs no hold buffers (worst hold 0.25 ns), and the foot
carries 1,236 um2 of delay buffers once for the column. A budget of 0.5 ns would put hold buffers
into every tile.

## Spines on the protective plane

The sparse core ran its spines on met3, which is now the vss plane under the electrode. The spines
moved to met1 and the tracks to met2, and the tap rails reach the spines on met2 from their ends.
A rail between two others of its row reaches no spine, so mixed rows keep each supply segment at a
row end.

## Drops through the plane near the MIM units

KLayout's capm.2b_a (1.2 um from a bottom plate) and Magic's capm.11 (1.34 um from a capm) held
every island where a node drops through the plane 1.34 um from any capm, and the vias that tie the
plane down off every capm.

## Plate in pieces

The vss shields over the eref dummy and the output capacitors cut the plate into three pieces.
Only one touched elec, so C(elec) fell. There are now 1.6 um strips of plate between the shields,
and layout/kokil_core.py stops on a plate in more than one piece. A shield's tie (via4 on via3)
also landed on the eref dummy and shorted eref to vss; the ties now sit outside eref metal.

## Bus and spines under holes in the plane

While the plane had holes over the clocks bus and the spines, every clocks line coupled 2 to 38 aF
to elec and none to eref, and elec coupled 4.3 fF to the latch's clkb. All drops now lie inside the
stack, over the plane's unbroken part, and the extraction holds no capacitance from any clocks
line to elec or eref.

## Unequal tracks of the floating nodes

The preamp pair in the latch's n row put elec and eref tracks beside the latch's clkb (4.3 and
4.5 fF), and the packing of the reset switches' row gave elec and eref tracks different levels, so
rst_n coupled 0.32 fF to elec and 0.52 fF to eref and vpre 1.42 fF against vpref's 0.70 fF. The
pair has its own row between the quiet vbn row and the reset switches, and that row's tracks take
a fixed order (outp and outn, then elec and eref), which gives 0.316 and 0.319 fF from rst_n and
1.42 fF from each precharge line.

## Reset switch wells against the latch's input well

Once the spacing between rows was dropped, the n-wells of the reset switches (vpre and vpref)
touched the latch input's well (on its tail), and LVS found vpre and vpref shorted. Wells of
different nets keep an n row or 1.4 um between them.

## Dummy electrode that missed at the corners

The dummy on eref was two MIM units matched to the bench's ideal 5 fF and 20 fF. The plate that
replaces them is wiring, which Magic extracts with one set of coefficients for every corner, while
a MIM follows the cap corner by about 11%, so a MIM dummy matched to the plate at tt would miss by
some 1.5% at the corners. The dummy is now a met4 eref plate of 40 by 17.6 um between the met3
plane and a met5 vss shield, sized from the extraction. node_match reads -0.063%, -0.068% and
-0.053% (signoff run of signoff/kokil_core.toml).

## Half step read on the core

With the core placed in dac_transfer beside the DAC alone, at reltol 1e-6, 15 of the 66 operating
points fell back to gmin stepping and 7 to source stepping and a transient operating point, which
moved some DAC currents by several steps (code 4 read -473.7 nA instead of -397.5 nA) and took
169 s. At reltol 1e-5 every operating point converges directly, the DAC's figures equal those of
the old deck and the run takes about 21 s; 1e-5 of 450 nA is far below a 14 nA step. The DAC's
INL also read 0 whenever the mean step was negative, because abs() was taken before the division
by the step. The core's output transfer bows (steps of 4.03 mV at the end codes and 3.89 mV about
code 32), so the half step is taken against the mean step from code 24 to 40.

## Count within one of the prediction

count_exact now predicts N = ceil(C·20 mV/(I·T) + 1/2) from the deck's own C and the 20 mV that it
drives, and the count may differ by one near a whole cycle. A channel that trips at 25 mV then
fails at 50 pA with the tt node (3 counts against 5) but passes at 10 pA at tt (2 against 3) and at
50 pA at ss_cold (3 against 4). count_cycle holds the first count within one clock of N as well,
which a 25 mV threshold misses by five clocks at 10 pA.

## Leakage read in the search's wake

The model's leakage was -19.8 fA at ss_cold. On the pedestal deck at ss_cold (schematic core),
elec - eref rises in steps of 4.28 uV at six rising clock edges between 370 and 920 us after the
release and then drifts by less than 0.1 uV over 0.7 ms, so a 500 us slope read -10 to -25 fA
from windows that start 110 to 510 us after the release and +0.03 fA from 1.01 ms. With reltol
1e-4 the same deck rises smoothly by 0.38 uV a period, and with chgtol 1e-17 in irregular steps, so
the steps are charge that the solver leaves on the floating nodes at the latch's kicks, not a
junction leakage. The model now reads its leakage from 1.01 ms after the release.

## Unit test clock off by one sample

The unit tests' clock took its phase from a float modulo, which moved sampled edges by one sample
and put a reading 0.5 us from an edge in one frame case. The clock now counts whole picoseconds.

## Whole-logic decks stalled at ss_cold

On the drawn tile, every deck with the frame logic at ss_cold (frames, kick) ran 15 to 30 minutes
of CPU where tt took one to three, and 8 us of power-up alone took 26 to 37 s of analysis with
some 45 Newton iterations a time point. The same runs on the schematic, and the column decks at
ss_cold, ran normally. Removing the bus buffers, swapping in the earlier logic library or holding
arm with a source changed nothing; replacing the B source of vpref by a PWL source, or leaving out
`.option klu`, brought 8 us back to about 1,100 iterations and 1 to 3 s. KLU is therefore left out
of the channel decks, which costs func at ss_cold about 8% (31.6 s of analysis against 29.2 s).
The same solver was behind two misses on the schematic core with the frame logic: a trim search
that ended on code 23 instead of 31 after the 16 bus buffers were added, and frames that tripped
some 4 mV late. Without KLU the 50 pA counting frame on the schematic at tt counts 5 against N's 5
with its first count on N (`signoff sim signoff/kokil.toml frames --corner tt --schematic`).

## Core area, attempts

The core and the tile are held at 4,000 um2 and 7,200 um2 (core_area and tile_area in
signoff/kokil_core.toml). Both stay open in signoff/pending.

- First attempt: the sparse stack redrawn in place at 60 um width, with long-channel devices as
  column rows (diffusion up, shared poly along x), each DAC unit's steering pair above its drain,
  met1 spines at both sides and met2 tracks. 60.0 x 121.08 um = 7,265 um2, tile 10,445 um2. Every
  spined net takes a full-width track level in each row, and 13 spines a side cost width.
- Second attempt: the latch's n and p rows merged into one (p devices in the middle), the latch's
  input pair in two fingers a device in common centroid, the preamp pair and the reset switches in
  one row, the free slot moved into the band above the stack, and the column lines carried over
  the strip on met4, which needs a fan-out band of 9.3 um at each end of the core. The steps gave
  7,823, 7,158, 7,236, 7,136, 6,791, 6,894, 6,869 and 6,894 um2 (the last with a vss track between
  outn's and eref's tracks). Final: 60.0 x 114.90 um = 6,894 um2, tile 10,074 um2.
- What sets the height now: the DAC with its complements and dummy rows (55.1 um), the top band
  (14.1 um), the latch (13.8 um) and its input (8.0 um) with their well spaces, the loads (10 um).
  A third attempt must place the DAC beside the latch and the loads with local routing between the
  blocks, which a stack of rows with side spines cannot do. Tiles mirrored in pairs would drop one
  fan-out band, but the pixel pitch would then alternate, which is the column's decision.

## Falling-edge step from the latch's tail

On the first attempt's drawing elec - eref stepped by 0.17 to 0.21 mV at every falling clock edge
(kick bench at tt: the same step across an edge with five bus lines changing and one with one), and
reset_recovery read 0.18 to 0.24 mV instead of 0.01 to 0.03 mV. The extraction couples any plate
above the plane (the met5 electrode, the met4 eref dummy and the Cr top plates) to the wells and
diffusions under it, and the latch's tail node sat under Cr and the dummy: 0.01 fF to elec and
0.10 fF to eref. The output capacitors now lie over the latch and its input pair, whose vss shields
cover both, and the dummy lies over the DAC. Every latch net is below 0.01 fF to both nodes, and
the step is 0.9 uV.

## Clocks lines coupled through the plane's holes and to vbn

Where the column lines fan out to their met4 via stacks, the plane has holes within the extraction's
8 um side halo of the plate, and the lines coupled 2 to 60 aF to elec. met5 vss shields over both
fan-outs and a vss met2 track above the top one bring that to 0. The fan-outs' met2 runs also
crossed vbn's spine, which ran the core's whole height, with 1.1 fF to the clocks lines; vbn's spine
now ends with its tracks, and the column must bring vbn to each tile.

## Merged latch row

The merged latch row's vdd rail lay between two vss rails, which reach no spine, so such a rail now
reaches its spine on met2 0.5 um above the row. The latch input's well (on its tail) then touched
the merged row's vdd well, and LVS put the tail on vdd, so 1.3 um of well space lies below the
latch and below the input pair. In the merged pair row outn's track ran beside eref's (2.00 fF
against outp's 0.79 fF to elec); a vss track now lies between them.

## Plate in pieces, again

Once the eref dummy's strap got a shield, the plate under Cs fell apart, and the gap between the
dummy's and the output capacitors' shields was exactly three 1.6 um strips, which the plate's
opening removes. The Cr shield's tie column went (its tie now lies between Cr and xcn2, so the
plate joins over Cr), and the gap is 0.5 um wider. node_match moved from -2.4% to +4.6% with each
change of the plate, and the dummy's height was set again from the extraction, 13.1 um.

## Open after the tile

- The planted fault unequal_reset_switches moves the pedestal at tt to 0.525 mV on the tile,
  against its 0.5 mV row, where the sparse core gave more margin. signoff's fault check catches it
  (CI run of fdfab95), but only just.
- vbn's spine ends with its tracks inside the core, and the strip carries no vbn, so the column
  must bring vbn to each tile.
- The flow bench runs two flows, 179 s of CPU for the tile and 169 s for the foot, 368 s in all
  (CI run of fdfab95).
- The 100-seed mismatch record, the 1 ms ramp runs, the crossings, the block tables and the
  model's long frames (doc/mismatch.md, doc/crossings.md, doc/blocks.md, doc/linearity.md) were
  made on the sparse core and have not been made again on the tile.
