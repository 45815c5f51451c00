`timescale 1ns / 1fs

module tb_zone;

  `include "loop_harness.svh"

  localparam int DRAWS   = 8;
  localparam int WINDOWS = 200;

  int          failures = 0;
  int unsigned seed = 32'd20261223;

  always #10 clk = ~clk;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $itor($urandom(seed) % 100000) / 100000.0;
  endfunction

  // a draw of ring rate, raw offset, tap delays and release instant, then a
  // steady error of 1.5 counts, half a count outside the dead zone
  task automatic draw(input int number);
    real         error;
    int          changes = 0;
    logic [10:0] code_before;

    seed = seed + 32'(number) * 32'd7919;
    ring_a.state_time      = uniform(0.30, 0.46);
    ring_b.state_time      = ring_a.state_time * uniform(0.97, 1.03);
    ring_a.offset_states   = uniform(-34.5, 34.5);
    ring_b.offset_states   = -ring_a.offset_states;
    ring_a.phase_delay     = uniform(0.0, 0.3);
    ring_b.phase_delay     = uniform(0.0, 0.3);
    ring_a.prescaler_delay = uniform(0.05, 0.4);
    ring_b.prescaler_delay = uniform(0.05, 0.4);
    error                  = (number % 2 == 0) ? 1.5 : -1.5;

    ring_a.error_states = 0.0;
    ring_b.error_states = 0.0;
    #(uniform(0.0, 20.0));
    rst_n = 1'b0;
    #(uniform(20.0, 40.0));
    rst_n = 1'b1;

    // vout low lifts the code clear of zero, and the loop then holds at Vref
    ring_a.error_states = -6.0;
    ring_b.error_states = -6.0;
    repeat (40) @(posedge clk);
    ring_a.error_states = 0.0;
    ring_b.error_states = 0.0;
    repeat (30) @(posedge clk);

    ring_a.error_states = error;
    ring_b.error_states = error;
    #1 code_before = code;
    repeat (WINDOWS) begin
      @(posedge clk);
      #1;
      if (code != code_before) changes++;
      code_before = code;
    end

    if (changes == 0) begin
      $display("FAIL zone draw %0d: error %0.1f counts, offset %0.1f, %0.3f ns a state, code %0d still for %0d windows",
               number, error, ring_a.offset_states - ring_b.offset_states, ring_a.state_time, code, WINDOWS);
      failures++;
    end else
      $display("note zone draw %0d: error %0.1f counts, offset %0.1f, %0.3f ns a state, %0d changes",
               number, error, ring_a.offset_states - ring_b.offset_states, ring_a.state_time, changes);
  endtask

  initial begin
    ring_a.running = 1'b1;
    ring_b.running = 1'b1;
    for (int number = 0; number < DRAWS; number++) draw(number);
    if (failures == 0) $display("PASS zone");
    else $display("FAIL zone: %0d of %0d draws held an error of 1.5 counts", failures, DRAWS);
    $finish;
  end

endmodule
