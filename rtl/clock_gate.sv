`timescale 1ns / 1ps

// stands for the kit's latch-based clock gate (sky130_fd_sc_hd__dlclkp)
module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

  logic enable_latched;

  // transparent while the clock is low, so the enable cannot glitch the gated clock
  always_latch
    if (!clock) enable_latched = enable;

  assign gated = clock & enable_latched;

endmodule
