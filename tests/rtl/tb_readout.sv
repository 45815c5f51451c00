`timescale 1ns / 1fs

module tb_readout;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  ph_o, ph_r;
  logic [3:0]  pre_o, pre_r;
  logic        par_o, par_r;
  logic [36:0] gn;
  logic [10:0] code;
  int          failures = 0;

  ring_model ring_out (.rst_n, .ph(ph_o), .pre(pre_o), .par(par_o));
  ring_model ring_ref (.rst_n, .ph(ph_r), .pre(pre_r), .par(par_r));

  ldo_ctrl dut (.*);

  always #10 clk = ~clk;

  function automatic int offset(input int count, input int truth);
    int difference = (count - truth + 2560) % 1280;
    return (difference > 640) ? difference - 1280 : difference;
  endfunction

  // the sample instant slides over the prescaler period because its period is a
  // little off a multiple or a divisor of the 20 ns window
  task automatic run_case(input string name, input realtime state_time,
                          input realtime phase_delay, input realtime prescaler_delay,
                          input realtime delay_a, input realtime delay_b);
    int      windows;
    int      exact = 0;
    int      near  = 0;
    int      wrong = 0;
    int      truth_out, truth_ref, error_out, error_ref;
    realtime period = 80.0 * state_time;

    rst_n = 1'b0;
    ring_out.running = 1'b0;
    ring_ref.running = 1'b0;
    #40;
    ring_out.state_time      = state_time;
    ring_out.phase_delay     = phase_delay;
    ring_out.prescaler_delay = prescaler_delay;
    ring_ref.state_time      = state_time;
    ring_ref.phase_delay     = phase_delay;
    ring_ref.prescaler_delay = prescaler_delay;
    dut.u_out.u_count_a.delay = delay_a;
    dut.u_out.u_count_b.delay = delay_b;
    dut.u_ref.u_count_a.delay = delay_b;
    dut.u_ref.u_count_b.delay = delay_a;
    ring_out.running = 1'b1;
    #(state_time / 3.0);
    ring_ref.running = 1'b1;

    @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge clk);

    windows = 2 * $rtoi($ceil(period / 0.01)) + 10;
    repeat (windows) begin
      @(posedge clk);
      truth_out = ring_out.truth();
      truth_ref = ring_ref.truth();
      @(negedge clk);
      #1;
      error_out = offset(dut.u_out.count, truth_out);
      error_ref = offset(dut.u_ref.count, truth_ref);
      if (error_out == 0 && error_ref == 0) exact++;
      else if (error_out >= -1 && error_out <= 1 && error_ref >= -1 && error_ref <= 1) near++;
      else begin
        if (wrong < 5)
          $display("FAIL readout %s: at %0.3f ns out %0d (true %0d), ref %0d (true %0d)",
                   name, $realtime, dut.u_out.count, truth_out, dut.u_ref.count, truth_ref);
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
    else $fatal(1, "FAIL readout: %0d cases", failures);
    $finish;
  end

endmodule
