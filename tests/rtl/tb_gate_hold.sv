`timescale 1ns / 1fs

module tb_gate_hold;

  `include "loop_harness.svh"

  string vcd_file;
  int    windows;
  int    changes = 0;
  int    held_code;

  always #10 clk = ~clk;

  // matched rings at the typical 274 MHz
  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "build/rtl/tests/gate_hold.vcd";
    if (!$value$plusargs("windows=%d", windows)) windows = 250;
    ring_a.state_time    = 0.365;
    ring_b.state_time    = 0.365;
    ring_a.running = 1'b1;
    #0.1;
    ring_b.running = 1'b1;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;

    // vout low lifts the code, then the loop settles into the hold zone
    ring_a.error_states = -10.0;
    ring_b.error_states = -10.0;
    repeat (12) @(posedge clk);
    ring_a.error_states = 0.0;
    ring_b.error_states = 0.0;
    repeat (200) @(posedge clk);

    // steady hold, dumped for the power report
    #5;
    held_code = code;
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    repeat (windows) begin
      @(posedge clk);
      #5;
      if (code != held_code) changes++;
      held_code = code;
    end
    $dumpflush;

    $display("note gate_hold: code %0d, %0d changes in %0d windows", code, changes, windows);
    if ((^{gn, code, swap, ring_rst_n}) === 1'bx)
      $display("FAIL gate_hold: unknown outputs (swap %b, ring_rst_n %b, code %b, gate lines %b)", swap, ring_rst_n, code, gn);
    else if (code == 0 || changes != 0)
      $display("FAIL gate_hold: the loop is not holding a code");
    else
      $display("PASS gate_hold");
    $finish;
  end

endmodule
