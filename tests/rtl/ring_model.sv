`timescale 1ns / 1fs

// SIDE 0 is ring a, which sees vout while swap is low; SIDE 1 is ring b
module ring_model #(
  parameter bit SIDE = 1'b0
) (
  input  logic       rst_n,
  input  logic       swap,
  output logic [4:0] ph,
  output logic [3:0] pre,
  output logic       par
);

  realtime state_time      = 0.25;
  real     error_states    = 0.0;
  real     offset_states   = 0.0;
  realtime phase_delay     = 0.0;
  realtime prescaler_delay = 0.15;
  realtime parity_delay    = 0.1;
  realtime jump_gap        = 0.02;
  bit      running         = 1'b0;

  int state         = 0;
  int wraps         = 0;
  int visible_state = 0;
  int visible_wraps = 0;

  function automatic logic [4:0] phase_code(input int value);
    return (value <= 5) ? 5'((1 << value) - 1) : 5'(5'b11111 << (value - 5));
  endfunction

  // extra states a window while this ring sees vout, and the offset on top. a
  // rate at or below zero would stop the ring for good, so it fails the test.
  function automatic realtime period();
    real rate = 1.0 / state_time + offset_states / 20.0;
    if (swap == SIDE) rate += error_states / 20.0;
    if (rate <= 0.0) begin
      $display("FAIL ring model: ring %0d stopped, %0.3f states a window", SIDE, rate * 20.0);
      return 1.0e6;
    end
    return 1.0 / rate;
  endfunction

  initial begin
    ph  = '0;
    pre = '0;
    par = 1'b0;
  end

  // reset holds the ring in state 0 and clears the prescaler and parity flops
  always @(negedge rst_n) begin
    state = 0;
    wraps = 0;
    pre   = '0;
    par   = 1'b0;
    ph            <= #(phase_delay) '0;
    visible_state <= #(phase_delay) 0;
    visible_wraps <= #(phase_delay) 0;
  end

  task automatic advance_prescaler();
    fork
      begin
        #(prescaler_delay);
        if (rst_n) pre = {pre[2:0], ~pre[3]};
      end
    join_none
  endtask

  task automatic capture_parity();
    par <= #(parity_delay) rst_n ? ^pre : 1'b0;
  endtask

  // one ring edge
  task automatic tick();
    if (!rst_n) return;
    if (state == 4) capture_parity();
    if (state == 9) begin
      advance_prescaler();
      wraps = wraps + 1;
    end
    state = (state + 1) % 10;
    ph            <= #(phase_delay) phase_code(state);
    visible_state <= #(phase_delay) state;
    visible_wraps <= #(phase_delay) wraps;
  endtask

  task automatic jump(input int states);
    repeat (states) begin
      tick();
      #(jump_gap);
    end
  endtask

  initial forever begin
    #(period());
    if (running) tick();
  end

  // state count as seen on the phases, in the readout's modulus
  function automatic int truth();
    return (10 * visible_wraps + visible_state) % 1280;
  endfunction

endmodule
