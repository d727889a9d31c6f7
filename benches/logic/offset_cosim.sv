// Single-vector wrapper of the trim logic beside the bench's trip search, for the offset deck.

module offset_cosim (
  input  logic [4:0]  in_vec,   // clk, por_n, hit, go, fine
  output logic [17:0] out_vec   // level[9:0], cal_sat, cal_done, trim[5:0]
);

  logic        arm;
  logic        rst_ch_n;
  logic [15:0] count;
  logic [15:0] last;
  logic        count_valid;
  logic        overflow;
  logic        saturated;

  // One library holds both, because two Verilator libraries in one ngspice run crash it.
  kokil_logic logic_top (
    .clk         (in_vec[4]),
    .por_n       (in_vec[3]),
    .hit         (in_vec[2]),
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

  trip_search search (
    .clk   (in_vec[4]),
    .go    (in_vec[1]),
    .fine  (in_vec[0]),
    .hit   (in_vec[2]),
    .level (out_vec[17:8])
  );

endmodule
