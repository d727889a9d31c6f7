// Logic of one kokil-hit channel: the column's foot and one tile joined.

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

  kokil_column_logic column (
    .clk         (clk),
    .por_n       (por_n),
    .mode        (mode),
    .frame       (frame),
    .clocks      (clocks),
    .sar         (sar),
    .start       (start),
    .run         (run),
    .counting    (counting),
    .cal_done    (cal_done),
    .arm         (arm),
    .count_valid (count_valid),
    .hits        (hits),
    .hit_clock   (hit_clock),
    .held        (held),
    .overflow    (overflow),
    .count       (count),
    .last        (last)
  );

  kokil_pixel_logic pixel (
    .clk       (clk),
    .por_n     (por_n),
    .hit       (hit),
    .clocks    (clocks),
    .sar       (sar),
    .start     (start),
    .run       (run),
    .counting  (counting),
    .trim      (trim),
    .cal_sat   (cal_sat),
    .rst_ch_n  (rst_ch_n),
    .hits      (hits),
    .hit_clock (hit_clock),
    .held      (held),
    .overflow  (overflow),
    .saturated (saturated)
  );

endmodule
