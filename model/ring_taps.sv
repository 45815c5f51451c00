`timescale 1ns / 1fs

// phase taps, Johnson prescaler and parity flop of one ring, as the
// controller's ports see them
module ring_taps (
  input  int         states,
  output logic [4:0] ph,
  output logic [3:0] pre,
  output logic       par
);

  // buffers, flops and the logic input bridge of the transistor benches
  localparam realtime PHASE_DELAY     = 0.15;
  localparam realtime PRESCALER_DELAY = 0.30;
  localparam realtime PARITY_DELAY    = 0.25;

  // thermometer code, one bit per state
  function automatic logic [4:0] phase_code(input int state);
    return (state <= 5) ? 5'((1 << state) - 1) : 5'(5'b11111 << (state - 5));
  endfunction

  // Johnson sequence, one bit per ring period
  function automatic logic [3:0] johnson(input int periods);
    case (periods % 8)
      0: return 4'b0000;
      1: return 4'b0001;
      2: return 4'b0011;
      3: return 4'b0111;
      4: return 4'b1111;
      5: return 4'b1110;
      6: return 4'b1100;
      default: return 4'b1000;
    endcase
  endfunction

  initial begin
    ph  = '0;
    pre = '0;
    par = 1'b0;
  end

  // the prescaler advances on the 9 to 0 transition, and the parity flop takes
  // the prescaler's parity, the lowest bit of its state number, on the 4 to 5
  // transition of the same period. reset clears both through state 0.
  always @(states) begin
    ph <= #(PHASE_DELAY) phase_code(states % 10);
    if (states % 10 == 0) pre <= #(PRESCALER_DELAY) johnson(states / 10);
    if (states % 10 == 5) par <= #(PARITY_DELAY) 1'((states / 10) % 2);
    else if (states == 0) par <= #(PARITY_DELAY) 1'b0;
  end

endmodule
