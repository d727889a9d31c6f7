# Crossings

The three corners move process, supply, temperature and passives together: ss_cold is slow
devices at 1.62 V and 0 C with res and cap high, and ff_hot is fast devices at 1.98 V and 70 C
with res and cap low. A block can still fail where these pull apart, so we run the shortest bench
of each block once at four crossings of the ranges, on the schematics.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_1v62_0c | ss | 1.62 V | 0 C | typical |
| ff_1v62_70c | ff | 1.62 V | 70 C | low |
| ss_rc_low | ss | 1.80 V | 27 C | low |
| ff_rc_high | ff | 1.80 V | 27 C | high |

ss_cold already holds slow devices at 1.62 V and 0 C with high passives, so the slow and cold
crossing takes typical passives. The fast and hot crossing at low supply keeps the low passives of
ff_hot. The two passive crossings sit at the nominal 1.8 V and 27 C, so that they show the passives
alone. We also ran them once at the supply and temperature ends that make each of them worse
(see below).

## Runs

`make crossings` runs each bench below once at tt, ss_cold, ff_hot and the four crossings, into
build/crossings/BENCH/CORNER. The corners come from signoff/kokil.toml. The crossings come from
benches/crossings/kokil_crossings.toml, a configuration of kind models with the same cells and
benches and corners of its own. It is kept out of signoff/, so `make test` does not run it.
benches/crossings/crossing_table.py then prints the tables below, and fails on any figure that a
run did not print.

| block | bench | command |
|---|---|---|
| sense | sense_settle | `signoff sim CONFIG sense_settle --corner CORNER` |
| preamp | preamp_probe | `signoff sim CONFIG preamp_probe --corner CORNER` |
| latch | latch_decision | `signoff sim CONFIG latch_decision --corner CORNER` |
| trim DAC | dac_transfer | `signoff sim CONFIG dac_transfer --corner CORNER` |
| bias | startup | `signoff sim CONFIG startup --corner CORNER --at tramp=1e-6,1e-3` |

A pass takes about 4 minutes of CPU. latch_decision takes 14 to 27 s a run and every other bench
2 to 15 s.

## Results

Every figure is schematic, from one `make crossings` pass. The first three columns are the corners,
for comparison.

### sense

| figure | unit | tt | ss_cold | ff_hot | ss_1v62_0c | ff_1v62_70c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| settling of the 20 mV step to 10 uV (`settle_us`) | us | 0.2303 | 0.3169 | 0.1668 | 0.2494 | 0.165 | 0.1929 | 0.2783 |
| step on eref (`step_mv`) | mV | 20 | 20 | 20 | 20 | 20 | 20 | 20 |

### preamp

| figure | unit | tt | ss_cold | ff_hot | ss_1v62_0c | ff_1v62_70c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| differential gain at code 32 (`gain`) |  | 8.973 | 8.071 | 10.02 | 8.462 | 9.763 | 9.47 | 8.867 |
| code step at the input (`lsb_mv`) | mV | 0.4363 | 0.3982 | 0.4893 | 0.3977 | 0.4699 | 0.4315 | 0.444 |
| half the trim span at the input (`range_mv`) | mV | 13.74 | 12.54 | 15.41 | 12.53 | 14.8 | 13.59 | 13.99 |
| least pair Vds at the end codes (`pair_vds_min_mv`) | mV | 452.9 | 233.5 | 653.5 | 201.7 | 301.5 | 316.3 | 567.3 |
| least tail Vds at the end codes (`tail_vds_min_mv`) | mV | 312 | 288.1 | 340.5 | 282.2 | 339.3 | 288.2 | 333.7 |
| lower output at code 0 (`code0_outn_v`) | V | 0.7649 | 0.5216 | 0.9941 | 0.4838 | 0.6409 | 0.6045 | 0.901 |
| higher output at code 0 (`code0_outp_v`) | V | 0.8899 | 0.6239 | 1.151 | 0.5909 | 0.7876 | 0.7348 | 1.027 |
| output resistance, higher output (`code0_outp_rout_kohm`) | kOhm | 337.7 | 335.6 | 335.2 | 303.2 | 330 | 275.9 | 414.7 |
| output resistance, lower output (`code0_outn_rout_kohm`) | kOhm | 241.9 | 250.6 | 230.5 | 227.1 | 231.2 | 207.5 | 284.4 |

### latch

