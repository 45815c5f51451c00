`timescale 1ns / 1fs

module tb_reset;

  `include "loop_harness.svh"


  always #10 clk = ~clk;

  function automatic int offset(input int count, input int truth);
    int difference = (count - truth + 2560) % 1280;
    return (difference > 640) ? difference - 1280 : difference;
  endfunction

  realtime clk_rise;
  realtime reset_rise;
  realtime ring_release;
  int      releases = 0;
  int      wrong    = 0;
  int      early    = 0;
  int      first    = 0;
  int      truth_a, truth_b, error_a, error_b;

  always @(posedge clk) clk_rise = $realtime;

  initial begin
    #1;

    // ring a with a lagging prescaler, ring b with lagging phases
    ring_a.state_time      = 0.250125;
    ring_a.prescaler_delay = 0.15;
    ring_b.state_time      = 0.250125;
    ring_b.phase_delay     = 0.1;
    ring_b.prescaler_delay = 0.0;
    dut.u_ring_a.u_count_a.delay = 0.2;
    dut.u_ring_a.u_count_b.delay = 0.7;
    dut.u_ring_b.u_count_a.delay = 0.7;
    dut.u_ring_b.u_count_b.delay = 0.2;
    rst_n = 1'b0;
    ring_a.running = 1'b1;
    #0.09;
    ring_b.running = 1'b1;

    // release swept over a window in 10 ps steps, which also sweeps the rings'
    // first edge against clk
    for (realtime delay = 0.0; delay < 20.0; delay += 0.01) begin
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      #(0.5 + delay);
      rst_n = 1'b1;
      reset_rise = $realtime;
      releases++;

      @(posedge ring_rst_n);
      ring_release = $realtime;
      if (ring_release != clk_rise || ring_release < reset_rise || ring_release > reset_rise + 20.0) begin
        if (early < 5)
          $display("FAIL reset release %0.2f ns late: rings left reset at %0.3f ns, not on the first clk edge",
                   delay, ring_release);
        early++;
      end

      for (int window = 1; window <= 30; window++) begin
        @(posedge clk);
        truth_a = ring_a.truth();
        truth_b = ring_b.truth();
        #1;
        error_a = offset(dut.count_a, truth_a);
        error_b = offset(dut.count_b, truth_b);
        if (window == 1) begin
          if (error_a < -1 || error_a > 1 || error_b < -1 || error_b > 1) first++;
        end else if (error_a < -1 || error_a > 1 || error_b < -1 || error_b > 1) begin
          if (wrong < 5)
            $display("FAIL reset release %0.2f ns late: at %0.3f ns ring a %0d (true %0d), ring b %0d (true %0d)",
                     delay, $realtime, dut.count_a, truth_a, dut.count_b, truth_b);
          wrong++;
        end
        if (code != 0) begin
          if (wrong < 5) $display("FAIL reset release %0.2f ns late: code %0d with equal rings", delay, code);
          wrong++;
        end
      end
    end

    $display("note reset release sweep: the first sample was more than one state off after %0d of %0d releases", first, releases);
    if (wrong == 0 && early == 0) begin
      $display("PASS reset release sweep: %0d releases, rings released on the first clk edge, every later count within one state", releases);
      $display("PASS reset");
    end
    else $display("FAIL reset: %0d wrong samples, %0d releases off the clk edge, over %0d releases", wrong, early, releases);
    $finish;
  end

endmodule
