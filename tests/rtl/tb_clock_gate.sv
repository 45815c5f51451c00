`timescale 1ns / 1fs

module tb_clock_gate;

  `include "loop_harness.svh"

  int      failures = 0;
  int      gated_edges = 0;
  int      runts = 0;
  int      stray_changes = 0;
  realtime rise_time;
  logic [10:0] code_seen;

  always #10 clk = ~clk;

  // every gated pulse must start and end with clk, whole
  always @(posedge dut.gated_clk) begin
    gated_edges++;
    rise_time = $realtime;
    if (!clk) runts++;
  end

  always @(negedge dut.gated_clk)
    if (clk || $realtime - rise_time < 9.9) runts++;

  // the code and gate lines may move only on a gated edge
  always @(code) begin
    if (rst_n && code != code_seen && !(dut.gated_clk && $realtime - rise_time < 0.001)) stray_changes++;
    code_seen = code;
  end

  task automatic expect_edges(input string label, input int error, input int windows, input bit moving);
    int edges_before;
    ring_a.error_states = $itor(error);
    ring_b.error_states = $itor(error);
    repeat (6) @(posedge clk);
    #1 edges_before = gated_edges;
    repeat (windows) @(posedge clk);
    #1;
    if (moving ? (gated_edges == edges_before) : (gated_edges != edges_before)) begin
      $display("FAIL clock_gate %s: %0d gated edges in %0d windows", label, gated_edges - edges_before, windows);
      failures++;
    end else
      $display("note clock_gate %s: %0d gated edges in %0d windows", label, gated_edges - edges_before, windows);
  endtask

  initial begin
    ring_a.state_time    = 0.3;
    ring_b.state_time    = 0.3;
    ring_a.offset_states = 41.0;
    ring_a.running = 1'b1;
    ring_b.running = 1'b1;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;

    expect_edges("vout low, stepping", -12, 30, 1'b1);
    expect_edges("error zero, held", 0, 200, 1'b0);
    expect_edges("vout high, stepping", 9, 20, 1'b1);
    expect_edges("error zero again, held", 0, 200, 1'b0);

    if (runts != 0) begin
      $display("FAIL clock_gate: %0d gated pulses shorter than the clk pulse", runts);
      failures++;
    end
    if (stray_changes != 0) begin
      $display("FAIL clock_gate: the code moved %0d times without a gated edge", stray_changes);
      failures++;
    end
    if (failures == 0) begin
      $display("PASS clock_gate: %0d gated edges, every one a whole clk pulse, and none while held", gated_edges);
      $display("PASS clock_gate");
    end
    $finish;
  end

endmodule
