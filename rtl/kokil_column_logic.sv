// Column foot of the kokil-hit logic: search sequencer, frame state and clocks counter.

module kokil_column_logic (
  input  logic        clk,
  input  logic        por_n,
  input  logic        mode,          // 0 time to threshold, 1 self-reset counting
  input  logic        frame,
  output logic [15:0] clocks,        // falling edges since the release
  output logic [2:0]  sar,           // trim bit under test: 0 none, 1 to 6 for bits 5 to 0
  output logic        start,         // this edge accepts a frame
  output logic        run,           // the channels integrate
  output logic        counting,      // mode taken at the frame's rise
  output logic        cal_done,
  output logic        arm,
  output logic        count_valid,
  input  logic [15:0] hits,          // from the tile read out
  input  logic [15:0] hit_clock,
  input  logic        held,
  input  logic        overflow,
  output logic [15:0] count,
  output logic [15:0] last
);

  localparam logic [3:0]  FIRST_STEP = 4'd2;   // two clocks of wait after por_n
  localparam logic [3:0]  LAST_STEP  = 4'd7;
  localparam logic [15:0] TOP        = 16'hffff;

  typedef enum logic [1:0] {
    IDLE,      // between frames, the nodes held in reset
    REFUSED,   // a frame that rose before arm, until it falls
    PRECHARGE, // the first clock of a frame
    RUN        // integrating, or counting hits
  } state_t;

  // STATE
  // Every flop clears to zero. With por_n low from time zero a simulator sees no reset edge, so
  // the outputs are also gated by por_n itself and hold their reset values before the first edge.
  logic [3:0]  step;
  logic        done;
  state_t      state;
  logic        armed_column;   // vpref is 20 mV low
  logic        frame_seen;     // frame at the last falling edge
  logic        counting_q;
  logic [15:0] clocks_q;
  logic        valid_q;

  assign cal_done    = por_n & done;
  assign arm         = por_n & armed_column;
  assign count_valid = por_n & valid_q;
  assign clocks      = por_n ? clocks_q : '0;
  assign counting    = por_n & counting_q;
  assign run         = por_n && state == RUN;

  // COLUMN BUS
  // start follows frame within the clock, so the tiles clear their results on the same edge that
  // sees the frame. Every other line changes only on a falling edge.
  assign sar   = por_n && step >= FIRST_STEP && step <= LAST_STEP ? 3'(step - FIRST_STEP + 4'd1) : '0;
  assign start = por_n && state == IDLE && frame && !frame_seen && armed_column;

  // READOUT
  // The tile keeps the bus value at its last counted hit and counts self-resets alone, so the
  // foot adds the clock of the hit, stops both at 16'hffff and gives a time to threshold as count.
  // Whether a hit was counted follows from the count while counting, and from held in time to
  // threshold, where held stays high from the hit to the next frame.
  logic        seen;
  logic [15:0] hit_time;

  assign seen     = counting_q ? hits != '0 || overflow : held;
  assign hit_time = !seen ? '0 : hit_clock == TOP ? TOP : hit_clock + 16'd1;
  assign last     = por_n ? hit_time : '0;
  assign count    = !por_n ? '0 : !counting_q ? hit_time : overflow ? TOP : hits;

  // SEARCH SEQUENCER
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n) begin
      step <= '0;
      done <= 1'b0;
    end else if (!done) begin
      step <= step + 4'd1;
      if (step == LAST_STEP) done <= 1'b1;
    end
  end

  // FRAMES
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n) begin
      state        <= IDLE;
      armed_column <= 1'b0;
      frame_seen   <= 1'b0;
      counting_q   <= 1'b0;
      clocks_q     <= '0;
      valid_q      <= 1'b0;
    end else begin
      armed_column <= done;
      frame_seen   <= frame;

      case (state)
        IDLE: begin
          if (frame && !frame_seen) begin
            valid_q <= 1'b0;
            if (armed_column) begin
              state      <= PRECHARGE;
              counting_q <= mode;
            end else begin
              state <= REFUSED;
            end
          end
        end

        REFUSED: begin
          if (!frame) state <= IDLE;
        end

        default: begin
          // PRECHARGE and RUN: the edge that sees the frame low still counts its hits
          if (state == PRECHARGE) clocks_q <= '0;
          else if (clocks_q != TOP) clocks_q <= clocks_q + 16'd1;

          if (!frame) begin
            state   <= IDLE;
            valid_q <= 1'b1;
          end else begin
            state <= RUN;
          end
        end
      endcase
    end
  end

endmodule
