`timescale 1ns / 1fs

// stands in for rtl/period_counter.sv with a clock-to-q delay on the count
module period_counter (
  input  logic       clock,
  input  logic       rst_n,
  output logic [3:0] gray
);

  realtime delay = 0.45;

  logic [3:0] state;
  logic [3:0] binary;

  assign binary = {state[3], ^state[3:2], ^state[3:1], ^state[3:0]};

  always @(posedge clock or negedge rst_n)
    if (!rst_n) state <= '0;
    else        state <= (binary + 4'd1) ^ ((binary + 4'd1) >> 1);

  always @(state) gray <= #(delay) state;

endmodule
