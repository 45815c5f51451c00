`timescale 1ns / 1ps

module tb_logic_reset;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [4:0]  ph_a  = 5'b00000;
  logic [3:0]  pre_a = 4'b0000;
  logic        par_a = 1'b0;
  logic [4:0]  ph_b  = 5'b00000;
  logic [3:0]  pre_b = 4'b0000;
  logic        par_b = 1'b0;
  logic        swap;
  logic        ring_rst_n;
  logic [36:0] gn;
  logic [10:0] code;
  logic [49:0] unknown = '0;

  ldo_ctrl dut (.*);

  always #10 clk = ~clk;

  // every output bit that is x or z at any check after reset is asserted
  task automatic sample();
    logic [49:0] outputs = {swap, ring_rst_n, gn, code};
    for (int index = 0; index < 50; index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    repeat (3) begin
      @(negedge clk);
      sample();
    end
    #3 rst_n = 1'b1;
    repeat (20) begin
      @(negedge clk);
      sample();
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
