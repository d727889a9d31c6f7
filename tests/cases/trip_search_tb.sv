// Testbench of the offset deck's trip search over every trip level of both spans.

`timescale 1ns / 1ps

module trip_search_tb;

  logic       clk = 1'b0;
  logic       go = 1'b0;
  logic       fine = 1'b0;
  logic       hit = 1'b0;
  logic [9:0] level;

  trip_search search (.clk(clk), .go(go), .fine(fine), .hit(hit), .level(level));

  int trip, decision, low, high, span, errors;

  task automatic edge_pair();
    #5 clk = 1'b1;
    #5 clk = 1'b0;
    #1;
  endtask

  // SEARCHES
  // A level below the trip reads as a hit. Inside a span the bracket must close to one step
  // (two at 64 uV) around the trip, and outside it one side must stay open.
  initial begin
    errors = 0;
    for (int wide_or_fine = 0; wide_or_fine < 2; wide_or_fine++) begin
      for (trip = 0; trip < 1024; trip++) begin
        fine = wide_or_fine[0];
        go = 1'b0;
        edge_pair();
        go = 1'b1;
        low = -1;
        high = 2000;
        for (decision = 0; decision < (fine ? 7 : 9); decision++) begin
          hit = int'(level) < trip;
          if (hit && int'(level) > low) low = level;
          if (!hit && int'(level) < high) high = level;
          edge_pair();
        end
        span = fine ? 1 : 2;
        if (fine ? (trip > 449 && trip <= 575) : (trip > 2 && trip <= 1022)) begin
          if (high - low != span || !(low < trip && trip <= high)) begin
            errors++;
            $display("fine=%0d trip=%0d bracket %0d..%0d", fine, trip, low, high);
          end
        end else if (low != -1 && high != 2000) begin
          errors++;
          $display("fine=%0d trip=%0d outside the span but bracketed %0d..%0d", fine, trip, low, high);
        end
      end
    end
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
