// Power-up trim search for the kokil-hit channel.

module kokil_cal (
  input  logic       clk,
  input  logic       por_n,
  input  logic       hit,
  output logic [5:0] trim,
  output logic       cal_done,
  output logic       cal_sat
);

  localparam logic [5:0] MID_CODE    = 6'b100000;
  localparam logic [3:0] FIRST_STEP  = 4'd2;   // two clocks of wait after por_n
  localparam logic [3:0] LAST_STEP   = 4'd7;

  // STATE
  // Every flop clears to zero and the trim is kept with its MSB inverted. With por_n low from
  // time zero a simulator sees no reset edge, so the outputs are also gated by por_n itself
  // and hold their reset values before the first clock edge.
  logic [3:0] step;
  logic [5:0] code;   // trim ^ MID_CODE
  logic [5:0] trial;  // bit under test, one-hot
  logic [5:0] kept;
  logic       done;
  logic       saturated;

  assign trim     = por_n ? code ^ MID_CODE : MID_CODE;
  assign cal_done = por_n & done;
  assign cal_sat  = por_n & saturated;

  // DECISION
  assign trial = (step >= FIRST_STEP && step <= LAST_STEP) ? MID_CODE >> (step - FIRST_STEP) : '0;
  assign kept  = hit ? (trim & ~trial) : trim;

  // SEARCH
  // hit is sampled on the falling edge, after the latch has evaluated with clk high
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n) begin
      step      <= '0;
      code      <= '0;
      done      <= 1'b0;
      saturated <= 1'b0;
    end else if (!done) begin
      step <= step + 4'd1;
      if (trial != '0) begin
        code <= (kept | (trial >> 1)) ^ MID_CODE;
      end
      if (step == LAST_STEP) begin
        done      <= 1'b1;
        saturated <= (kept == 6'd0) || (kept == 6'd63);
      end
    end
  end

endmodule
