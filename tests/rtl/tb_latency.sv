`timescale 1ns / 1fs

module tb_latency;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  ph_o, ph_r;
  logic [3:0]  pre_o, pre_r;
  logic        par_o, par_r;
  logic [36:0] gn;
  logic [10:0] code;
  int          failures = 0;
  realtime     gn_change;
  realtime     code_change;
  bit          armed = 1'b0;

  ring_model ring_out (.rst_n, .ph(ph_o), .pre(pre_o), .par(par_o));
  ring_model ring_ref (.rst_n, .ph(ph_r), .pre(pre_r), .par(par_r));

  ldo_ctrl dut (.*);

  always #10 clk = ~clk;

  always @(gn)   if (armed && gn_change < 0.0)   gn_change = $realtime;
  always @(code) if (armed && code_change < 0.0) code_change = $realtime;

  // move the reference ring by 20 states, all of them before or all after edge k
  task automatic check(input string name, input realtime offset, input int expected_edge);
    realtime edge_k;
    int      states = 20;

    @(posedge clk);
    edge_k      = $realtime + 20.0;
    gn_change   = -1.0;
    code_change = -1.0;
    armed       = 1'b1;
    if (offset < 0.0) #(20.0 + offset - (states - 1) * ring_ref.jump_gap);
    else              #(20.0 + offset);
    ring_ref.jump(states);
    repeat (3) @(posedge clk);
    #1;

    armed = 1'b0;
    if (gn_change < 0.0)
      begin $display("FAIL latency %s: the gate lines never moved", name); failures++; end
    else if (gn_change != code_change)
      begin $display("FAIL latency %s: gate lines at %0.3f ns, code at %0.3f ns", name, gn_change, code_change); failures++; end
    else if (gn_change != edge_k + 20.0 * expected_edge) begin
      $display("FAIL latency %s: gate lines first moved at edge k%+0d, expected k%+0d", name,
               $rtoi((gn_change - edge_k) / 20.0), expected_edge);
      failures++;
    end else
      $display("PASS latency %s: gate lines and code moved at edge k%+0d", name, expected_edge);

    repeat (4) @(posedge clk);
  endtask

  initial begin
    #1;
    ring_out.prescaler_delay = 0.005;
    ring_out.parity_delay    = 0.005;
    ring_ref.prescaler_delay = 0.005;
    ring_ref.parity_delay    = 0.005;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (8) @(posedge clk);

    // phases change 100 ps before edge k, then 100 ps after it
    check("change 100 ps before edge k", -0.1, 1);
    check("change 100 ps after edge k",  0.1,  2);
    check("change 2 ns before edge k",   -2.0, 1);

    if (failures == 0) $display("PASS latency");
    else $fatal(1, "FAIL latency: %0d cases", failures);
    $finish;
  end

endmodule
