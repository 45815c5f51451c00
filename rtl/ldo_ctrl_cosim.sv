`timescale 1ns / 1ps

// the Icarus bridge of d_cosim reads at most 32 bits of a port and never returns
// when a higher bit of a wider port changes, so the gate lines leave in two parts.
// a vector port maps onto the instance's node list most significant bit first.
module ldo_ctrl_cosim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  ph_a,
  input  logic [3:0]  pre_a,
  input  logic        par_a,
  input  logic [4:0]  ph_b,
  input  logic [3:0]  pre_b,
  input  logic        par_b,
  output logic        swap,
  output logic        ring_rst_n,
  output logic [36:6] gn_segment,
  output logic [5:0]  gn_binary,
  output logic [10:0] code
);

  ldo_ctrl u_ctrl (
    .clk, .rst_n, .ph_a, .pre_a, .par_a, .ph_b, .pre_b, .par_b, .swap, .ring_rst_n,
    .gn({gn_segment, gn_binary}),
    .code
  );

endmodule
