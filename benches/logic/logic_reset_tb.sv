// Reset test of the channel logic: counts unknown outputs once por_n is low.

`timescale 1ns / 1ps

module logic_reset_tb;

  // TIMING
  localparam realtime TCLK     = 50_000.0;   // ns, 20 kHz, rising at 25 us
  localparam realtime TKNOWN   = 200_000.0;  // hit, mode and frame leave x
  localparam realtime TPOR     = 260_000.0;
  localparam realtime T_DECIDE = 6.0;
  localparam realtime T_FRAME  = 1_000.0;    // ns, clk rising to frame

  // CHANNEL
  // The latch reads the offset at trim, and once armed the node 20 mV above its threshold
  // falling at I/C from the release.
  localparam real VOS    = 3.3e-3;
  localparam real LSB    = 0.436e-3;
  localparam real C_NODE = 0.55e-12;
  localparam real V_STEP = 20e-3;
  localparam real FLUX   = 50e-12;

  // por_n is low from time zero by its declaration, so no reset edge reaches the logic
  logic        clk   = 1'b0;
  logic        por_n = 1'b0;
  logic        hit   = 1'bx;
  logic        mode  = 1'bx;
  logic        frame = 1'bx;
  logic        known = 1'b0;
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

  kokil_logic dut (.*);

  initial begin
    #(TCLK / 2);
    forever begin
      clk = 1'b1;
      #(TCLK / 2);
      clk = 1'b0;
      #(TCLK / 2);
    end
  end

  // The reset switches see rst_ch_n 1 ns late, after the decision of the same edge
  logic    switches_open;
  realtime released = 0.0;
  real     level;

  assign #1 switches_open = rst_ch_n;

  always @(posedge switches_open) released = $realtime;

  always @(posedge clk) begin
    level = VOS - LSB * (real'(trim) - 32.0);
    if (arm === 1'b1) level += V_STEP;
    if (switches_open === 1'b1) level -= FLUX * ($realtime - released) * 1e-9 / C_NODE;
    if (known) hit <= #(T_DECIDE) level < 0.0;
    else       hit <= #(T_DECIDE) 1'bx;
  end

  // SAMPLING
  // 1 ns after time zero, after every clk edge, por_n edge and input change
  localparam int BITS = 45;

  int unknown_outputs = 0;
  int sampled_bits    = 0;

  task automatic sample(string when);
    logic [BITS-1:0] outputs;
    int              unknown = 0;
    outputs = {trim, cal_done, cal_sat, arm, rst_ch_n, count, last, count_valid, overflow, saturated};
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown++;
    sampled_bits += BITS;
    unknown_outputs += unknown;
    if (unknown > 0)
      $display("unknown outputs at %0.3f us (%s): trim %b, cal_done %b, cal_sat %b, arm %b, rst_ch_n %b, count %b, last %b, count_valid %b, overflow %b, saturated %b",
               $realtime / 1e3, when, trim, cal_done, cal_sat, arm, rst_ch_n, count, last, count_valid,
               overflow, saturated);
  endtask

  initial begin
    #1 sample("start");
  end

  always @(clk) begin
    #1 sample(clk ? "clk rose" : "clk fell");
  end

  always @(por_n) begin
    #1 sample(por_n ? "por_n rose" : "por_n fell");
  end

  always @(hit or mode or frame) begin
    #1 sample("input changed");
  end

  // FRAMES
  task automatic run_frame(logic frame_mode, int clocks);
    mode = frame_mode;
    @(posedge clk) #(T_FRAME) frame = 1'b1;
    repeat (clocks + 1) @(negedge clk);
    @(posedge clk) #(T_FRAME) frame = 1'b0;
    @(negedge clk);
  endtask

  // SEQUENCE
  // A search with the inputs known, a counting and a timing frame, then a reset in the middle
  // of a counting frame with the inputs unknown again
  initial begin
    #(TKNOWN);
    known = 1'b1;
    mode  = 1'b1;
    frame = 1'b0;
    #(TPOR - TKNOWN) por_n = 1'b1;
    repeat (12) @(negedge clk);

    run_frame(1'b1, 20);
    run_frame(1'b0, 10);

    mode = 1'b1;
    @(posedge clk) #(T_FRAME) frame = 1'b1;
    repeat (8) @(negedge clk);
    @(posedge clk) #10_000 por_n = 1'b0;
    known = 1'b0;
    mode  = 1'bx;
    frame = 1'bx;
    repeat (3) @(negedge clk);
    #1_000;
    $display("sampled_bits = %0d", sampled_bits);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
