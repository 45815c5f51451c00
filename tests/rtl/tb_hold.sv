`timescale 1ns / 1fs

module tb_hold;

  `include "loop_harness.svh"

  localparam int DRAWS   = 40;
  localparam int WINDOWS = 200;

  int          failures = 0;
  int          draws_held = 0;
  int unsigned seed = 32'd20261222;

  always #10 clk = ~clk;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $itor($urandom(seed) % 100000) / 100000.0;
  endfunction

  // a draw of ring rate, raw offset, tap delays and release instant, then an
  // error inside one count either side, which the hold zone must keep still
  task automatic draw(input int number);
    real     error;
    int      changes = 0;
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
    error                  = uniform(-1.0, 1.0);

    ring_a.error_states = 0.0;
    ring_b.error_states = 0.0;
    #(uniform(0.0, 20.0));
    rst_n = 1'b0;
    #(uniform(20.0, 40.0));
    rst_n = 1'b1;

    // vout low lifts the code clear of zero, then the error falls inside the zone
    ring_a.error_states = -6.0;
    ring_b.error_states = -6.0;
    repeat (40) @(posedge clk);
    ring_a.error_states = error;
    ring_b.error_states = error;
    repeat (30) @(posedge clk);

    #1 code_before = code;
    repeat (WINDOWS) begin
      @(posedge clk);
      #1;
      if (code != code_before) changes++;
      code_before = code;
    end

    if (code == 0 || changes != 0) begin
      $display("FAIL hold draw %0d: error %0.3f counts, offset %0.1f, %0.3f ns a state, code %0d, %0d changes in %0d windows",
               number, error, ring_a.offset_states - ring_b.offset_states, ring_a.state_time, code, changes, WINDOWS);
      failures++;
    end else draws_held++;
    if (number < 3)
      $display("note hold draw %0d: error %0.3f counts, offset %0.1f, %0.3f ns a state, code %0d",
               number, error, ring_a.offset_states - ring_b.offset_states, ring_a.state_time, code);
  endtask

  initial begin
    ring_a.running = 1'b1;
    ring_b.running = 1'b1;
    for (int number = 0; number < DRAWS; number++) draw(number);
    if (failures == 0) begin
      $display("PASS hold: %0d draws of ring rate, offset, delays and release, each still for %0d windows", draws_held, WINDOWS);
      $display("PASS hold");
    end else $display("FAIL hold: %0d of %0d draws moved", failures, DRAWS);
    $finish;
  end

endmodule
