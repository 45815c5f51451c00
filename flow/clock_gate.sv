`timescale 1ns / 1ps

// synthesis view of rtl/clock_gate.sv: the kit's latch-based clock gate
module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

  sky130_fd_sc_hd__dlclkp_1 u_gate (.CLK(clock), .GATE(enable), .GCLK(gated));

endmodule
