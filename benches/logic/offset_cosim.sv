// Single-vector wrapper of the trim logic beside the bench's trip search, for the offset deck.

module offset_cosim (
  input  logic [4:0]  in_vec,   // clk, por_n, hit, go, fine
  output logic [17:0] out_vec   // level[9:0], cal_sat, cal_done, trim[5:0]
);

  // One library holds both, because two Verilator libraries in one ngspice run crash it.
  kokil_cal cal (
    .clk      (in_vec[4]),
    .por_n    (in_vec[3]),
    .hit      (in_vec[2]),
    .trim     (out_vec[5:0]),
    .cal_done (out_vec[6]),
    .cal_sat  (out_vec[7])
  );

  trip_search search (
    .clk   (in_vec[4]),
    .go    (in_vec[1]),
    .fine  (in_vec[0]),
    .hit   (in_vec[2]),
    .level (out_vec[17:8])
  );

endmodule
