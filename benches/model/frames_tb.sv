// Testbench that runs the channel model through the frame sequence of the transistor frames deck.

`timescale 1ns / 1ps

module frames_tb;

  // MODEL PARAMETERS
  // set with iverilog -P by benches/model/linearity.py from the model bench of a corner
  parameter real C_NODE   = 0.563e-12;
  parameter real PULL     = 0.0;
  parameter real VOS_MID  = 0.0;
  parameter real LSB      = 0.436e-3;
  parameter real PEDESTAL = 0.0;
  parameter real LEAK     = 0.0;

  // FRAME
  parameter real IFLUX  = 10e-12;  // A, from the end of the C window
  parameter bit  MODE   = 1'b1;    // mode of the measured frame
  parameter int  CLOCKS = 70;      // falling edges from the release to the close
  parameter real QTEST  = 10e-15;  // C, test charge in the C window
  parameter real VARM   = 20e-3;   // V

  // TIMING
  // The instants of the frames deck, which all follow from por_n, 10 us into a low phase of clk.
  // The model has no bias to settle, so por_n rises at 160 us here whatever the deck's tpre. arm
  // then rises at 600 us, the C window floats the node from 700 us for one clock, the flux starts
  // at 755 us, and the measured frame releases the node at 850 us. The test charge is a 10 us
  // current pulse.
  localparam realtime TCLK      = 50_000.0;
  localparam realtime TPOR      = 160_000.0;
  localparam realtime TARM      = TPOR + 9 * TCLK;
  localparam realtime TCRELEASE = TARM - 10_000.0 + 2 * TCLK;
  localparam realtime TCPULSE   = TCRELEASE + 5_000.0;
  localparam realtime TFLUX     = TCRELEASE + TCLK + 5_000.0;
  localparam realtime TINT      = TCRELEASE + 3 * TCLK;
  localparam realtime TEND      = TINT + CLOCKS * TCLK;

  logic        clk = 1'b0;
  logic        por_n = 1'b0;
  logic        mode = 1'b0;
  logic        frame = 1'b0;
  real         iflux = 0.0;
  real         varm = VARM;
  logic        hit;
  logic [5:0]  trim;
  logic        cal_done;
  logic        cal_sat;
  logic        arm;
  logic        rst_ch_n;
  logic [15:0] count;
  logic [15:0] last;
  logic        count_valid;
  logic        overflow;
  logic        saturated;
  real         vdiff;

  kokil_model #(
    .C_NODE   (C_NODE),
    .PULL     (PULL),
    .VOS_MID  (VOS_MID),
    .LSB      (LSB),
    .PEDESTAL (PEDESTAL),
    .LEAK     (LEAK)
  ) dut (
    .clk         (clk),
    .por_n       (por_n),
    .rst_n       (1'b0),
    .mode        (mode),
    .frame       (frame),
    .iflux       (iflux),
    .varm        (varm),
    .hit         (hit),
    .trim        (trim),
    .cal_done    (cal_done),
    .cal_sat     (cal_sat),
    .arm         (arm),
    .rst_ch_n    (rst_ch_n),
    .count       (count),
    .last        (last),
    .count_valid (count_valid),
    .overflow    (overflow),
    .saturated   (saturated),
    .vdiff       (vdiff)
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

  // RELEASES
  realtime released_at = -1.0;
  int      releases = 0;

  always @(posedge rst_ch_n) begin
    if ($realtime > TFLUX) begin
      if (released_at < 0.0) released_at = $realtime;
      releases++;
    end
  end

  task automatic stop(string message);
    $display("error: %s", message);
    $fatal(1);
  endtask

  // SEQUENCE
  initial begin
    #(TPOR) por_n = 1'b1;

    #(TARM - TPOR);
    if (!cal_done || !arm) stop("cal_done or arm is low as the C window's frame rises");
    frame = 1'b1;

    #(TCPULSE - TARM);
    iflux = QTEST / 10e-6;
    #(TCRELEASE + 10_000.0 - TCPULSE);
    frame = 1'b0;
    #(TCPULSE + 10_000.0 - TCRELEASE - 10_000.0);
    iflux = 0.0;

    #(TFLUX - TCPULSE - 10_000.0);
    iflux = IFLUX;
    mode  = MODE;
    #(5_000.0);
    frame = 1'b1;

    #(TEND - TCLK + 10_000.0 - TFLUX - 5_000.0);
    frame = 1'b0;
    #(TCLK - 2_000.0);

    if (released_at != TINT) stop($sformatf("the measured frame released the node at %0.3f us, not at %0.3f us",
                                            released_at / 1e3, TINT / 1e3));
    if (!count_valid) stop("count_valid is low after the frame closed");

    $display("trim = %0d", trim);
    $display("cal_sat = %0d", cal_sat);
    $display("mode = %0d", MODE);
    $display("frame_clocks = %0d", CLOCKS);
    $display("count = %0d", count);
    $display("last = %0d", last);
    $display("releases = %0d", releases);
    $display("overflow = %0d", overflow);
    $display("saturated = %0d", saturated);
    $finish;
  end

endmodule
