// Self-checking testbench of the trim search, run inside the channel model.

`timescale 1ns / 1ps

module cal_tb;

  // TIMING
  localparam realtime TCLK   = 50_000.0;   // ns, 20 kHz, rising at 25 us
  localparam realtime TPOR   = 160_000.0;
  localparam realtime PROMPT = 6.0;        // ns, clk rising to hit
  localparam realtime LATE   = 24_900.0;   // ns, hit changes 100 ns before the sampling edge

  localparam int WAIT_EDGES = 2;   // falling edges after por_n before the first decision
  localparam int BITS       = 6;
  localparam int DONE_EDGE  = WAIT_EDGES + BITS;
  localparam int MID_CODE   = 32;

  // CASES
  // Every case runs the same por_n sequence on its own model instance. For each step size the
  // offsets at mid-code are the centre of every code, four fixed offsets beyond or near the ends
  // of the range, and the code boundaries of boundary(), exactly and 1 nV to either side.
  localparam int  STEPS      = 3;
  localparam int  CENTRES    = 64;
  localparam int  ABSOLUTES  = 4;
  localparam int  BOUNDARIES = 11;
  localparam int  OFFSETS    = CENTRES + ABSOLUTES + 3 * BOUNDARIES;
  localparam int  MODES      = 3;
  localparam int  CASES      = MODES * STEPS * OFFSETS;
  localparam real NUDGE      = 1e-9;   // V

  localparam int MODE_PROMPT  = 0;
  localparam int MODE_LATE    = 1;
  localparam int MODE_FLIPPED = 2;   // hit inverted from 1 ns after each falling edge to the next rising one

  function automatic real step_size(int index);
    case (index)
      0:       return 0.436e-3;   // tt
      1:       return 0.398e-3;   // ss_cold
      default: return 0.489e-3;   // ff_hot
    endcase
  endfunction

  function automatic int boundary(int index);
    case (index)
      0:       return -33;
      1:       return -32;
      2:       return -31;
      3:       return -16;
      4:       return -1;
      5:       return 0;
      6:       return 1;
      7:       return 16;
      8:       return 30;
      9:       return 31;
      default: return 32;
    endcase
  endfunction

  function automatic real offset_at_mid(int index, real lsb);
    if (index < CENTRES) return (real'(index - MID_CODE) + 0.5) * lsb;
    index -= CENTRES;
    if (index < ABSOLUTES) begin
      case (index)
        0:       return -20e-3;
        1:       return -14e-3;
        2:       return 14e-3;
        default: return 20e-3;
      endcase
    end
    index -= ABSOLUTES;
    return real'(boundary(index / 3)) * lsb + real'(index % 3 - 1) * NUDGE;
  endfunction

  function automatic string mode_name(int mode);
    case (mode)
      MODE_PROMPT: return "prompt hit";
      MODE_LATE:   return "late hit";
      default:     return "flipped hit";
    endcase
  endfunction

  // REFERENCE
  // The model's offset equation, and the largest code whose offset is not negative
  function automatic real offset(real vos, real lsb, logic [5:0] code);
    return vos - lsb * (real'(code) - 32.0);
  endfunction

  function automatic int best_code(real vos, real lsb);
    for (int code = 63; code >= 0; code--)
      if (offset(vos, lsb, code) >= 0.0) return code;
    return 0;
  endfunction

  // Trim after a number of falling edges: the decided bits of the final code and the next trial bit
  function automatic logic [5:0] code_after(int code, int edges);
    int decisions = edges - WAIT_EDGES;
    if (decisions <= 0) return MID_CODE;
    if (decisions >= BITS) return code;
    return (code & ~((1 << (BITS - decisions)) - 1)) | (1 << (BITS - 1 - decisions));
  endfunction

  // STIMULUS
  logic    clk   = 1'b0;
  logic    por_n = 1'b0;
  logic    rst_n = 1'b0;
  real     idle  = 0.0;
  int      search = 0;          // por_n rising edges so far
  int      edges  = 0;          // falling clk edges since por_n rose
  realtime last_fall = -1.0;

  initial begin
    #(TCLK / 2);
    forever begin
      clk = 1'b1;
      #(TCLK / 2);
      clk = 1'b0;
      #(TCLK / 2);
    end
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    if (por_n) edges++;
  end

  always @(posedge por_n) begin
    edges = 0;
    search++;
  end

  // BOOKKEEPING
  int   failures = 0;
  int   checks   = 0;
  event wrap_up;

  task automatic fail(string label, string what);
    failures++;
    $display("FAIL %s, search %0d, edge %0d: %s", label, search, edges, what);
  endtask

  task automatic expect_code(string label, string name, logic [5:0] got, logic [5:0] want);
    checks++;
    if (got !== want) fail(label, $sformatf("%s %0d, expected %0d", name, got, want));
  endtask

  task automatic expect_bit(string label, string name, logic got, logic want);
    checks++;
    if (got !== want) fail(label, $sformatf("%s %b, expected %b", name, got, want));
  endtask

  // CHANNELS
  for (genvar i = 0; i < CASES; i++) begin : cases
    localparam int      MODE   = i / (STEPS * OFFSETS);
    localparam real     LSB    = step_size((i / OFFSETS) % STEPS);
    localparam real     VOS    = offset_at_mid(i % OFFSETS, LSB);
    localparam realtime DECIDE = MODE == MODE_LATE ? LATE : PROMPT;

    logic       hit;
    logic [5:0] trim;
    logic       cal_done;
    logic       cal_sat;
    real        vdiff;

    kokil_model #(
      .VOS_MID  (VOS),
      .LSB      (LSB),
      .T_DECIDE (DECIDE)
    ) dut (
      .clk      (clk),
      .por_n    (por_n),
      .rst_n    (rst_n),
      .iflux    (idle),
      .varm     (idle),
      .hit      (hit),
      .trim     (trim),
      .cal_done (cal_done),
      .cal_sat  (cal_sat),
      .vdiff    (vdiff)
    );

    string label;
    int    code;
    bit    end_code;
    bit    settled = 1'b0;
    int    completed = 0;
    real   residual;

    initial begin
      code     = best_code(VOS, LSB);
      end_code = code == 0 || code == 63;
      label    = $sformatf("case %0d (lsb %0.3f mV, vos %+0.6f mV, %s)", i, LSB * 1e3, VOS * 1e3, mode_name(MODE));
    end

    // SEARCH
    always @(negedge clk) begin
      #1;
      if (!por_n) begin
        expect_code(label, "trim in reset", trim, MID_CODE);
        expect_bit(label, "cal_done in reset", cal_done, 1'b0);
        expect_bit(label, "cal_sat in reset", cal_sat, 1'b0);
      end else begin
        expect_code(label, "trim", trim, code_after(code, edges));
        expect_bit(label, "cal_done", cal_done, edges >= DONE_EDGE);
        expect_bit(label, "cal_sat", cal_sat, edges >= DONE_EDGE && end_code);
        if (edges == DONE_EDGE) begin
          completed++;
          if (!end_code) begin
            residual = offset(VOS, LSB, trim);
            checks++;
            if (!(residual >= 0.0 && residual < LSB))
              fail(label, $sformatf("residual %0.4f mV outside [0, %0.3f) mV", residual * 1e3, LSB * 1e3));
          end
        end
        if (edges >= DONE_EDGE) settled = 1'b1;
      end
    end

    // Outputs move only on a falling clk edge, or as por_n falls
    always @(trim or cal_done or cal_sat) begin
      if (por_n) begin
        checks += 2;
        if ($realtime != last_fall)
          fail(label, $sformatf("outputs changed at %0.3f us, away from a falling clk edge", $realtime / 1e3));
        if (settled)
          fail(label, $sformatf("outputs changed at %0.3f us, after cal_done", $realtime / 1e3));
      end
    end

    // RESET
    always @(negedge por_n) begin
      settled = 1'b0;
      #1;
      expect_code(label, "trim 1 ns after por_n fell", trim, MID_CODE);
      expect_bit(label, "cal_done 1 ns after por_n fell", cal_done, 1'b0);
      expect_bit(label, "cal_sat 1 ns after por_n fell", cal_sat, 1'b0);
    end

    // DISTURBED HIT
    // Icarus shares the port net, so the force shows on the model's hit as well. Nothing in the
    // model reads hit, and the model drives it again T_DECIDE after the next rising edge.
    if (MODE == MODE_FLIPPED) begin : flip
      logic flipped;

      always @(negedge clk) begin
        #1;
        flipped = !dut.cal.hit;
        if (flipped) force dut.cal.hit = 1'b1;
        else         force dut.cal.hit = 1'b0;
        #1;
        expect_bit(label, "flipped hit at the logic", dut.cal.hit, flipped);
        @(posedge clk);
        release dut.cal.hit;
      end
    end

    // Each case must have run two searches to cal_done
    always @(wrap_up) begin
      checks++;
      if (completed != 2) fail(label, $sformatf("%0d searches reached cal_done, expected 2", completed));
    end

  end

  // SEQUENCE
  // Two whole searches, a reset after cal_done, and resets after three and after four decisions,
  // the second in the high phase of clk while the latch evaluates.
  initial begin
    #(TPOR) por_n = 1'b1;

    repeat (DONE_EDGE + 4) @(negedge clk);
    #10_000 por_n = 1'b0;

    repeat (2) @(posedge clk);
    #15_000 por_n = 1'b1;
    repeat (WAIT_EDGES + 3) @(negedge clk);
    #10_000 por_n = 1'b0;

    @(negedge clk);
    #5_000 por_n = 1'b1;
    repeat (WAIT_EDGES + 4) @(negedge clk);
    @(posedge clk);
    #15_000 por_n = 1'b0;

    @(negedge clk);
    #20_000 por_n = 1'b1;
    repeat (DONE_EDGE + 4) @(negedge clk);
    #10_000 por_n = 1'b0;

    @(negedge clk);
    #1_000;
    -> wrap_up;
    #1;
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
