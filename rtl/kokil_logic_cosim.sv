// Single-vector wrapper of the column's foot and one tile for d_cosim.

module kokil_logic_cosim (
  input  logic [6:0]  in_vec,   // clk, por_n, hit, mode, frame, show[1:0]
  output logic [28:0] out_vec   // saturated, overflow, count_valid, result, rst_ch_n, arm, cal_sat, cal_done, trim
);

  // COLUMN BUS
  logic [15:0] clocks;
  logic [2:0]  sar;
  logic        start;
  logic        run;
  logic        counting;

  // TILE RESULTS
  logic [15:0] hits;
  logic [15:0] hit_clock;
  logic        held;
  logic [15:0] count;
  logic [15:0] last;

  kokil_column_logic column (
    .clk         (in_vec[6]),
    .por_n       (in_vec[5]),
    .mode        (in_vec[3]),
    .frame       (in_vec[2]),
    .clocks      (clocks),
    .sar         (sar),
    .start       (start),
    .run         (run),
    .counting    (counting),
    .cal_done    (out_vec[6]),
    .arm         (out_vec[8]),
    .count_valid (out_vec[26]),
    .hits        (hits),
    .hit_clock   (hit_clock),
    .held        (held),
    .overflow    (out_vec[27]),
    .count       (count),
    .last        (last)
  );

  kokil_pixel_logic pixel (
    .clk       (in_vec[6]),
    .por_n     (in_vec[5]),
    .hit       (in_vec[4]),
    .clocks    (clocks),
    .sar       (sar),
    .start     (start),
    .run       (run),
    .counting  (counting),
    .trim      (out_vec[5:0]),
    .cal_sat   (out_vec[7]),
    .rst_ch_n  (out_vec[9]),
    .hits      (hits),
    .hit_clock (hit_clock),
    .held      (held),
    .overflow  (out_vec[27]),
    .saturated (out_vec[28])
  );

  // RESULT FIELD
  // ngspice's Verilator shim tests output bits with a 32-bit shift, so bits above 31 read as
  // garbage. The clocks bus, count and last therefore share one field, which also drives the
  // bus lines of the drawn core. show 0 gives the bus, 1 count and 2 (or 3) last.
  assign out_vec[25:10] = in_vec[1] ? last : in_vec[0] ? count : clocks;

endmodule
