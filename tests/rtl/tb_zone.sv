`timescale 1ns / 1fs

module tb_zone;

  `include "loop_harness.svh"

  localparam int DRAWS   = 8;
  localparam int WINDOWS = 200;

  int          failures = 0;
  int unsigned seed = 32'd20261223;

  always #10 clk = ~clk;

  `include "ring_draw.svh"

  // a draw of ring rate, raw offset, tap delays and release instant, then a
  // steady error of 1.5 counts, half a count outside the dead zone
  task automatic draw(input int number);
    real error;
    int  changes;

    draw_rings(number);
    error = (number % 2 == 0) ? 1.5 : -1.5;
    release_and_lift();

    // the loop holds at Vref, then the error steps to 1.5 counts
    apply_error(0.0);
    repeat (30) @(posedge clk);
    apply_error(error);
    count_changes(WINDOWS, changes);

    if (changes == 0) begin
      $display("FAIL zone draw %0d: error %0.1f counts, offset %0.1f, %0.3f ns a state, code %0d still for %0d windows",
               number, error, raw_offset(), ring_a.state_time, code, WINDOWS);
      failures++;
    end else
      $display("note zone draw %0d: error %0.1f counts, offset %0.1f, %0.3f ns a state, %0d changes",
               number, error, raw_offset(), ring_a.state_time, changes);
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
