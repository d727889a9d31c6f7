# kokil-hit

kokil-hit is a self-calibrating electron-hit channel for a direct-detection pixel chip in scanning
electron microscopes, in SKY130 at 1.8 V (1.62 to 1.98 V) over 0 to 70 C. A floating electrode on a
0.5 pF MIM capacitor is read against a matched, shielded reference capacitor by one NMOS pair, so
reset feedthrough and supply coupling cancel in one phase. The reference precharges 20 mV lower, and
a StrongARM latch clocked at 20 kHz flags the hit once the electrode has lost 20 mV. A 6-bit current
trim DAC in the preamp loads, set at power-up by a successive-approximation search in SystemVerilog,
nulls the offset. A beta multiplier biases the channel.

```
 elec --[Cs]--+--> preamp --> StrongARM + SR --> hit
 eref --[Cr]--+      ^  ^           ^ clk
   reset switches    |  +-- trim DAC <-- t0..t5 <-- kokil_cal (SAR)
                     +----- bias (beta multiplier)
```

## Results

The channel runs whole on transistors, with the trim logic in ngspice through d_cosim. The core
(sense capacitors, preamp, latch and trim DAC) is drawn by layout/kokil_core.py and simulated from
its extraction (capacitance only). The bias is still a schematic, and signoff labels such mixed runs
"met on the schematic". The view column says which netlist each figure comes from. Every figure
comes from `signoff run signoff/kokil.toml` in .ci/run on a clean clone (commit 56b1b1e), with ten
fixed seeds of mismatch for the offset rows, unless the run column says otherwise. Open rows and
parts stand in signoff/pending.

| figure | tt | ss_cold | ff_hot | limit | view | run |
|---|---|---|---|---|---|---|
| threshold, electrode drop at the hit | 21.10 mV | 21.18 mV | 20.66 mV | 17 to 23 mV | extracted core | func |
| hit time error at 2 pA | +0.55% | +0.53% | +1.37% | within 15% | extracted core | hit |
| hit time error at 10 pA | +3.03% | +3.54% | +1.17% | within 15% | extracted core | hit |
| node capacitance | 0.563 pF | 0.633 pF | 0.499 pF | | extracted core | hit, charge step |
| pull of eref, share of the fall of elec, 2 pA | -0.31% | -0.93% | +0.41% | 1.5% (plan) | extracted core | hit |
| residual offset after trim, worst of 10 seeds | 0.400 mV | 0.368 mV | 0.464 mV | 1.0 mV (0.5 mV stretch) | extracted core | offset |
| offset before trim, worst of 10 seeds | 3.95 mV | 4.11 mV | 4.05 mV | reported | extracted core | offset |
| calibration | 7.8 clocks | 7.8 clocks | 7.8 clocks | 16 clocks | extracted core | offset |
| hits in 5 ms at zero flux | | | 0 | 0 | extracted core | quiet |
| drift of elec - eref over 5 ms at zero flux | | | -0.058 mV | | extracted core | quiet |
| pedestal 10 us after reset | 0.023 mV | 0.025 mV | 0.026 mV | 0.5 mV | extracted core | pedestal |
| supply current | 6.11 uA | 4.99 uA | 8.06 uA | 20 uA at tt | extracted core | func |
| bias start-up, 1 us ramp | 1.27 us | 1.32 us | 1.18 us | 100 us | schematic | startup |
| elec - eref after a 100 mV supply step | 0.053 mV | 0.003 mV | 0.069 mV | 0.1 mV (own row) | extracted core | supply |
| capacitance of eref against elec | -0.07% | -0.04% | -0.10% | 1% (own row) | extracted core | core, signoff/kokil_core.toml |
| core area | 30,769 um2 | | | | layout | signoff/kokil_core.toml |

With a 1 ms supply ramp, func and offset at tt give the same figures as with the 1 us ramp: a
threshold of 21.10 mV, 6.11 uA, an untrimmed offset of 0.048 mV and a residual of 0.432 mV without
mismatch (`signoff sim signoff/kokil.toml BENCH --corner tt --at tramp=1e-3`, extracted core).
Over 100 seeds at tt the residual reaches 0.528 mV for one seed, above the 0.5 mV stretch limit,
because the search leaves the residual on one side (doc/mismatch.md, schematic). The block benches
and their figures are in doc/blocks.md, the crossings in doc/crossings.md, and the review findings
with the run that covers each in doc/design_review.rst. The core's layout is pictured in
doc/kokil_core_layout.png.

CI takes about 8 minutes of wall time on 8 cores and 50 minutes of CPU. The longest run is the
2 pA hit at tt, 192 s of CPU. .ci/run prints the CPU time of every bench and corner.

## Use

On a new machine with the image's ngspice, Verilator, sky130A kit and `signoff`:

    make          # builds the logic for d_cosim, then runs the whole channel at tt: hit time and offset
    make test     # unit tests of the bench measures, then signoff run on each configuration

`make blocks` runs the block benches and writes doc/blocks.md. `signoff sim signoff/kokil.toml
BENCH --corner tt` runs one bench at one corner. `make mismatch` runs the offset bench over 100 seeds
at tt (about an hour of CPU, four runs at a time) and writes doc/mismatch.md with its histogram. It
is not part of `make test`, and it needs matplotlib (`python3 -m pip install matplotlib`).
`make crossings` runs the shortest bench of each block at the three corners and at the four
crossings of the ranges (about 4 minutes of CPU) and prints the tables that doc/crossings.md keeps.
It is not part of `make test` either.
`make layout` draws the core (layout/kokil_core.py) into build/gds/kokil_core.gds, and
`signoff run signoff/kokil_core.toml` checks it: Magic's and KLayout's DRC, LVS, extraction and the
match of the two nodes' capacitances. `make layout-png` redraws doc/kokil_core_layout.png.

`signoff` is a tool that the project needs. Only its last line SIGNOFF PASS means signed off.
While rows stand in signoff/pending, a run ends SIGNOFF OPEN.

## Benches

| bench | deck | what it prints |
|---|---|---|
| func | benches/func.sp | threshold_mv, idd_ua |
| hit | benches/hit.sp | err_pct, c_node_pf, eref_pull_pct at 2 pA and 10 pA |
| offset | benches/offset.sp | untrimmed_mv, residual_mv, cal_clocks, over ten seeds |
| quiet | benches/quiet.sp | hits, cm_drift_mv, diff_drift_mv over 5 ms |
| pedestal | benches/pedestal.sp | pedestal_mv |
| supply | benches/supply_step.sp | step_mv, common_step_mv |
| startup | benches/startup.sp | settle_us at both ramps |

The channel decks share benches/include/channel_bench.inc. It powers the channel from a ramped
supply, drives clk, rst_n and por_n through kit buffers and the precharge levels through 2 kOhm,
models the electrode with its current source and couplings, and releases por_n 100 us or more after
the bias has settled. The node capacitance is measured by a 10 fC charge step while both nodes float
before calibration. Every hit measure and count starts at the rst_n edge that opens the integration.
The offset deck finds the trip point with a binary search of its own on V(elec) - V(eref), before
por_n and after cal_done, with both nodes held in reset.
