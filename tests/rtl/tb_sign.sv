`timescale 1ns / 1fs

module tb_sign;

  `include "loop_harness.svh"

  int          failures = 0;
  bit          window_swap [$];

  always #10 clk = ~clk;

  // swap state of every window, read in its middle
  always @(negedge clk) window_swap.push_back(swap);

  // the step at an edge answers the window two middles back. the integrator is
  // watched rather than the code, because the proportional part of the code
  // follows the quantization of s either way.
  task automatic phase(input string label, input int error, input int windows);
    int          moves [2] = '{0, 0};
    int          wrong = 0;
    int          integral_before;
    int          start, step;
    bit          state;
    string       side, action;

    ring_a.error_states = $itor(error);
    ring_b.error_states = $itor(error);
    repeat (8) @(posedge clk);
    start = code;
    repeat (windows) begin
      integral_before = int'(dut.integral);
      @(posedge clk);
      #1;
      step  = int'(dut.integral) - integral_before;
      state = window_swap[window_swap.size() - 2];
      if (step != 0) moves[state]++;
      if (step * error > 0) begin
        side   = (error > 0) ? "above" : "below";
        action = (step > 0) ? "raised" : "lowered";
        if (wrong < 4)
          $display("FAIL sign: Vout %s Vref %s the integrator by %0d after a window with swap %0d",
                   side, action, (step > 0) ? step : -step, state);
        wrong++;
      end
    end
    if (moves[0] < 4 || moves[1] < 4) begin
      $display("FAIL sign %s: %0d steps after windows with swap low and %0d with swap high", label, moves[0], moves[1]);
      wrong++;
    end
    if (wrong == 0)
      $display("PASS sign %s: the code went from %0d to %0d, %0d steps after swap low, %0d after swap high",
               label, start, code, moves[0], moves[1]);
    failures += wrong;
  endtask

  // raw offset of 41 counts a window on ring a
  initial begin
    ring_a.state_time    = 0.2625;
    ring_b.state_time    = 0.2625;
    ring_a.offset_states = 41.0;
    ring_a.running = 1'b1;
    ring_b.running = 1'b1;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;

    phase("Vout below Vref raises the code", -15, 20);
    phase("Vout above Vref lowers the code", 4, 12);

    if (failures == 0) $display("PASS sign");
    else $display("FAIL sign: %0d windows", failures);
    $finish;
  end

endmodule
