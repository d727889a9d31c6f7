// Bench-side binary search of the latch trip point over the differential input level.

module trip_search (
  input  logic       clk,
  input  logic       go,
  input  logic       fine,
  input  logic       hit,
  output logic [9:0] level   // V(elec) - V(eref) = (level - 512) * 32 uV
);

  localparam logic [9:0] MID = 10'd512;

  // The wide search before trim spans +-16 mV in 64 uV steps, so it stops above bit 0. The
  // trimmed offset lies well inside 2 mV, so the fine search starts at bit 6 and keeps 32 uV
  // steps. A trip outside the span fails the measure, since every decision then comes out the same.
  localparam logic [9:0] FIRST_WIDE = 10'd512;
  localparam logic [9:0] FIRST_FINE = 10'd64;
  localparam logic [9:0] LAST_WIDE  = 10'd2;
  localparam logic [9:0] LAST_FINE  = 10'd1;

  logic [9:0] trial;   // step under test, one-hot
  logic [9:0] kept;
  logic [9:0] next;

  // A hit says the level lies below the trip, so the step under test stays in. The fine search
  // starts inside the code range, so the steps are added and taken off rather than set as bits.
  assign kept = hit ? level : level - trial;
  assign next = (trial == (fine ? LAST_FINE : LAST_WIDE)) ? '0 : (trial >> 1);

  // SEARCH
  // hit is sampled on the falling edge of clk, after the latch evaluated the level set before it
  always_ff @(negedge clk) begin
    if (!go) begin
      level <= MID;
      trial <= fine ? FIRST_FINE : FIRST_WIDE;
    end else if (trial != '0) begin
      level <= kept + next;
      trial <= next;
    end
  end

endmodule
