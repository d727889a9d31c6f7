kokil-hit whole channel, move of elec - eref as the column's clocks bus counts, zero flux

* PARAMETERS
.param tramp = 1u
.param tpre = 35u
.param iflux = 0
.param qtest = 0
.param dstep = 0
.param varm = 20m
.param tstop = {tint + 17 * tclk + 15u}

* FIXTURE
.include "benches/include/channel_bench.inc"
.include "benches/include/frame_logic.inc"

* FRAME
* One time-to-threshold frame at zero flux, released at tint, so the node floats 20 mV above eref
* and never trips. The falling edge 16 clocks after the release takes the clocks bus from 15 to 16
* (five bits), the next one from 16 to 17 (one bit). Each reading lies 10 us from its falling edge
* and 15 us from the nearest rising edge, away from the latch's kick.
.param tint = {tarm - 10u + 2 * tclk}
.param tstep = {tint + 90u}
.param tcpulse = {tint}
.param tflux = {tint}
vframe frame 0 pwl(0 0 {tarm} 0 {tarm + 2n} {vdd})
vmode mode 0 0
* The result field shows the clocks bus for the whole run.
vshowcount show_count 0 0
vshowlast show_last 0 0
.csparam tcarry0 = {tint + 16 * tclk - 10u}
.csparam tcarry1 = {tint + 16 * tclk + 10u}
.csparam tsingle0 = {tint + 17 * tclk - 10u}
.csparam tsingle1 = {tint + 17 * tclk + 10u}
.csparam vbus = {vdd}

.control
save v(diff) v(rst_n) v(hit) v(clk) v(clocks0) v(clocks1) v(clocks2) v(clocks3) v(clocks4) v(clocks5)
+ v(clocks6) v(clocks7) v(clocks8) v(clocks9) v(clocks10) v(clocks11) v(clocks12) v(clocks13)
+ v(clocks14) v(clocks15)
run
rusage time

* BUS VALUES
* The bus must carry through five bits at the first edge and change one bit at the second.
let carry_bits = 0
let single_bits = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level0 find v(clocks$bit) at=$&tcarry0
  meas tran level1 find v(clocks$bit) at=$&tcarry1
  meas tran level2 find v(clocks$bit) at=$&tsingle0
  meas tran level3 find v(clocks$bit) at=$&tsingle1
  let carry_bits = carry_bits + abs(floor(level1 / vbus + 0.5) - floor(level0 / vbus + 0.5))
  let single_bits = single_bits + abs(floor(level3 / vbus + 0.5) - floor(level2 / vbus + 0.5))
end

* KICK
meas tran carry0 find v(diff) at=$&tcarry0
meas tran carry1 find v(diff) at=$&tcarry1
meas tran single0 find v(diff) at=$&tsingle0
meas tran single1 find v(diff) at=$&tsingle1
meas tran hits max v(hit) from=$&tcarry0 to=$&tsingle1
let carry_uv = 1e6 * (carry1 - carry0)
let single_uv = 1e6 * (single1 - single0)
let kick_signed_mv = floor(carry_uv - single_uv + 0.5) / 1e3
let kick_mv = abs(kick_signed_mv)
let hit_high = floor(hits / vbus + 0.5)
print carry_bits single_bits kick_mv kick_signed_mv carry_uv single_uv hit_high
.endc

.end
