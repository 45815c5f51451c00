`timescale 1ns / 1fs

module tb_reset;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  ph_o, ph_r;
  logic [3:0]  pre_o, pre_r;
  logic        par_o, par_r;
  logic [36:0] gn;
  logic [10:0] code;

  ring_model ring_out (.rst_n, .ph(ph_o), .pre(pre_o), .par(par_o));
  ring_model ring_ref (.rst_n, .ph(ph_r), .pre(pre_r), .par(par_r));

  ldo_ctrl dut (.*);

  always #10 clk = ~clk;

  function automatic int offset(input int count, input int truth);
    int difference = (count - truth + 2560) % 1280;
    return (difference > 640) ? difference - 1280 : difference;
  endfunction

  int releases = 0;
  int wrong    = 0;
  int first    = 0;
  int truth_out, truth_ref, error_out, error_ref;

  initial begin
    #1;

    // out ring with a lagging prescaler, reference ring with lagging phases
    ring_out.state_time      = 0.250125;
    ring_out.prescaler_delay = 0.15;
    ring_ref.state_time      = 0.250125;
    ring_ref.phase_delay     = 0.1;
    ring_ref.prescaler_delay = 0.0;
    dut.u_out.u_count_a.delay = 0.2;
    dut.u_out.u_count_b.delay = 0.7;
    dut.u_ref.u_count_a.delay = 0.7;
    dut.u_ref.u_count_b.delay = 0.2;
    rst_n = 1'b0;
    ring_out.running = 1'b1;
    #0.09;
    ring_ref.running = 1'b1;

    // release swept over a prescaler period in 10 ps steps
    for (realtime delay = 0.0; delay < 20.02; delay += 0.01) begin
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      #(3.0 + delay);
      rst_n = 1'b1;
      releases++;

      for (int window = 1; window <= 30; window++) begin
        @(posedge clk);
        truth_out = ring_out.truth();
        truth_ref = ring_ref.truth();
        @(negedge clk);
        #1;
        error_out = offset(dut.u_out.count, truth_out);
        error_ref = offset(dut.u_ref.count, truth_ref);
        // the first sample feeds no step
        if (window == 1) begin
          if (error_out < -1 || error_out > 1 || error_ref < -1 || error_ref > 1) first++;
        end else if (error_out < -1 || error_out > 1 || error_ref < -1 || error_ref > 1) begin
          if (wrong < 5)
            $display("FAIL reset release %0.2f ns late: at %0.3f ns out %0d (true %0d), ref %0d (true %0d)",
                     delay, $realtime, dut.u_out.count, truth_out, dut.u_ref.count, truth_ref);
          wrong++;
        end
      end
    end

    $display("note reset release sweep: the first sample was more than one state off after %0d of %0d releases", first, releases);
    if (wrong == 0) begin
      $display("PASS reset release sweep: %0d releases, every later count within one state", releases);
      $display("PASS reset");
    end
    else $fatal(1, "FAIL reset: %0d samples more than one state off over %0d releases", wrong, releases);
    $finish;
  end

endmodule
