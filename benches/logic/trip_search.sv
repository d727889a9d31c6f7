// Bench-side binary search of the latch trip point over the differential input level.

module trip_search (
  input  logic       clk,
  input  logic       go,
  input  logic       hit,
  output logic [9:0] level   // V(elec) - V(eref) = (level - 512) * 32 uV
);

  localparam logic [9:0] MID = 10'd512;

  logic [9:0] trial;   // bit under test, one-hot
  logic [9:0] kept;

  // A hit says the level lies below the trip, so the bit under test stays set.
  assign kept = hit ? level : (level & ~trial);

  // SEARCH
  // hit is sampled on the falling edge of clk, after the latch evaluated the level set before it
  always_ff @(negedge clk) begin
    if (!go) begin
      level <= MID;
      trial <= MID;
    end else if (trial != '0) begin
      level <= kept | (trial >> 1);
      trial <= trial >> 1;
    end
  end

endmodule
