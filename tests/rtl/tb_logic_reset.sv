`timescale 1ns / 1ps

module tb_logic_reset;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [4:0]  ph_o  = 5'b00000;
  logic [3:0]  pre_o = 4'b0000;
  logic        par_o = 1'b0;
  logic [4:0]  ph_r  = 5'b00000;
  logic [3:0]  pre_r = 4'b0000;
  logic        par_r = 1'b0;
  logic [36:0] gn;
  logic [10:0] code;
  logic [47:0] unknown = '0;

  ldo_ctrl dut (.*);

  always #10 clk = ~clk;

  // every output bit that is x or z at any check after reset is asserted
  task automatic sample();
    logic [47:0] outputs = {gn, code};
    for (int index = 0; index < 48; index++)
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
