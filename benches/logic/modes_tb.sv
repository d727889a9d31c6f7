// Self-checking testbench of the frame modes, around the whole logic of the channel.

`timescale 1ns / 1ps

module modes_tb;

  // TIMING
  localparam realtime TCLK      = 50_000.0;   // ns, 20 kHz, rising at 25 us
  localparam realtime TPOR      = 160_000.0;
  localparam realtime T_DECIDE  = 6.0;        // ns, clk rising to hit
  localparam realtime T_SWITCH  = 1.0;        // ns, rst_ch_n to the reset switches
  localparam realtime T_FRAME   = 1_000.0;    // ns, clk rising to frame and mode
  localparam realtime MIN_PULSE = 1_000.0;    // ns, shortest rst_ch_n low pulse allowed

  localparam int DONE_EDGE = 8;   // falling edges after por_n to cal_done
  localparam int ARM_EDGE  = DONE_EDGE + 1;
  localparam int MID_CODE  = 32;
  localparam int TOP       = 65535;

  // CHANNEL
  localparam real C_NODE = 0.55e-12;   // F
  localparam real V_STEP = 20e-3;      // V, vpref below vpre once armed
  localparam real VOS    = 3.3e-3;     // V, latch offset at mid-code
  localparam real LSB    = 0.436e-3;   // V, fall of the offset per code

  localparam real SATURATING = 5e-9;   // A, far above C * V_STEP / (TCLK / 2)

  // REFERENCE
  function automatic real offset(logic [5:0] code);
    return VOS - LSB * (real'(code) - real'(MID_CODE));
  endfunction

  function automatic int best_code();
    for (int code = 63; code >= 0; code--)
      if (offset(code) >= 0.0) return code;
    return 0;
  endfunction

  // Clocks from a release to the first decision past the threshold, 0 for none
  function automatic int hit_period(real amps, real threshold);
    real tau;
    if (amps <= 0.0) return 0;
    tau = C_NODE * threshold / amps * 1e9;
    return int'($ceil(tau / TCLK + 0.5));
  endfunction

  function automatic bit at_falling_edge(realtime now);
    real periods = now / TCLK;
    return periods == $floor(periods);
  endfunction

  // DUT
  logic        clk   = 1'b0;
  logic        por_n = 1'b0;
  logic        hit   = 1'b0;
  logic        mode  = 1'b0;
  logic        frame = 1'b0;
  logic [5:0]  trim;
  logic        cal_done;
  logic        cal_sat;
  logic        arm;
  logic        rst_ch_n;
  logic [15:0] count;
  logic [15:0] last;
  logic        count_valid;
  logic        overflow;
  logic        saturated;

  kokil_logic dut (.*);

  initial begin
    #(TCLK / 2);
    forever begin
      clk = 1'b1;
      #(TCLK / 2);
      clk = 1'b0;
      #(TCLK / 2);
    end
  end

  // CHANNEL STAND-IN
  // The node falls at I/C from its release and is put back while rst_ch_n is low. The reset
  // switches see rst_ch_n 1 ns late, so that a decision at a rising edge reads the node as it
  // was before the reset that the same edge starts.
  real     flux     = 0.0;   // A, changed only while the node is in reset
  realtime released = 0.0;
  logic    switches_open;
  logic    decision;

  assign #(T_SWITCH) switches_open = rst_ch_n;

  always @(posedge switches_open) released = $realtime;

  function automatic real node_drop();
    if (switches_open !== 1'b1) return 0.0;
    return flux * ($realtime - released) * 1e-9 / C_NODE;
  endfunction

  // Until arm rises vpref sits at vpre, so the latch reads its own offset at trim
  always @(posedge clk) begin
    decision = (arm === 1'b1 ? V_STEP : 0.0) - node_drop() + offset(trim) < 0.0;
    hit <= #(T_DECIDE) decision;
  end

  // BOOKKEEPING
  int      failures        = 0;
  int      checks          = 0;
  string   current         = "power-up";
  int      edges           = 0;      // falling clk edges
  int      since_por       = 0;      // falling clk edges since por_n rose
  bit      window          = 1'b0;   // from the release to the end of an accepted frame
  bit      counting_window = 1'b0;
  int      release_edge    = 0;
  int      falls[$];                 // clock of each self-reset in the frame
  int      expected_falls[$];
  realtime fell_at         = 0.0;

  task automatic fail(string what);
    failures++;
    $display("FAIL %s at %0.3f us: %s", current, $realtime / 1e3, what);
  endtask

  task automatic expect_bit(string name, logic got, logic want);
    checks++;
    if (got !== want) fail($sformatf("%s %b, expected %b", name, got, want));
  endtask

  task automatic expect_value(string name, logic [15:0] got, int want);
    checks++;
    if (got !== 16'(want)) fail($sformatf("%s %0d, expected %0d", name, got, want));
  endtask

  task automatic expect_cleared(string when);
    expect_bit({"count_valid ", when}, count_valid, 1'b0);
    expect_bit({"arm ", when}, arm, 1'b0);
    expect_bit({"cal_done ", when}, cal_done, 1'b0);
    expect_bit({"cal_sat ", when}, cal_sat, 1'b0);
    expect_bit({"rst_ch_n ", when}, rst_ch_n, 1'b0);
    expect_value({"trim ", when}, trim, MID_CODE);
    expect_value({"count ", when}, count, 0);
    expect_value({"last ", when}, last, 0);
    expect_bit({"overflow ", when}, overflow, 1'b0);
    expect_bit({"saturated ", when}, saturated, 1'b0);
  endtask

  always @(posedge por_n) since_por = 0;

  always @(negedge clk) begin
    edges++;
    if (por_n) since_por++;
  end

  // EDGE SAMPLES
  // arm follows cal_done by one clock, and rst_ch_n is low outside the run of an accepted frame
  always @(negedge clk) begin
    #2;
    if (por_n) begin
      expect_bit($sformatf("cal_done at edge %0d after por_n", since_por), cal_done, since_por >= DONE_EDGE);
      expect_bit($sformatf("arm at edge %0d after por_n", since_por), arm, since_por >= ARM_EDGE);
    end
    if (!window) expect_bit("rst_ch_n outside a frame", rst_ch_n, 1'b0);
  end

  always @(posedge clk) begin
    #2;
    if (!window) expect_bit("rst_ch_n outside a frame", rst_ch_n, 1'b0);
  end

  // CHANNEL RESET
  // A fall in the high phase is a self-reset and must fall on a counted hit; every other edge
  // comes with a falling clk edge or with por_n.
  always @(negedge rst_ch_n) begin
    fell_at = $realtime;
    if (por_n === 1'b1) begin
      checks++;
      if (clk === 1'b1) begin
        if (counting_window) falls.push_back(edges - release_edge + 1);
        else fail("rst_ch_n fell in a high clk phase outside a counting frame");
      end else if (!at_falling_edge($realtime)) begin
        fail("rst_ch_n fell away from a clk edge");
      end
    end
  end

  always @(posedge rst_ch_n) begin
    checks += 3;
    if ($realtime - fell_at < MIN_PULSE)
      fail($sformatf("rst_ch_n low for only %0.3f ns", $realtime - fell_at));
    if (!at_falling_edge($realtime)) fail("rst_ch_n rose away from a falling clk edge");
    if (cal_done !== 1'b1 || arm !== 1'b1) fail("rst_ch_n rose before the channel was armed");
  end

  // Outputs move only on a falling clk edge, or as por_n falls
  always @(trim or cal_done or cal_sat or arm or count or last or count_valid or overflow or saturated) begin
    if (por_n === 1'b1) begin
      checks++;
      if (!at_falling_edge($realtime)) fail("outputs changed away from a falling clk edge");
    end
  end

  // FRAMES
  // The frame rises 1 us after a rising edge and is seen at the next falling edge; the release
  // follows one clock later, and the frame's fall is seen at its last clock, the edge that
  // latches the results.
  task automatic start_frame(string label, bit frame_mode, real amps);
    current = label;
    mode    = frame_mode;
    flux    = amps;
    @(posedge clk) #(T_FRAME) frame = 1'b1;
  endtask

  task automatic end_frame();
    @(posedge clk) #(T_FRAME) frame = 1'b0;
    @(negedge clk) #1;
  endtask

  task automatic run_frame(string name, bit frame_mode, real amps, int clocks, int switch_at = 0);
    int period, first_hit, counted, expected_count, expected_last;
    bit expected_overflow, expected_saturated;

    period = hit_period(amps, V_STEP + offset(trim));

    // Expected results
    expected_falls.delete();
    if (frame_mode) begin
      if (period > 0)
        for (int clock = period; clock <= clocks; clock += period == 1 ? 2 : period)
          expected_falls.push_back(clock);
      counted            = expected_falls.size() > TOP ? TOP : expected_falls.size();
      expected_count     = counted;
      expected_last      = counted == 0 ? 0 : expected_falls[counted - 1] > TOP ? TOP : expected_falls[counted - 1];
      expected_overflow  = expected_falls.size() > TOP;
      expected_saturated = period == 1 && clocks >= 2;
      first_hit          = 0;
    end else begin
      first_hit          = period > 0 && period <= clocks ? period : 0;
      expected_count     = first_hit;
      expected_last      = first_hit;
      expected_overflow  = first_hit == 0 && clocks >= TOP;
      expected_saturated = 1'b0;
    end

    start_frame($sformatf("%s (mode %0d, %0.1f pA, %0d clocks)", name, frame_mode, amps * 1e12, clocks),
                frame_mode, amps);

    @(negedge clk) #1;
    expect_bit("count_valid at the frame's rise", count_valid, 1'b0);
    expect_bit("rst_ch_n in the precharge", rst_ch_n, 1'b0);

    @(negedge clk) #1;
    expect_bit("rst_ch_n at the release", rst_ch_n, 1'b1);
    falls.delete();
    release_edge    = edges;
    window          = 1'b1;
    counting_window = frame_mode;

    // Run
    for (int clock = 1; clock < clocks; clock++) begin
      @(negedge clk) #1;
      expect_bit($sformatf("rst_ch_n after clock %0d", clock), rst_ch_n,
                 frame_mode || first_hit == 0 || clock < first_hit);
      expect_bit("count_valid in the frame", count_valid, 1'b0);
      if (clock == switch_at) mode = !frame_mode;
    end

    // Results
    end_frame();
    window          = 1'b0;
    counting_window = 1'b0;
    expect_bit("count_valid", count_valid, 1'b1);
    expect_value("count", count, expected_count);
    expect_value("last", last, expected_last);
    expect_bit("overflow", overflow, expected_overflow);
    expect_bit("saturated", saturated, expected_saturated);
    expect_bit("rst_ch_n after the frame", rst_ch_n, 1'b0);

    checks++;
    if (falls.size() != expected_falls.size()) begin
      fail($sformatf("%0d self-resets, expected %0d", falls.size(), expected_falls.size()));
    end else begin
      foreach (falls[index]) begin
        if (falls[index] != expected_falls[index]) begin
          fail($sformatf("self-reset %0d at clock %0d, expected clock %0d", index + 1, falls[index],
                         expected_falls[index]));
          break;
        end
      end
    end
  endtask

  // A frame that rises before arm is refused until it falls
  task automatic refused_frame(string name, int clocks);
    start_frame(name, 1'b1, 50e-12);
    repeat (clocks) begin
      @(negedge clk) #1;
      expect_bit("count_valid in a refused frame", count_valid, 1'b0);
      expect_bit("rst_ch_n in a refused frame", rst_ch_n, 1'b0);
    end
    end_frame();
    expect_bit("count_valid after a refused frame", count_valid, 1'b0);
    @(negedge clk) #1;
    expect_bit("count_valid after a refused frame", count_valid, 1'b0);
  endtask

  task automatic after_edges_since_por(int wanted);
    do begin
      @(negedge clk);
      #1;
    end while (since_por < wanted);
  endtask

  task automatic power_cycle(string name);
    current = name;
    @(negedge clk) #10_000 por_n = 1'b0;
    #1 expect_cleared("1 ns after por_n fell");
    repeat (2) @(negedge clk);
    #10_000 por_n = 1'b1;
  endtask

  // SEQUENCE
  initial begin

    // Search with a frame before cal_done
    #(TPOR) por_n = 1'b1;
    current = "calibration";
    after_edges_since_por(2);
    refused_frame("frame before cal_done", 3);
    after_edges_since_por(ARM_EDGE);
    current = "calibration";
    expect_value("trim after the search", trim, best_code());
    expect_bit("cal_sat after the search", cal_sat, 1'b0);

    // Counting
    run_frame("counting", 1'b1, 2e-12, 300);
    run_frame("counting", 1'b1, 10e-12, 100);
    run_frame("counting, hit at the last clock", 1'b1, 50e-12, 45);
    run_frame("counting, frame shorter than a count", 1'b1, 50e-12, 4);
    run_frame("counting", 1'b1, 200e-12, 21);
    run_frame("counting", 1'b1, 400e-12, 30);
    run_frame("counting, no flux", 1'b1, 0.0, 200);

    // Time to threshold
    run_frame("time to threshold", 1'b0, 2e-12, 300);
    run_frame("time to threshold", 1'b0, 10e-12, 100);
    run_frame("time to threshold, hit at the last clock", 1'b0, 10e-12, 23);
    run_frame("time to threshold, no hit", 1'b0, 10e-12, 22);
    run_frame("time to threshold", 1'b0, 50e-12, 45);
    run_frame("time to threshold", 1'b0, 400e-12, 30);
    run_frame("time to threshold, saturating flux", 1'b0, SATURATING, 10);

    // Mode changes in mid-frame
    run_frame("counting, mode 0 from clock 12", 1'b1, 50e-12, 47, 12);
    run_frame("time to threshold after the change", 1'b0, 50e-12, 47);
    run_frame("time to threshold, mode 1 from clock 2", 1'b0, 50e-12, 47, 2);
    run_frame("counting after the change", 1'b1, 50e-12, 47);

    // Saturation
    run_frame("saturating, one clock", 1'b1, SATURATING, 1);
    run_frame("saturating, two clocks", 1'b1, SATURATING, 2);
    run_frame("saturating", 1'b1, SATURATING, 40);

    // Overflow
    run_frame("time to threshold, one clock short of overflow", 1'b0, 0.0, TOP - 1);
    run_frame("time to threshold, overflow", 1'b0, 0.0, TOP);
    run_frame("saturating, full count", 1'b1, SATURATING, 2 * TOP);
    run_frame("saturating, overflow", 1'b1, SATURATING, 2 * TOP + 1);

    // por_n between frames, then a frame seen at the edge where arm rises
    power_cycle("por_n after a frame");
    after_edges_since_por(DONE_EDGE);
    refused_frame("frame seen as arm rises", 4);
    run_frame("counting after the refused frame", 1'b1, 10e-12, 100);

    // por_n during a frame, which stays high through the next search
    start_frame("por_n in a counting frame", 1'b1, 50e-12);
    repeat (2) @(negedge clk);
    #1;
    falls.delete();
    release_edge    = edges;
    window          = 1'b1;
    counting_window = 1'b1;
    repeat (11) @(negedge clk);
    @(posedge clk) #10_000 por_n = 1'b0;
    window          = 1'b0;
    counting_window = 1'b0;
    #1 expect_cleared("1 ns after por_n fell in a frame");
    checks++;
    if (falls.size() != 2) fail($sformatf("%0d self-resets before por_n fell, expected 2", falls.size()));
    else if (falls[0] != 5 || falls[1] != 10)
      fail($sformatf("self-resets at clocks %0d and %0d, expected 5 and 10", falls[0], falls[1]));
    repeat (2) @(negedge clk);
    #10_000 por_n = 1'b1;
    current = "frame held through a new search";
    repeat (ARM_EDGE + 3) begin
      @(negedge clk) #1;
      expect_bit("count_valid in a frame held through a search", count_valid, 1'b0);
      expect_bit("rst_ch_n in a frame held through a search", rst_ch_n, 1'b0);
    end
    expect_value("trim after the search", trim, best_code());
    end_frame();
    expect_bit("count_valid after a frame held through a search", count_valid, 1'b0);
    run_frame("counting after the held frame", 1'b1, 50e-12, 45);

    // por_n again, and a frame seen one edge after arm rises
    power_cycle("por_n before a frame one clock after arm");
    after_edges_since_por(ARM_EDGE);
    run_frame("counting, seen one clock after arm", 1'b1, 10e-12, 100);

    @(negedge clk) #1_000;
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
