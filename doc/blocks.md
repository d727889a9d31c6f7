# Block benches

These figures are schematic. Each comes from the block bench named in its section, run by `make blocks` through `signoff sim signoff/kokil.toml` on the blocks' schematics at the corners of its columns. `make blocks` writes this file again.

## preamp_probe

The preamp runs on its real bias, trim DAC and latch, with both inputs at 0.95 V behind the closed reset switches and their 2 kOhm buffers. The gain is taken at code 32. The step and the range are the input differences that level the outputs at codes 0 and 63. The levels at the end codes are read in a clocked transient at the end of a reset phase. The output resistance is the move of one output for 10 nA pushed into it alone, with both inputs at 0.95 V. The branch currents are read at code 32 with both inputs at 0.95 V, and the output pole where the impedance of outp has fallen by 3 dB. `make preamp-probe` runs `signoff sim signoff/kokil.toml preamp_probe --corner CORNER` at tt, ss_cold and ff_hot.

| figure | meaning | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `gain` | differential gain at code 32 |  | 8.973 | 8.071 | 10.02 |
| `lsb_mv` | code step at the input, mean of the 63 | mV | 0.4363 | 0.3982 | 0.4893 |
| `range_mv` | half the span of the 64 codes at the input | mV | 13.74 | 12.54 | 15.41 |
| `code0_pair_inp_vds_mv` | Vds of the inp device at code 0 | mV | 452.9 | 233.5 | 653.5 |
| `code0_pair_inn_vds_mv` | Vds of the inn device at code 0 | mV | 577.9 | 335.9 | 810.5 |
| `code0_tail_vds_mv` | tail Vds at code 0 | mV | 312 | 288.1 | 340.5 |
| `code0_outp_v` | outp at code 0 | V | 0.8899 | 0.6239 | 1.151 |
| `code0_outn_v` | outn at code 0 | V | 0.7649 | 0.5216 | 0.9941 |
| `code63_pair_inp_vds_mv` | Vds of the inp device at code 63 | mV | 576.6 | 334.9 | 808.9 |
| `code63_pair_inn_vds_mv` | Vds of the inn device at code 63 | mV | 453.8 | 234.3 | 654.6 |
| `code63_tail_vds_mv` | tail Vds at code 63 | mV | 312 | 288.1 | 340.5 |
| `code63_outp_v` | outp at code 63 | V | 0.7658 | 0.5223 | 0.9952 |
| `code63_outn_v` | outn at code 63 | V | 0.8886 | 0.6229 | 1.149 |
| `code0_outp_rout_kohm` | output resistance of outp at code 0 | kOhm | 337.7 | 335.6 | 335.2 |
| `code0_outn_rout_kohm` | output resistance of outn at code 0 | kOhm | 241.9 | 250.6 | 230.5 |
| `code63_outp_rout_kohm` | output resistance of outp at code 63 | kOhm | 242.4 | 251 | 231 |
| `code63_outn_rout_kohm` | output resistance of outn at code 63 | kOhm | 336.5 | 334.6 | 333.8 |
| `pair_ua` | current of one pair device at code 32 | uA | 1.482 | 1.214 | 1.927 |
| `diode_ua` | current of one diode load at code 32 | uA | 0.83 | 0.7312 | 0.9946 |
| `bleeder_ua` | current of one side's two bleeders | uA | 0.8788 | 0.6669 | 1.226 |
| `dac_reference_na` | trim DAC reference stack | nA | 110.9 | 92.77 | 140.3 |
| `dac_unit_na` | one trim DAC unit | nA | 7.201 | 5.834 | 9.312 |
| `pole_mhz` | output pole, from the impedance of outp | MHz | 1.348 | 1.18 | 1.564 |

## sense_settle

The reference level vpref steps 20 mV down through 2 kOhm while a kit buffer holds rst_n low. Each node carries the electrode's two elements and the preamp input. The settling time runs from the start of the step until eref stays within 10 uV of its final level. `make sense-settle` runs `signoff sim signoff/kokil.toml sense_settle --corner CORNER` at ss_cold.

| figure | meaning | unit | ss_cold |
|---|---|---|---|
| `settle_us` | settling to 10 uV | us | 0.3169 |
| `step_mv` | step on eref | mV | 20 |

## dac_transfer

The 64 codes are operating points with the trim bits at 0 and vdd, the DAC sinking from the preamp loads with both inputs at 0.95 V and vbn from the real bias. The current is that of outp less that of outn. DNL and INL are in code steps from the line through the end codes. The devices are nominal, so DNL shows only its systematic part. The bench prints every code, and the table shows four of them. `make dac-transfer` runs `signoff sim signoff/kokil.toml dac_transfer --corner CORNER` at tt.

| figure | meaning | unit | tt |
|---|---|---|---|
| `lsb_na` | mean code step | nA | 14.32 |
| `dnl_lsb_max` | largest DNL | LSB | 0.0009277 |
| `inl_lsb_max` | largest INL | LSB | 0.005902 |
| `monotonic` | monotonic, 1 or 0 |  | 1 |
| `half_step_lsb` | move as th rises at code 32 | LSB | 0.5362 |
| `code0_idiff_na` | current at code 0 | nA | -454.8 |
| `code31_idiff_na` | current at code 31 | nA | -10.99 |
| `code32_idiff_na` | current at code 32 | nA | 3.317 |
| `code63_idiff_na` | current at code 63 | nA | 447.1 |

## latch_decision

The latch decides 0.1 mV at four common-mode levels, from the lowest to the highest preamp output at trim codes 0 and 63. These levels come from operating points of the preamp on its real bias and trim DAC in the same run, with both inputs at 0.95 V. Each latch input is driven through the largest output resistance found there and carries the preamp's own 0.29 pF MIM output capacitor, so the kickback is read on the node that stands for the preamp output. `make latch-decision` runs `signoff sim signoff/kokil.toml latch_decision --corner CORNER` at tt, ss_cold and ff_hot.

| figure | meaning | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `preamp_low_v` | lowest preamp output | V | 0.7648 | 0.5216 | 0.994 |
| `preamp_high_v` | highest preamp output | V | 0.8899 | 0.6239 | 1.151 |
| `rsource_kohm` | source resistance, largest of the four | kOhm | 337.7 | 335.6 | 335.1 |
| `decision_ns_worst` | slowest decision | ns | 3 | 5.74 | 2.1 |
| `wrong_decisions` | wrong decisions of the 8 |  | 0 | 0 | 0 |
| `ivdd_na` | mean supply current | nA | 2.474 | 2.093 | 4.005 |
| `leak_na` | largest leakage in a held phase | nA | 0.04029 | 0.03226 | 2.002 |
| `kickback_mv` | kickback on the preamp output inp | mV | 72.22 | 55.12 | 97.97 |
| `kickback_diff_mv` | differential kickback on the preamp outputs | mV | 6.963 | 4.575 | 8.238 |
