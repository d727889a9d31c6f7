// Tile logic of one kokil-hit channel: its trim code, channel reset and hit results.

module kokil_pixel_logic (
  input  logic        clk,
  input  logic        por_n,
  input  logic        hit,
  input  logic [15:0] clocks,        // column bus, falling edges since the release
  input  logic [2:0]  sar,           // column bus, trim bit under test
  input  logic        start,         // column bus, this edge accepts a frame
  input  logic        run,           // column bus, the channels integrate
  input  logic        counting,      // column bus, self-reset counting
  output logic [5:0]  trim,
  output logic        cal_sat,
  output logic        rst_ch_n,
  output logic [15:0] hits,          // counted self-resets, counting mode only, wrapping
  output logic [15:0] hit_clock,     // clocks bus at the last counted hit
  output logic        held,          // hit counted: at the last decision, or in this timing frame
  output logic        overflow,
  output logic        saturated
);

  localparam logic [5:0] MID_CODE = 6'b100000;

  // STATE
  // As at the column's foot, every flop clears to zero. trim and rst_ch_n drive the channel and
  // the flags go to the column as they are, so these are also gated by por_n and hold their reset
  // values before the first edge. The foot gates the results as it reads them. The trim is kept
  // with its MSB inverted, so that it clears to mid-code.
  logic [5:0] code;             // trim ^ MID_CODE
  logic       search_saturated;
  logic       hits_over;
  logic       hits_saturated;
  logic       armed;

  assign trim      = por_n ? code ^ MID_CODE : MID_CODE;
  assign cal_sat   = por_n & search_saturated;
  assign overflow  = por_n & hits_over;
  assign saturated = por_n & hits_saturated;
  assign armed     = !held;

  // CHANNEL RESET
  // While counting, a hit resets the node from the decision to the next falling edge, and armed
  // masks the stale hit that the SR latch still holds just after the following rising edge. In
  // time to threshold armed falls at the hit and holds the node in reset to the frame's end.
  assign rst_ch_n = por_n && run && (counting ? !(hit && clk && armed) : armed);

  // SEARCH DECISION
  logic [5:0] tried;   // code under test
  logic [5:0] trial;   // bit under test, one-hot
  logic [5:0] kept;

  assign tried = code ^ MID_CODE;
  assign trial = sar != '0 ? MID_CODE >> (sar - 3'd1) : '0;
  assign kept  = hit ? (tried & ~trial) : tried;

  // FRAME DECISION
  // clock_now == 16'hffff at this edge, as the foot's counter stops there
  logic counts;
  logic at_top;

  assign counts = run && hit && armed;
  assign at_top = &clocks[15:1];

  // SEARCH
  // hit is sampled on the falling edge, after the latch has evaluated with clk high
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n) begin
      code             <= '0;
      search_saturated <= 1'b0;
    end else if (trial != '0) begin
      code <= (kept | (trial >> 1)) ^ MID_CODE;
      if (trial[0]) search_saturated <= kept == 6'd0 || kept == 6'd63;
    end
  end

  // FRAMES
  // hit_clock is not cleared with the frame, since the foot reads it only after a counted hit.
  // held clears to armed at por_n, which no frame sees before its start.
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n) begin
      held           <= 1'b0;
      hits           <= '0;
      hit_clock      <= '0;
      hits_over      <= 1'b0;
      hits_saturated <= 1'b0;
    end else if (start) begin
      held           <= 1'b0;
      hits           <= '0;
      hits_over      <= 1'b0;
      hits_saturated <= 1'b0;
    end else if (run) begin
      held <= counts || (!counting && held);
      if (counts) begin
        if (counting) hits <= hits + 16'd1;
        hit_clock <= clocks;
      end
      hits_over      <= hits_over || (counting ? counts && &hits : armed && !hit && at_top);
      hits_saturated <= hits_saturated || (counting && hit && !armed);
    end
  end

endmodule
