// Reset test of the trim search: counts unknown outputs once por_n is low.

`timescale 1ns / 1ps

module cal_reset_tb;

  // TIMING
  localparam realtime TCLK     = 50_000.0;   // ns, 20 kHz, rising at 25 us
  localparam realtime TKNOWN   = 200_000.0;  // hit leaves x
  localparam realtime TPOR     = 260_000.0;
  localparam realtime T_DECIDE = 6.0;

  // COMPARATOR
  // The channel model's offset equation at trim, decided at each rising edge
  localparam real VOS = 3.3e-3;
  localparam real LSB = 0.436e-3;

  // por_n is low from time zero by its declaration, so no reset edge reaches the logic
  logic       clk   = 1'b0;
  logic       por_n = 1'b0;
  logic       hit   = 1'bx;
  logic       known = 1'b0;
  logic [5:0] trim;
  logic       cal_done;
  logic       cal_sat;

  kokil_cal dut (
    .clk      (clk),
    .por_n    (por_n),
    .hit      (hit),
    .trim     (trim),
    .cal_done (cal_done),
    .cal_sat  (cal_sat)
  );

  initial begin
    #(TCLK / 2);
    forever begin
      clk = 1'b1;
      #(TCLK / 2);
      clk = 1'b0;
      #(TCLK / 2);
    end
  end

  always @(posedge clk)
    if (known) hit <= #(T_DECIDE) VOS - LSB * (real'(trim) - 32.0) < 0.0;
    else       hit <= #(T_DECIDE) 1'bx;

  // SAMPLING
  // 1 ns after time zero, after every clk edge and after every por_n edge
  int unknown_outputs = 0;
  int sampled_bits    = 0;

  task automatic sample(string when);
    logic [7:0] outputs;
    int         count = 0;
    outputs = {trim, cal_done, cal_sat};
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    sampled_bits += 8;
    unknown_outputs += count;
    if (count > 0)
      $display("unknown outputs at %0.3f us (%s): trim %b, cal_done %b, cal_sat %b",
               $realtime / 1e3, when, trim, cal_done, cal_sat);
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

  // SEQUENCE
  // A whole search with hit known, then a reset with hit unknown again
  initial begin
    #(TKNOWN) known = 1'b1;
    #(TPOR - TKNOWN) por_n = 1'b1;
    repeat (12) @(negedge clk);
    #10_000 por_n = 1'b0;
    known = 1'b0;
    repeat (3) @(negedge clk);
    #1_000;
    $display("sampled_bits = %0d", sampled_bits);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
