`timescale 1ns / 1ps

module period_counter (
  input  logic       clock,
  input  logic       rst_n,
  output logic [3:0] gray
);

  logic [3:0] binary;

  assign binary = {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) gray <= '0;
    else        gray <= (binary + 4'd1) ^ ((binary + 4'd1) >> 1);

endmodule