| figure | unit | tt | ss_cold | ff_hot | ss_1v62_0c | ff_1v62_70c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| lowest preamp output of the end codes (`preamp_low_v`) | V | 0.7648 | 0.5216 | 0.994 | 0.4838 | 0.6408 | 0.6045 | 0.9009 |
| highest preamp output of the end codes (`preamp_high_v`) | V | 0.8899 | 0.6239 | 1.151 | 0.5909 | 0.7875 | 0.7347 | 1.027 |
| source resistance (`rsource_kohm`) | kOhm | 337.7 | 335.6 | 335.1 | 303.1 | 330 | 275.9 | 414.6 |
| slowest decision at 0.1 mV (`decision_ns_worst`) | ns | 3 | 5.74 | 2.1 | 5.77 | 3.43 | 3.4 | 2.8 |
| wrong decisions of the 8 (`wrong_decisions`) |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| kickback on the preamp output (`kickback_mv`) | mV | 72.22 | 55.12 | 97.97 | 64.86 | 93.98 | 87.14 | 61.82 |
| differential kickback on the preamp outputs (`kickback_diff_mv`) | mV | 6.963 | 4.575 | 8.238 | 5.114 | 7.646 | 7.464 | 5.839 |
| largest leakage in a held phase (`leak_na`) | nA | 0.04029 | 0.03226 | 2.002 | 0.03212 | 1.424 | 0.03649 | 0.1984 |

### trim DAC

| figure | unit | tt | ss_cold | ff_hot | ss_1v62_0c | ff_1v62_70c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| mean code step (`lsb_na`) | nA | 14.32 | 11.6 | 18.51 | 13.47 | 17.53 | 17.87 | 12.02 |
| largest DNL (`dnl_lsb_max`) | LSB | 0.0009277 | 0.0007561 | 0.001097 | 0.0007653 | 0.001007 | 0.0008208 | 0.001022 |
| largest INL (`inl_lsb_max`) | LSB | 0.005902 | 0.004821 | 0.006966 | 0.004881 | 0.006403 | 0.005228 | 0.006513 |
| monotonic, 1 or 0 (`monotonic`) |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

### bias

| figure | unit | tt | ss_cold | ff_hot | ss_1v62_0c | ff_1v62_70c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| start-up, 1 us ramp (`settle_us`) | us | 1.27 | 1.321 | 1.177 | 1.228 | 1.26 | 1.084 | 1.183 |
| start-up, 1 ms ramp (`settle_us`) | us | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mirrored unit current (`iref_ua`) | uA | 1.001 | 0.8223 | 1.298 | 0.9698 | 1.273 | 1.297 | 0.8114 |

## What held

Every block works at every crossing. The only row that these benches measure, bias_startup
(100 us), is met at each of them, so no row was added and nothing was listed.

- The latch decided all eight 0.1 mV cases at each crossing, over the whole range of the preamp
  outputs and through their own resistance, within 5.77 ns. At ff, 1.62 V and 70 C the outputs lie
  at 0.641 to 0.788 V, between the ss_cold and tt ranges.
- The slow and cold crossing is the tightest for the preamp. The least pair Vds falls to 201.7 mV
  and the lower output to 0.484 V, against 233.5 mV and 0.522 V at ss_cold, and the gain stays
  at 8.5.
- The trim range is +-12.53 mV there, just above the +-12.25 mV that 3.5 sigma of the untrimmed
  offset needs. The code step stays within 0.47 mV at every crossing.
- The DAC is monotonic, and its DNL and INL stay below 0.007 of a step. The bias starts within
  1.33 us from the fast ramp.
- ff with res and cap high gives the largest output resistance, 415 kOhm. The kickback on the
  preamp output stays within the 55.1 to 98.0 mV of the corners.
- These runs include the half-step cell of the trim DAC, held low as during the search, except
  that the latch bench raises it with the bits at code 63.

## Passive crossings at the supply and temperature ends

High bias current on slow devices is worst at low supply and cold, and low bias current on fast
devices is worst for the PMOS latch input at high supply and hot. We ran ss_rc_low at 1.62 V and
0 C and ff_rc_high at 1.98 V and 70 C once with `signoff sim benches/crossings/kokil_crossings.toml
BENCH --corner CORNER --at vdd=V --at temp=T` (schematic). These runs are not part of
`make crossings`. They were made with 5.4 fF of neutralisation in the preamp, where the core now
has 5.8 fF, and before the trim DAC had its half-step cell, which the other tables include. At the corners that change moved the sense settling by less than 0.01 us and left
the other figures here as they were.

| figure | unit | ss_rc_low, 1.62 V, 0 C | ff_rc_high, 1.98 V, 70 C |
|---|---|---|---|
| preamp outputs at the end codes | V | 0.433 to 0.545 | 1.093 to 1.235 |
| output resistance, largest | kOhm | 266.1 | 424.9 |
| least pair Vds | mV | 158.9 | 736.9 |
| gain at code 32 | | 8.91 | 9.06 |
| code step at the input | mV | 0.399 | 0.495 |
| half the trim span at the input | mV | 12.57 | 15.60 |
| slowest decision at 0.1 mV, wrong decisions | ns | 5.89, 0 | 2.3, 0 |
| kickback on the preamp output | mV | 82.4 | 71.4 |
| DAC step, monotonic | nA | 16.32, 1 | 13.39, 1 |
| sense settling | us | 0.130 | 0.282 |

Both held. The pair keeps its gain at 159 mV of Vds, and the code step of 0.495 mV at ff with
high passives at 1.98 V and 70 C is the closest to the 0.5 mV of the plan that we have seen.
