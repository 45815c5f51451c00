`timescale 1ns / 1ps

module ring_readout (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ring_rst_n,
  input  logic [4:0]  phase,
  input  logic [3:0]  prescaler,
  input  logic        parity,
  output logic [10:0] count
);

  logic [3:0]  gray_a;
  logic [3:0]  gray_b;
  logic [4:0]  phase_sample;
  logic [3:0]  prescaler_sample;
  logic        parity_sample;
  logic [3:0]  gray_a_sample;
  logic [3:0]  gray_b_sample;
  logic [3:0]  ring_state;
  logic [2:0]  prescaler_state;
  logic [3:0]  binary_a;
  logic [3:0]  binary_b;
  logic [3:0]  period;
  logic [6:0]  wraps;
  logic        moved;
  logic        started;
  logic        correct;
  logic        lagging;
  logic        leading;

  // period counters, half a prescaler period apart
  period_counter u_count_a (.clock(~prescaler[3]), .rst_n(ring_rst_n), .gray(gray_a));
  period_counter u_count_b (.clock(prescaler[3]),  .rst_n(ring_rst_n), .gray(gray_b));

  // single sampling rank
  //
  // every sampled group is a code in which one bit changes per ring or prescaler
  // edge, so a flop caught changing leaves the count one state off at most. the
  // sample is first used at the next rising edge, so whatever the law's logic
  // leaves of the window is the time a metastable flop has to resolve. the kit's
  // flops resolve in tens of picoseconds per e-fold, so a few nanoseconds of
  // slack on that path keep the failure rate far below one in the life of the
  // part, and a second rank would only add latency.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {gray_b_sample, gray_a_sample, parity_sample, prescaler_sample, phase_sample} <= '0;
    else        {gray_b_sample, gray_a_sample, parity_sample, prescaler_sample, phase_sample} <=
                  {gray_b, gray_a, parity, prescaler, phase};

  // invalid codes go to the nearest state by hamming distance, the lowest on a tie
  always_comb
    case (phase_sample)
      5'b00000, 5'b00010, 5'b00100, 5'b01000, 5'b01010: ring_state = 4'd0;
      5'b00001, 5'b00101, 5'b01001, 5'b10001, 5'b10101: ring_state = 4'd1;
      5'b00011, 5'b01011, 5'b10011:                     ring_state = 4'd2;
      5'b00111, 5'b00110, 5'b10111:                     ring_state = 4'd3;
      5'b01111, 5'b01101, 5'b01110:                     ring_state = 4'd4;
      5'b11111, 5'b11011, 5'b11101:                     ring_state = 4'd5;
      5'b11110, 5'b10110, 5'b11010:                     ring_state = 4'd6;
      5'b11100, 5'b01100, 5'b10100:                     ring_state = 4'd7;
      5'b11000, 5'b11001:                               ring_state = 4'd8;
      default:                                          ring_state = 4'd9;
    endcase

  always_comb
    case (prescaler_sample)
      4'b0000, 4'b0010, 4'b0100: prescaler_state = 3'd0;
      4'b0001, 4'b0101, 4'b1001: prescaler_state = 3'd1;
      4'b0011, 4'b1011:          prescaler_state = 3'd2;
      4'b0111, 4'b0110:          prescaler_state = 3'd3;
      4'b1111, 4'b1101:          prescaler_state = 3'd4;
      4'b1110, 4'b1010:          prescaler_state = 3'd5;
      4'b1100:                   prescaler_state = 3'd6;
      default:                   prescaler_state = 3'd7;
    endcase

  assign binary_a = {gray_a_sample[3], ^gray_a_sample[3:2], ^gray_a_sample[3:1], ^gray_a_sample[3:0]};
  assign binary_b = {gray_b_sample[3], ^gray_b_sample[3:2], ^gray_b_sample[3:1], ^gray_b_sample[3:0]};

  // read the counter that is not changing at this prescaler state
  always_comb
    case (prescaler_state)
      3'd2, 3'd3, 3'd4, 3'd5: period = binary_a;
      3'd6, 3'd7:             period = binary_b - 4'd1;
      default:                period = binary_b;
    endcase

  // wrap race between the phases and the prescaler
  //
  // parity 0 after reset matches prescaler state 0, so in states 0 to 2 of the
  // ring's first period the parity says nothing, and a correction there would
  // add a period. the same sample recurs at every wrap of the whole count, so
  // a flag remembers any sign of progress since the rings left reset. only the
  // first sample after release can catch the first wrap with a late prescaler
  // before any progress was seen, and the controller's warm-up keeps that
  // sample out of every step.
  assign moved = parity_sample || prescaler_state != 3'd0 || ring_state >= 4'd3 ||
                 gray_a_sample != 4'd0 || gray_b_sample != 4'd0;

  always_ff @(posedge clk or negedge ring_rst_n)
    if (!ring_rst_n) started <= 1'b0;
    else if (moved)  started <= 1'b1;

  assign correct = started || moved;

  // the parity of johnson state p is the lowest bit of p
  assign lagging = correct && ring_state <= 4'd2 && prescaler_state[0] == parity_sample;
  assign leading = correct && ring_state >= 4'd7 && prescaler_state[0] != parity_sample;

  assign wraps = {period, prescaler_state} + 7'(lagging) - 7'(leading);
  assign count = 11'(wraps) * 11'd10 + 11'(ring_state);

endmodule
