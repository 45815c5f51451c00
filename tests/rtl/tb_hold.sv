`timescale 1ns / 1fs

module tb_hold;

  `include "loop_harness.svh"

  localparam int DRAWS   = 40;
  localparam int WINDOWS = 200;

  int          failures = 0;
  int          draws_held = 0;
  int unsigned seed = 32'd20261222;

  always #10 clk = ~clk;

  `include "ring_draw.svh"

  // a draw of ring rate, raw offset, tap delays and release instant, then an
  // error inside one count either side, which the hold zone must keep still
  task automatic draw(input int number);
    real error;
    int  changes;

    draw_rings(number);
    error = uniform(-1.0, 1.0);
    release_and_lift();

    // the error falls inside the zone
    apply_error(error);
    repeat (30) @(posedge clk);
    count_changes(WINDOWS, changes);

    if (code == 0 || changes != 0) begin
      $display("FAIL hold draw %0d: error %0.3f counts, offset %0.1f, %0.3f ns a state, code %0d, %0d changes in %0d windows",
               number, error, raw_offset(), ring_a.state_time, code, changes, WINDOWS);
      failures++;
    end else draws_held++;
    if (number < 3)
      $display("note hold draw %0d: error %0.3f counts, offset %0.1f, %0.3f ns a state, code %0d",
               number, error, raw_offset(), ring_a.state_time, code);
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
