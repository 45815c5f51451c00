`timescale 1ns / 1ps

// the Icarus bridge of d_cosim reads at most 32 bits of a port and never returns
// when a higher bit of a wider port changes, so the gate lines leave in two parts
// whose node order matches gn[36:0]
module ldo_ctrl_cosim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  ph_o,
  input  logic [3:0]  pre_o,
  input  logic        par_o,
  input  logic [4:0]  ph_r,
  input  logic [3:0]  pre_r,
  input  logic        par_r,
  output logic [36:6] gn_segment,
  output logic [5:0]  gn_binary,
  output logic [10:0] code
);

  ldo_ctrl u_ctrl (
    .clk, .rst_n, .ph_o, .pre_o, .par_o, .ph_r, .pre_r, .par_r,
    .gn({gn_segment, gn_binary}),
    .code
  );

endmodule
