// Testbench that runs the channel model through one calibration and one hit.

`timescale 1ns / 1ps

module hit_tb;

  // MODEL PARAMETERS
  // set with iverilog -P by benches/model.py from the block simulations
  parameter real C_NODE   = 0.563e-12;
  parameter real PULL     = 0.0;
  parameter real VOS_MID  = 0.0;
  parameter real LSB      = 0.436e-3;
  parameter real PEDESTAL = 0.0;
  parameter real LEAK     = 0.0;
  parameter real IFLUX    = 2e-12;  // A
  parameter real VARM     = 20e-3;  // V

  // TIMING
  // The instants of benches/include/channel_bench.inc, counted from por_n, which rises 10 us into
  // a low phase of clk. The model has no bias to settle, so por_n rises at 160 us here whatever
  // the deck's tpre, and the hit time runs from TINT.
  localparam realtime TCLK      = 50_000.0;
  localparam realtime TPOR      = 160_000.0;
  localparam realtime TARM      = TPOR + 9 * TCLK;
  localparam realtime TINT      = TARM + 3 * TCLK - 5_000.0;

  logic       clk = 1'b0;
  logic       por_n = 1'b0;
  logic       rst_n = 1'b0;
  real        iflux = 0.0;
  real        varm = 0.0;
  logic       hit;
  logic [5:0] trim;
  logic       cal_done;
  logic       cal_sat;
  real        vdiff;

  kokil_model #(
    .C_NODE   (C_NODE),
    .PULL     (PULL),
    .VOS_MID  (VOS_MID),
    .LSB      (LSB),
    .PEDESTAL (PEDESTAL),
    .LEAK     (LEAK)
  ) dut (
    .clk      (clk),
    .por_n    (por_n),
    .rst_n    (rst_n),
    .iflux    (iflux),
    .varm     (varm),
    .hit      (hit),
    .trim     (trim),
    .cal_done (cal_done),
    .cal_sat  (cal_sat),
    .vdiff    (vdiff)
  );

  // CLOCK
  // rising at 25 us and every 50 us after
  initial begin
    #(TCLK / 2);
    forever begin
      clk = 1'b1;
      #(TCLK / 2);
      clk = 1'b0;
      #(TCLK / 2);
    end
  end

  // SEQUENCE
  realtime hit_at;
  realtime ideal;

  initial begin
    #(TPOR) por_n = 1'b1;
    #(TARM - TPOR);
    varm  = VARM;
    iflux = IFLUX;
    #(TINT - TARM);
    if (hit) begin
      $display("error: hit is high as rst_n rises at %0.3f us", $realtime / 1e3);
      $fatal(1);
    end
    if (!cal_done) begin
      $display("error: cal_done is low as rst_n rises");
      $fatal(1);
    end
    rst_n = 1'b1;
    ideal = C_NODE * VARM / IFLUX * 1e9;
    fork
      @(posedge hit) hit_at = $realtime;
      #(4 * ideal + 10 * TCLK) hit_at = -1.0;
    join_any
    if (hit_at < 0.0) begin
      $display("error: no hit within %0.1f us", (4 * ideal + 10 * TCLK) / 1e3);
      $fatal(1);
    end
    $display("trim = %0d", trim);
    $display("cal_sat = %0d", cal_sat);
    $display("hit_us = %0.4f", (hit_at - TINT) / 1e3);
    $display("ideal_us = %0.4f", ideal / 1e3);
    $display("err_pct = %0.4f", 100.0 * ((hit_at - TINT) / ideal - 1.0));
    $finish;
  end

endmodule
