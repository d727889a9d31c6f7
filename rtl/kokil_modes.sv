// Frame logic of the kokil-hit channel: time to threshold and self-reset counting.

module kokil_modes (
  input  logic        clk,
  input  logic        por_n,
  input  logic        hit,
  input  logic        cal_done,
  input  logic        mode,          // 0 time to threshold, 1 self-reset counting
  input  logic        frame,
  output logic        arm,
  output logic        rst_ch_n,
  output logic [15:0] count,
  output logic [15:0] last,
  output logic        count_valid,
  output logic        overflow,
  output logic        saturated
);

  localparam logic [15:0] TOP = 16'hffff;

  typedef enum logic [2:0] {
    IDLE,      // between frames, the node held in reset
    REFUSED,   // a frame that rose before arm, until it falls
    PRECHARGE, // the first clock of a frame
    RUN,       // integrating, or counting hits
    HELD       // time to threshold after its hit, until the frame falls
  } state_t;

  // STATE
  // As in kokil_cal, every flop clears to zero and the outputs are also gated by por_n itself,
  // so they hold their reset values before the first clock edge. The counters stop when the
  // frame closes and hold the result until the next frame rises.
  state_t      state;
  logic        armed_column;   // vpref is 20 mV low
  logic        frame_seen;     // frame at the last falling edge
  logic        counting;       // mode taken at the frame's rise
  logic        armed;          // a hit at the next decision resets the node and counts
  logic [15:0] clocks;         // falling edges since the release
  logic [15:0] hits;
  logic [15:0] hit_clock;
  logic        hits_over;
  logic        hits_saturated;
  logic        valid_q;

  assign arm         = por_n & armed_column;
  assign count       = por_n ? hits : '0;
  assign last        = por_n ? hit_clock : '0;
  assign count_valid = por_n & valid_q;
  assign overflow    = por_n & hits_over;
  assign saturated   = por_n & hits_saturated;

  // CHANNEL RESET
  // While counting, a hit resets the node from the decision to the next falling edge. armed
  // masks the stale hit that the SR latch still holds just after the following rising edge.
  assign rst_ch_n = por_n && state == RUN && !(counting && hit && clk && armed);

  // DECISION AT THIS EDGE
  logic        frame_rises;
  logic        counts;
  logic [15:0] clock_now;
  logic [15:0] hits_next;
  logic [15:0] hit_clock_next;
  logic        over_next;
  logic        saturated_next;

  assign frame_rises    = frame && !frame_seen;
  assign clock_now      = clocks == TOP ? TOP : clocks + 16'd1;
  assign counts         = state == RUN && hit && (counting ? armed : 1'b1);
  assign hits_next      = !counts ? hits : !counting ? clock_now : hits == TOP ? TOP : hits + 16'd1;
  assign hit_clock_next = counts ? clock_now : hit_clock;
  assign over_next      = hits_over || (state == RUN && (counting ? counts && hits == TOP
                                                                  : !hit && clock_now == TOP));
  assign saturated_next = hits_saturated || (state == RUN && counting && hit && !armed);

  // FRAMES
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n) begin
      state          <= IDLE;
      armed_column   <= 1'b0;
      frame_seen     <= 1'b0;
      counting       <= 1'b0;
      armed          <= 1'b0;
      clocks         <= '0;
      hits           <= '0;
      hit_clock      <= '0;
      hits_over      <= 1'b0;
      hits_saturated <= 1'b0;
      valid_q        <= 1'b0;
    end else begin
      armed_column <= cal_done;
      frame_seen   <= frame;

      case (state)
        IDLE: begin
          if (frame_rises) begin
            valid_q <= 1'b0;
            if (armed_column) begin
              state          <= PRECHARGE;
              counting       <= mode;
              hits           <= '0;
              hit_clock      <= '0;
              hits_over      <= 1'b0;
              hits_saturated <= 1'b0;
            end else begin
              state <= REFUSED;
            end
          end
        end

        REFUSED: begin
          if (!frame) state <= IDLE;
        end

        default: begin
          // PRECHARGE, RUN and HELD: the edge that sees the frame low still counts its hit
          if (state == PRECHARGE) begin
            clocks <= '0;
            armed  <= 1'b1;
          end else if (state == RUN) begin
            clocks         <= clock_now;
            armed          <= !(counting && counts);
            hits           <= hits_next;
            hit_clock      <= hit_clock_next;
            hits_over      <= over_next;
            hits_saturated <= saturated_next;
          end

          if (!frame) begin
            state   <= IDLE;
            valid_q <= 1'b1;
          end else if (state == PRECHARGE) begin
            state <= RUN;
          end else if (state == RUN && counts && !counting) begin
            state <= HELD;
          end
        end
      endcase
    end
  end

endmodule
