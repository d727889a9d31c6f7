// Single-vector wrapper of kokil_logic for d_cosim.

module kokil_logic_cosim (
  input  logic [5:0]  in_vec,   // clk, por_n, hit, mode, frame, show_last
  output logic [28:0] out_vec   // saturated, overflow, count_valid, count or last, rst_ch_n, arm, cal_sat, cal_done, trim
);

  logic [15:0] count;
  logic [15:0] last;

  kokil_logic logic_top (
    .clk         (in_vec[5]),
    .por_n       (in_vec[4]),
    .hit         (in_vec[3]),
    .mode        (in_vec[2]),
    .frame       (in_vec[1]),
    .trim        (out_vec[5:0]),
    .cal_done    (out_vec[6]),
    .cal_sat     (out_vec[7]),
    .arm         (out_vec[8]),
    .rst_ch_n    (out_vec[9]),
    .count       (count),
    .last        (last),
    .count_valid (out_vec[26]),
    .overflow    (out_vec[27]),
    .saturated   (out_vec[28])
  );

  // RESULT FIELD
  // ngspice's Verilator shim tests output bits with a 32-bit shift, so bits above 31 read as
  // garbage. count and last therefore share one field, and the deck picks one with show_last.
  assign out_vec[25:10] = in_vec[0] ? last : count;

endmodule
