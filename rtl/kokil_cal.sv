// Power-up trim search for the kokil-hit channel.

module kokil_cal (
  input  logic       clk,
  input  logic       por_n,
  input  logic       hit,
  output logic [5:0] trim,
  output logic       cal_done,
  output logic       cal_sat
);

  localparam logic [5:0] MID_CODE = 6'b100000;
  localparam int         WAIT_CLOCKS = 2;

  logic [1:0] wait_count;
  logic [5:0] trial;  // one-hot bit under test
  logic [5:0] kept;

  // DECISION
  // hit means the code is too high, so the trial bit is dropped
  assign kept = hit ? (trim & ~trial) : trim;

  // SEARCH
  // hit is sampled on the falling edge, after the latch has evaluated with clk high
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n) begin
      wait_count <= '0;
      trial      <= MID_CODE;
      trim       <= MID_CODE;
      cal_done   <= 1'b0;
      cal_sat    <= 1'b0;
    end else if (wait_count != 2'(WAIT_CLOCKS)) begin
      wait_count <= wait_count + 2'd1;
    end else if (!cal_done) begin
      trim  <= kept | (trial >> 1);
      trial <= trial >> 1;
      if (trial[0]) begin
        cal_done <= 1'b1;
        cal_sat  <= (kept == 6'd0) || (kept == 6'd63);
      end
    end
  end

endmodule
