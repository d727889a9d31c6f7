// Single-vector wrapper of the trim logic beside the bench's trip search, for the offset deck.

module offset_cosim (
  input  logic [4:0]  in_vec,   // clk, por_n, hit, go, fine
  output logic [17:0] out_vec   // level[9:0], cal_sat, cal_done, trim[5:0]
);

  // One library holds both, because two Verilator libraries in one ngspice run crash it.
  kokil_cal_cosim trim_logic (
    .in_vec  (in_vec[4:2]),
    .out_vec (out_vec[7:0])
  );

  trip_search search (
    .clk   (in_vec[4]),
    .go    (in_vec[1]),
    .fine  (in_vec[0]),
    .hit   (in_vec[2]),
    .level (out_vec[17:8])
  );

endmodule
