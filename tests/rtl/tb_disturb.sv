`timescale 1ns / 1fs

module tb_disturb;

  `include "loop_harness.svh"

  int          failures = 0;
  int          skip     = 0;
  int          error    = 0;
  int          steps    = 0;
  int          worst    = 0;
  bit          checking = 1'b0;
  string       case_name;
  int          step_now;
  int          bound_now;

  // clk with rising edges that can be left out
  initial forever begin
    #10;
    if (skip > 0) skip--;
    else          clk = 1'b1;
    #10 clk = 1'b0;
  end

  function automatic int magnitude(input int value);
    return (value < 0) ? -value : value;
  endfunction

  // the largest step the law can take for this error: s within 2 |error| + 4,
  // an integral step and the proportional part both going and coming back
  function automatic int scaled(input int value, input int unit);
    return (unit * value) >>> dut.UNIT_SHIFT;
  endfunction

  function automatic int allowed(input int error, input int integral);
    int total = 2 * magnitude(error) + 4;
    int base  = integral >>> dut.FRACTION;
    int lead  = 1;
    int unit, size, proportional, bound;
    if (base < dut.UNIT_MIN) base = dut.UNIT_MIN;
    for (int position = 1; position < 11; position++)
      if (base[position]) lead = position;
    unit = (1 << lead) + (base[lead - 1] ? 1 << (lead - 1) : 0);
    size = dut.KI * total + dut.KI_FAR * ((total > dut.KNEE) ? total - dut.KNEE : 0);
    if (size < dut.QUANTUM) size = dut.QUANTUM;
    proportional = dut.KP * ((total > dut.DEAD_BAND) ? total - dut.DEAD_BAND : 0) +
                   dut.KP_FAR * ((total > dut.KP_KNEE) ? total - dut.KP_KNEE : 0);
    bound = (scaled(size, unit) >>> dut.FRACTION) + 1 + 2 * scaled(proportional, unit);
    return (total <= dut.HOLD) ? 0 : (bound > dut.STEP_MAX) ? dut.STEP_MAX : bound;
  endfunction

  // every step while checking, against the error of the rings
  logic [10:0] code_before;
  int          integral_before;
  always @(posedge clk) begin
    code_before     = code;
    integral_before = int'(dut.integral);
    #1;
    if (checking && code != code_before) begin
      step_now  = int'(code) - int'(code_before);
      bound_now = allowed(error, integral_before);
      steps++;
      if (magnitude(step_now) > worst) worst = magnitude(step_now);
      if (magnitude(step_now) > bound_now) begin
        if (failures < 8)
          $display("FAIL disturb %s: step %0d at %0.1f ns where an error of %0d counts calls for at most %0d",
                   case_name, step_now, $realtime, error, bound_now);
        failures++;
      end
    end
  end

  task automatic set_error(input int counts);
    error = counts;
    ring_a.error_states = $itor(counts);
    ring_b.error_states = $itor(counts);
  endtask

  task automatic settle(input int windows);
    checking = 1'b0;
    repeat (windows) @(posedge clk);
  endtask

  task automatic watch(input string label, input int windows);
    int failures_before;
    failures_before = failures;
    case_name = label;
    steps    = 0;
    worst    = 0;
    checking = 1'b1;
    repeat (windows) @(posedge clk);
    #2 checking = 1'b0;
    if (failures == failures_before)
      $display("PASS disturb %s: %0d steps, largest %0d, within what the error calls for", label, steps, worst);
  endtask

  // the long window has the swap state of the window in progress
  task automatic missing_edge(input string label, input int edges, input int window_swap = -1);
    @(negedge clk);
    if (window_swap >= 0 && swap != window_swap) @(negedge clk);
    skip = edges;
    watch(label, 30);
  endtask

  task automatic reset_pulse(input string label);
    @(posedge clk);
    #7 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    watch(label, 60);
  endtask

  // raw offset of 41 counts a window on ring a, and 76 states a window at vref
  // (381 MHz), away from 80, where a 16-window pause would alias to nothing
  initial begin
    ring_a.state_time    = 0.2625;
    ring_b.state_time    = 0.2625;
    ring_a.offset_states = 41.0;
    ring_a.running = 1'b1;
    ring_b.running = 1'b1;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;

    // vout low lifts the code, then the error goes to zero and the loop holds
    set_error(-8);
    settle(60);
    set_error(0);
    settle(60);
    if (code == 0) begin
      $display("FAIL disturb: the code did not rise before the checks");
      failures++;
    end

    // no error: nothing may move
    missing_edge("one missing clk edge, no error", 1);
    missing_edge("16-window clk pause, no error", 16);
    reset_pulse("reset in operation, no error");

    // a steady error: steps only as large as that error calls for
    set_error(-8);
    settle(60);
    set_error(-3);
    settle(20);
    missing_edge("one missing clk edge, error -3 counts", 1);
    missing_edge("16-window clk pause, error -3 counts", 16);
    set_error(3);
    missing_edge("one missing clk edge, error +3 counts", 1);
    reset_pulse("reset in operation, error +3 counts");

    // at exactly 80 states a window (400 MHz) the advance of ring b over a
    // 16-window pause aliases to its usual value, so in a window where ring b
    // sees vref only the offset left in d shows the pause
    set_error(0);
    ring_a.state_time = 0.25;
    ring_b.state_time = 0.25;
    settle(60);
    missing_edge("16-window clk pause at 400 MHz, no error", 16, 0);
    missing_edge("16-window clk pause at 400 MHz, the other swap state", 16, 1);

    if (failures == 0) $display("PASS disturb");
    else $display("FAIL disturb: %0d steps too large", failures);
    $finish;
  end

endmodule
