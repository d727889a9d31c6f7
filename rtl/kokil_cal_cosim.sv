// Single-vector wrapper of the trim search for d_cosim, with no frame.

module kokil_cal_cosim (
  input  logic [2:0] in_vec,   // clk, por_n, hit
  output logic [7:0] out_vec   // cal_sat, cal_done, trim[5:0]
);

  logic        arm;
  logic        rst_ch_n;
  logic [15:0] count;
  logic [15:0] last;
  logic        count_valid;
  logic        overflow;
  logic        saturated;

  kokil_logic logic_top (
    .clk         (in_vec[2]),
    .por_n       (in_vec[1]),
    .hit         (in_vec[0]),
    .mode        (1'b0),
    .frame       (1'b0),
    .trim        (out_vec[5:0]),
    .cal_done    (out_vec[6]),
    .cal_sat     (out_vec[7]),
    .arm         (arm),
    .rst_ch_n    (rst_ch_n),
    .count       (count),
    .last        (last),
    .count_valid (count_valid),
    .overflow    (overflow),
    .saturated   (saturated)
  );

endmodule
