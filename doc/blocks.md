# Block benches

These figures are schematic. Each comes from the block bench named in its section, run by `make blocks` through `signoff sim signoff/kokil.toml` on the blocks' schematics at the corners of its columns. `make blocks` writes this file again.

## preamp_probe

The preamp runs on its real bias, trim DAC and latch, with both inputs at 0.95 V behind the closed reset switches and their 2 kOhm buffers. The gain is taken at code 32. The step and the range are the input differences that level the outputs at codes 0 and 63. The levels at the end codes are read in a clocked transient at the end of a reset phase. `make preamp-probe` runs `signoff sim signoff/kokil.toml preamp_probe --corner CORNER` at tt, ss_cold and ff_hot.

| figure | meaning | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `gain` | differential gain at code 32 |  | 8.952 | 8.178 | 9.805 |
| `lsb_mv` | code step at the input, mean of the 63 | mV | 0.4463 | 0.3665 | 0.5524 |
| `range_mv` | half the span of the 64 codes at the input | mV | 14.06 | 11.55 | 17.4 |
| `code0_pair_inp_vds_mv` | Vds of the inp device at code 0 | mV | 451.3 | 241.6 | 637.8 |
| `code0_pair_inn_vds_mv` | Vds of the inn device at code 0 | mV | 577.8 | 336.2 | 810 |
| `code0_tail_vds_mv` | tail Vds at code 0 | mV | 312 | 288.1 | 340.5 |
| `code0_outp_v` | outp at code 0 | V | 0.8898 | 0.6243 | 1.15 |
| `code0_outn_v` | outn at code 0 | V | 0.7633 | 0.5297 | 0.9783 |
| `code63_pair_inp_vds_mv` | Vds of the inp device at code 63 | mV | 577.8 | 336.2 | 810 |
| `code63_pair_inn_vds_mv` | Vds of the inn device at code 63 | mV | 451.3 | 241.6 | 637.8 |
| `code63_tail_vds_mv` | tail Vds at code 63 | mV | 312 | 288.1 | 340.5 |
| `code63_outp_v` | outp at code 63 | V | 0.7633 | 0.5297 | 0.9783 |
| `code63_outn_v` | outn at code 63 | V | 0.8898 | 0.6243 | 1.15 |

## sense_settle

The reference level vpref steps 20 mV down through 2 kOhm while a kit buffer holds rst_n low. Each node carries the electrode's two elements and the preamp input. The settling time runs from the start of the step until eref stays within 10 uV of its final level. `make sense-settle` runs `signoff sim signoff/kokil.toml sense_settle --corner CORNER` at ss_cold.

| figure | meaning | unit | ss_cold |
|---|---|---|---|
| `settle_us` | settling to 10 uV | us | 0.3395 |
| `step_mv` | step on eref | mV | 20 |

## dac_transfer

The 64 codes are operating points with the trim bits at 0 and vdd, the DAC sinking from the preamp loads with both inputs at 0.95 V and vbn from the real bias. The current is that of outp less that of outn. DNL and INL are in code steps from the line through the end codes. The devices are nominal, so DNL shows only its systematic part. The bench prints every code, and the table shows four of them. `make dac-transfer` runs `signoff sim signoff/kokil.toml dac_transfer --corner CORNER` at tt.

| figure | meaning | unit | tt |
|---|---|---|---|
| `lsb_na` | mean code step | nA | 14.64 |
| `dnl_lsb_max` | largest DNL | LSB | 0.0009402 |
| `inl_lsb_max` | largest INL | LSB | 0.005897 |
| `monotonic` | monotonic, 1 or 0 |  | 1 |
| `code0_idiff_na` | current at code 0 | nA | -461.1 |
| `code31_idiff_na` | current at code 31 | nA | -7.315 |
| `code32_idiff_na` | current at code 32 | nA | 7.315 |
| `code63_idiff_na` | current at code 63 | nA | 461.1 |

## latch_decision

The latch decides 0.1 mV at four common-mode levels over the preamp's output range, driven through 100 kOhm and a MIM capacitor on each input. `make latch-decision` runs `signoff sim signoff/kokil.toml latch_decision --corner CORNER` at ss_cold and ff_hot.

| figure | meaning | unit | ss_cold | ff_hot |
|---|---|---|---|---|
| `decision_ns_worst` | slowest decision | ns | 6 | 2.4 |
| `wrong_decisions` | wrong decisions of the 8 |  | 0 | 0 |
| `ivdd_na` | mean supply current | nA | 2.041 | 3.987 |
| `leak_na` | largest leakage in a held phase | nA | 0.01301 | 1.978 |
| `kickback_mv` | kickback on inp | mV | 59.93 | 101.6 |
| `kickback_diff_mv` | differential kickback | mV | 4.384 | 8.9 |
