`timescale 1ns / 1fs

module tb_readout;

  `include "loop_harness.svh"

  int          failures = 0;

  always #10 clk = ~clk;

  function automatic int offset(input int count, input int truth);
    int difference = (count - truth + 2560) % 1280;
    return (difference > 640) ? difference - 1280 : difference;
  endfunction

  // the ring period is a little off a multiple or a divisor of the 20 ns window,
  // so the sample instant slides over the prescaler period in steps of about 10 ps
  task automatic run_case(input string name, input realtime state_time,
                          input realtime phase_delay, input realtime prescaler_delay,
                          input realtime delay_a, input realtime delay_b);
    int      windows;
    int      exact = 0;
    int      near  = 0;
    int      wrong = 0;
    int      truth_a, truth_b, error_a, error_b;
    realtime period = 80.0 * state_time;

    rst_n = 1'b0;
    ring_a.running = 1'b0;
    ring_b.running = 1'b0;
    #40;
    ring_a.state_time      = state_time;
    ring_a.phase_delay     = phase_delay;
    ring_a.prescaler_delay = prescaler_delay;
    ring_b.state_time      = state_time;
    ring_b.phase_delay     = phase_delay;
    ring_b.prescaler_delay = prescaler_delay;
    dut.u_ring_a.u_count_a.delay = delay_a;
    dut.u_ring_a.u_count_b.delay = delay_b;
    dut.u_ring_b.u_count_a.delay = delay_b;
    dut.u_ring_b.u_count_b.delay = delay_a;
    ring_a.running = 1'b1;
    #(state_time / 3.0);
    ring_b.running = 1'b1;

    @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge clk);

    windows = 2 * $rtoi($ceil(period / 0.01)) + 10;
    repeat (windows) begin
      @(posedge clk);
      truth_a = ring_a.truth();
      truth_b = ring_b.truth();
      #1;
      error_a = offset(dut.count_a, truth_a);
      error_b = offset(dut.count_b, truth_b);
      if (error_a == 0 && error_b == 0) exact++;
      else if (error_a >= -1 && error_a <= 1 && error_b >= -1 && error_b <= 1) near++;
      else begin
        if (wrong < 5)
          $display("FAIL readout %s: at %0.3f ns ring a %0d (true %0d), ring b %0d (true %0d)",
                   name, $realtime, dut.count_a, truth_a, dut.count_b, truth_b);
        wrong++;
      end
    end

    if (wrong == 0)
      $display("PASS readout %s: %0d samples, %0d exact, %0d one state off", name, windows, exact, near);
    else begin
      $display("FAIL readout %s: %0d of %0d samples more than one state off", name, wrong, windows);
      failures++;
    end
  endtask

  // the fast ring comes first, because from a fresh start its samples lock to one
  // prescaler phase at which the parity flop reads 0
  initial begin
    #1;
    run_case("fast ring, prescaler lags 150 ps",  0.0625312, 0.0, 0.15, 0.7, 0.2);
    run_case("slow ring, prescaler lags 150 ps",  0.500125, 0.0, 0.15, 0.2, 0.7);
    run_case("ring lags prescaler by 100 ps",     0.250125, 0.1, 0.0,  0.7, 0.2);
    run_case("prescaler lags 150 ps",             0.250125, 0.0, 0.15, 0.2, 0.7);
    run_case("fast ring, ring lags by 100 ps",    0.0625312, 0.1, 0.0,  0.2, 0.7);
    run_case("no delays",                         0.250125, 0.0, 0.0,  0.0, 0.0);
    if (failures == 0) $display("PASS readout");
    else $display("FAIL readout: %0d cases", failures);
    $finish;
  end

endmodule
