// Logic of one kokil-hit channel: the power-up trim search and the frame modes.

module kokil_logic (
  input  logic        clk,
  input  logic        por_n,
  input  logic        hit,
  input  logic        mode,
  input  logic        frame,
  output logic [5:0]  trim,
  output logic        cal_done,
  output logic        cal_sat,
  output logic        arm,
  output logic        rst_ch_n,
  output logic [15:0] count,
  output logic [15:0] last,
  output logic        count_valid,
  output logic        overflow,
  output logic        saturated
);

  kokil_cal cal (
    .clk      (clk),
    .por_n    (por_n),
    .hit      (hit),
    .trim     (trim),
    .cal_done (cal_done),
    .cal_sat  (cal_sat)
  );

  kokil_modes modes (
    .clk         (clk),
    .por_n       (por_n),
    .hit         (hit),
    .cal_done    (cal_done),
    .mode        (mode),
    .frame       (frame),
    .arm         (arm),
    .rst_ch_n    (rst_ch_n),
    .count       (count),
    .last        (last),
    .count_valid (count_valid),
    .overflow    (overflow),
    .saturated   (saturated)
  );

endmodule
