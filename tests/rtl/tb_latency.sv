`timescale 1ns / 1fs

module tb_latency;

  `include "loop_harness.svh"

  int          failures = 0;
  realtime     gn_change;
  realtime     code_change;
  bit          armed = 1'b0;

  always #10 clk = ~clk;

  always @(gn)   if (armed && gn_change < 0.0)   gn_change = $realtime;
  always @(code) if (armed && code_change < 0.0) code_change = $realtime;

  // the ring that sees vout in the window of the jump moves 20 states, so
  // only the error changes and the window length reads the same
  task automatic check(input string name, input realtime offset, input int expected_edge);
    realtime edge_k;
    int      states = 20;

    @(posedge clk);
    edge_k      = $realtime + 20.0;
    gn_change   = -1.0;
    code_change = -1.0;
    armed       = 1'b1;
    if (offset < 0.0) #(20.0 + offset - (states - 1) * ring_a.jump_gap);
    else              #(20.0 + offset);
    if (swap) ring_b.jump(states);
    else      ring_a.jump(states);
    repeat (3) @(posedge clk);
    #1;

    armed = 1'b0;
    if (gn_change < 0.0)
      begin $display("FAIL latency %s: the gate lines never moved", name); failures++; end
    else if (gn_change != code_change)
      begin $display("FAIL latency %s: gate lines at %0.3f ns, code at %0.3f ns", name, gn_change, code_change); failures++; end
    else if (gn_change != edge_k + 20.0 * expected_edge) begin
      $display("FAIL latency %s: gate lines first moved at edge k%+0d, expected k%+0d", name,
               $rtoi((gn_change - edge_k) / 20.0), expected_edge);
      failures++;
    end else
      $display("PASS latency %s: gate lines and code moved at edge k%+0d", name, expected_edge);

    repeat (6) @(posedge clk);
  endtask

  initial begin
    ring_a.prescaler_delay = 0.005;
    ring_a.parity_delay    = 0.005;
    ring_b.prescaler_delay = 0.005;
    ring_b.parity_delay    = 0.005;
    ring_a.running = 1'b1;
    ring_b.running = 1'b1;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;

    // vout low for a while lifts the code, then the loop holds
    ring_a.error_states = -10.0;
    ring_b.error_states = -10.0;
    repeat (60) @(posedge clk);
    ring_a.error_states = 0.0;
    ring_b.error_states = 0.0;
    repeat (20) @(posedge clk);
    if (code == 0) begin
      $display("FAIL latency: the code did not rise before the checks");
      failures++;
    end

    check("change 100 ps before edge k", -0.1, 1);
    check("change 100 ps after edge k",  0.1,  2);
    check("change 2 ns before edge k",   -2.0, 1);

    if (failures == 0) $display("PASS latency");
    else $display("FAIL latency: %0d cases", failures);
    $finish;
  end

endmodule
