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

The channel runs whole on transistors, with the trim logic in ngspice through d_cosim. Every figure
below is schematic, from `signoff run signoff/kokil.toml` unless the run column says otherwise. The
core is drawn (signoff/kokil_core.toml passes its DRC and LVS), but signoff/kokil.toml does not
simulate its extraction yet, so no figure here is extracted. Open rows and parts stand in
signoff/pending.

| figure | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| threshold, electrode drop at the hit | 20.75 mV | 20.78 mV | 20.43 mV | 17 to 23 mV | func |
| hit time error at 2 pA | +6.0% | +4.4% | +6.9% | within 15% | hit |
| hit time error at 10 pA | +7.6% | +7.4% | +6.7% | within 15% | hit |
| node capacitance | 0.562 pF | | | | hit, charge step |
| pull of eref, share of the fall of elec | 4.2% | | | | hit |
| residual offset after trim, worst of 10 seeds | 0.432 mV | 0.256 mV | 0.560 mV | 1.0 mV | offset |
| offset before trim, worst of 10 seeds | 4.46 mV | 4.59 mV | 4.46 mV | reported | offset |
| calibration | 7.8 clocks | 7.8 clocks | 7.8 clocks | 16 clocks | offset |
| hits in 5 ms at zero flux | | | 0 | 0 | quiet |
| pedestal 10 us after reset | 0.021 mV | 0.020 mV | 0.024 mV | 0.5 mV | pedestal |
| supply current | 6.03 uA | | | 20 uA | func |
| bias start-up, 1 us ramp | 1.08 us | 0.95 us | 0.93 us | 100 us | startup |
| elec - eref after a 100 mV supply step | 0.003 mV | 0.037 mV | 0.000 mV | 0.1 mV | supply |

The stretch row of 0.5 mV on the residual is missed at ff_hot, where two of the ten seeds give
0.56 mV. With a 1 ms supply ramp, func and offset at tt give the same figures as with the 1 us ramp:
a threshold of 20.75 mV, 6.03 uA, an untrimmed offset of 0.24 mV and a residual of 0.208 mV
without mismatch (`signoff sim signoff/kokil.toml BENCH --corner tt --at tramp=1e-3`).
The block benches and their figures are in doc/blocks.md, and the review findings with the run that
covers each are in doc/design_review.rst.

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
