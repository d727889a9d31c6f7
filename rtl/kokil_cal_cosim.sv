// Single-vector wrapper of kokil_cal for d_cosim.

module kokil_cal_cosim (
  input  logic [2:0] in_vec,   // clk, por_n, hit
  output logic [7:0] out_vec   // cal_sat, cal_done, trim[5:0]
);

  kokil_cal cal (
    .clk      (in_vec[2]),
    .por_n    (in_vec[1]),
    .hit      (in_vec[0]),
    .trim     (out_vec[5:0]),
    .cal_done (out_vec[6]),
    .cal_sat  (out_vec[7])
  );

endmodule
