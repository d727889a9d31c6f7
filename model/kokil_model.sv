// Real-number model of the kokil-hit channel, with the whole logic of the channel.

`timescale 1ns / 1ps

module kokil_model #(
  parameter real C_NODE   = 0.563e-12,  // F, whole elec node with the electrode
  parameter real PULL     = 0.0,        // fall of the floating eref per fall of elec
  parameter real VOS_MID  = 0.0,        // V, input offset at trim 32
  parameter real LSB      = 0.436e-3,   // V, fall of the offset per trim code, twice the half step
  parameter real PEDESTAL = 0.0,        // V, step of elec - eref as rst_n rises
  parameter real LEAK     = 0.0,        // A, differential leakage out of elec
  parameter real T_DECIDE = 6.0         // ns, clk rising to hit
) (
  input  logic        clk,
  input  logic        por_n,
  input  logic        rst_n,            // high releases the node, whatever the logic drives
  input  logic        mode  = 1'b0,     // 0 time to threshold, 1 self-reset counting
  input  logic        frame = 1'b0,
  input  real         iflux,            // A, drawn out of elec
  input  real         varm,             // V, vpre - vpref while arm is high
  output logic        hit,
  output logic [5:0]  trim,
  output logic        cal_done,
  output logic        cal_sat,
  output logic        arm,
  output logic        rst_ch_n,
  output logic [15:0] count,
  output logic [15:0] last,
  output logic        count_valid,
  output logic        overflow,
  output logic        saturated,
  output real         vdiff             // V, elec - eref at the last clock edge
);

  // LOGIC
  // The instance keeps the name cal, because the calibration bench forces hit at dut.cal.hit.
  kokil_logic cal (
    .clk         (clk),
    .por_n       (por_n),
    .hit         (hit),
    .mode        (mode),
    .frame       (frame),
    .trim        (trim),
    .cal_done    (cal_done),
    .cal_sat     (cal_sat),
    .arm         (arm),
    .rst_ch_n    (rst_ch_n),
    .count       (count),
    .last        (last),
    .count_valid (count_valid),
    .overflow    (overflow),
    .saturated   (saturated)
  );

  // CHANNEL RESET
  // The logic's rst_ch_n drives the channel. Benches that time the release themselves hold
  // rst_n high from their own instant and leave frame low, so rst_ch_n stays low meanwhile.
  logic released;

  assign released = rst_n || rst_ch_n;

  // COLUMN REFERENCE
  // vpref = vpre - varm * arm, so the nodes reset to the same level until arm rises.
  function automatic real reset_level();
    return arm ? varm : 0.0;
  endfunction

  // ELECTRODE CHARGE
  // The flux is held piecewise constant and summed at each change, so the nodes can be
  // read at any instant without a time step.
  real     drawn = 0.0;   // C, out of elec by the flux since the release
  real     flux  = 0.0;   // A, since mark
  realtime mark  = 0.0;   // ns
  realtime opened = 0.0;  // ns, last release
  real     step  = 0.0;   // V, elec - eref as the nodes were released

  always @(iflux) begin
    if (released) drawn = drawn + flux * ($realtime - mark) * 1e-9;
    mark = $realtime;
    flux = iflux;
  end

  always @(posedge released) begin
    drawn  = 0.0;
    mark   = $realtime;
    opened = $realtime;
    step   = reset_level() + PEDESTAL;
  end

  // NODES
  // In reset elec sits on vpre and eref on vpref. Once released, elec falls at I/C and
  // by its leakage, and eref follows the flux part by PULL.
  function automatic real difference(realtime now);
    real fall_flux, fall_leak;
    if (!released) return reset_level();
    fall_flux = (drawn + flux * (now - mark) * 1e-9) / C_NODE;
    fall_leak = LEAK * (now - opened) * 1e-9 / C_NODE;
    return step - fall_flux - fall_leak + PULL * fall_flux;
  endfunction

  // The offset falls by one step per code about its value at mid-code, and by half a step more
  // once the half-step cell follows cal_done.
  function automatic real offset(logic [5:0] code, logic half);
    return VOS_MID - LSB * (real'(code) - 32.0 + (half ? 0.5 : 0.0));
  endfunction

  // LATCH
  // It decides at the rising edge and the SR stage holds hit until the next one. In counting
  // mode the logic then holds the node in reset from hit to the next falling edge, so under a
  // steady flux every count cycle lasts ceil(tau/T + 1/2) periods, with tau = C * 20 mV / I.
  logic decision;

  always @(posedge clk) begin
    vdiff    = difference($realtime);
    decision = vdiff + offset(trim, cal_done) < 0.0;
    hit <= #(T_DECIDE) decision;
  end

  always @(negedge clk) vdiff = difference($realtime);

  initial hit = 1'b0;

endmodule
