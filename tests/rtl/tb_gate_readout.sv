`timescale 1ns / 1fs

// the readout sweep of tb_readout on the routed netlist, whose period counters
// have the kit's clock-to-q. the count is rebuilt from the sampling rank by the
// rules of rtl/ring_readout.sv, because the netlist keeps no count of its own.
module tb_gate_readout;

  `include "loop_harness.svh"

  int failures = 0;

  always #10 clk = ~clk;

  // sampling rank of the netlist, by the names of its flops
  wire [4:0] phase_a     = {dut.\u_ring_a.phase_sample[4]$_DFF_PN0_ .Q, dut.\u_ring_a.phase_sample[3]$_DFF_PN0_ .Q, dut.\u_ring_a.phase_sample[2]$_DFF_PN0_ .Q, dut.\u_ring_a.phase_sample[1]$_DFF_PN0_ .Q, dut.\u_ring_a.phase_sample[0]$_DFF_PN0_ .Q};
  wire [3:0] prescaler_a = {dut.\u_ring_a.prescaler_sample[3]$_DFF_PN0_ .Q, dut.\u_ring_a.prescaler_sample[2]$_DFF_PN0_ .Q, dut.\u_ring_a.prescaler_sample[1]$_DFF_PN0_ .Q, dut.\u_ring_a.prescaler_sample[0]$_DFF_PN0_ .Q};
  wire [3:0] gray_a_a    = {dut.\u_ring_a.gray_a_sample[3]$_DFF_PN0_ .Q, dut.\u_ring_a.gray_a_sample[2]$_DFF_PN0_ .Q, dut.\u_ring_a.gray_a_sample[1]$_DFF_PN0_ .Q, dut.\u_ring_a.gray_a_sample[0]$_DFF_PN0_ .Q};
  wire [3:0] gray_b_a    = {dut.\u_ring_a.gray_b_sample[3]$_DFF_PN0_ .Q, dut.\u_ring_a.gray_b_sample[2]$_DFF_PN0_ .Q, dut.\u_ring_a.gray_b_sample[1]$_DFF_PN0_ .Q, dut.\u_ring_a.gray_b_sample[0]$_DFF_PN0_ .Q};
  wire       parity_a    = dut.\u_ring_a.parity_sample$_DFF_PN0_ .Q;
  wire       started_a   = dut.\u_ring_a.started$_DFFE_PN0P_ .Q;
  wire [4:0] phase_b     = {dut.\u_ring_b.phase_sample[4]$_DFF_PN0_ .Q, dut.\u_ring_b.phase_sample[3]$_DFF_PN0_ .Q, dut.\u_ring_b.phase_sample[2]$_DFF_PN0_ .Q, dut.\u_ring_b.phase_sample[1]$_DFF_PN0_ .Q, dut.\u_ring_b.phase_sample[0]$_DFF_PN0_ .Q};
  wire [3:0] prescaler_b = {dut.\u_ring_b.prescaler_sample[3]$_DFF_PN0_ .Q, dut.\u_ring_b.prescaler_sample[2]$_DFF_PN0_ .Q, dut.\u_ring_b.prescaler_sample[1]$_DFF_PN0_ .Q, dut.\u_ring_b.prescaler_sample[0]$_DFF_PN0_ .Q};
  wire [3:0] gray_a_b    = {dut.\u_ring_b.gray_a_sample[3]$_DFF_PN0_ .Q, dut.\u_ring_b.gray_a_sample[2]$_DFF_PN0_ .Q, dut.\u_ring_b.gray_a_sample[1]$_DFF_PN0_ .Q, dut.\u_ring_b.gray_a_sample[0]$_DFF_PN0_ .Q};
  wire [3:0] gray_b_b    = {dut.\u_ring_b.gray_b_sample[3]$_DFF_PN0_ .Q, dut.\u_ring_b.gray_b_sample[2]$_DFF_PN0_ .Q, dut.\u_ring_b.gray_b_sample[1]$_DFF_PN0_ .Q, dut.\u_ring_b.gray_b_sample[0]$_DFF_PN0_ .Q};
  wire       parity_b    = dut.\u_ring_b.parity_sample$_DFF_PN0_ .Q;
  wire       started_b   = dut.\u_ring_b.started$_DFFE_PN0P_ .Q;

  function automatic int ring_state(input logic [4:0] phase);
    case (phase)
      5'b00000, 5'b00010, 5'b00100, 5'b01000, 5'b01010: return 0;
      5'b00001, 5'b00101, 5'b01001, 5'b10001, 5'b10101: return 1;
      5'b00011, 5'b01011, 5'b10011:                     return 2;
      5'b00111, 5'b00110, 5'b10111:                     return 3;
      5'b01111, 5'b01101, 5'b01110:                     return 4;
      5'b11111, 5'b11011, 5'b11101:                     return 5;
      5'b11110, 5'b10110, 5'b11010:                     return 6;
      5'b11100, 5'b01100, 5'b10100:                     return 7;
      5'b11000, 5'b11001:                               return 8;
      default:                                          return 9;
    endcase
  endfunction

  function automatic int prescaler_state(input logic [3:0] prescaler);
    case (prescaler)
      4'b0000, 4'b0010, 4'b0100: return 0;
      4'b0001, 4'b0101, 4'b1001: return 1;
      4'b0011, 4'b1011:          return 2;
      4'b0111, 4'b0110:          return 3;
      4'b1111, 4'b1101:          return 4;
      4'b1110, 4'b1010:          return 5;
      4'b1100:                   return 6;
      default:                   return 7;
    endcase
  endfunction

  function automatic int binary(input logic [3:0] gray);
    return {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
  endfunction

  function automatic int count_of(input logic [4:0] phase, input logic [3:0] prescaler, input logic parity,
                                  input logic [3:0] gray_a, input logic [3:0] gray_b, input logic started);
    int state  = ring_state(phase);
    int step   = prescaler_state(prescaler);
    int period = (step >= 2 && step <= 5) ? binary(gray_a) : (step >= 6) ? (binary(gray_b) + 15) % 16 : binary(gray_b);
    bit moved  = parity || step != 0 || state >= 3 || gray_a != 0 || gray_b != 0;
    bit correct = started || moved;
    int wraps  = 8 * period + step;
    if (correct && state <= 2 && step[0] == parity) wraps++;
    if (correct && state >= 7 && step[0] != parity) wraps--;
    return 10 * ((wraps + 128) % 128) + state;
  endfunction

  function automatic int offset(input int count, input int truth);
    int difference = (count - truth + 2560) % 1280;
    return (difference > 640) ? difference - 1280 : difference;
  endfunction

  task automatic run_case(input string name, input realtime state_time,
                          input realtime phase_delay, input realtime prescaler_delay);
    int      windows;
    int      exact = 0;
    int      near  = 0;
    int      wrong = 0;
    int      truth_a, truth_b, error_a, error_b, count_a, count_b;
    realtime period = 80.0 * state_time;

    rst_n = 1'b0;
    ring_a.running = 1'b0;
    ring_b.running = 1'b0;
    #40;
    ring_a.state_time      = state_time;
    ring_a.phase_delay     = phase_delay;
    ring_a.prescaler_delay = prescaler_delay;
    ring_b.state_time      = state_time;
    ring_b.phase_delay     = phase_delay;
    ring_b.prescaler_delay = prescaler_delay;
    ring_a.running = 1'b1;
    #(state_time / 3.0);
    ring_b.running = 1'b1;

    @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge clk);

    windows = 2 * $rtoi($ceil(period / 0.01)) + 10;
    repeat (windows) begin
      @(posedge clk);
      truth_a = ring_a.truth();
      truth_b = ring_b.truth();
      #1;
      count_a = count_of(phase_a, prescaler_a, parity_a, gray_a_a, gray_b_a, started_a);
      count_b = count_of(phase_b, prescaler_b, parity_b, gray_a_b, gray_b_b, started_b);
      error_a = offset(count_a, truth_a);
      error_b = offset(count_b, truth_b);
      if (error_a == 0 && error_b == 0) exact++;
      else if (error_a >= -1 && error_a <= 1 && error_b >= -1 && error_b <= 1) near++;
      else begin
        if (wrong < 5)
          $display("FAIL gate_readout %s: at %0.3f ns ring a %0d (true %0d), ring b %0d (true %0d)",
                   name, $realtime, count_a, truth_a, count_b, truth_b);
        wrong++;
      end
    end

    if (wrong == 0)
      $display("PASS gate_readout %s: %0d samples, %0d exact, %0d one state off", name, windows, exact, near);
    else begin
      $display("FAIL gate_readout %s: %0d of %0d samples more than one state off", name, wrong, windows);
      failures++;
    end
  endtask

  initial begin
    #1;
    run_case("fast ring, prescaler lags 150 ps", 0.0625312, 0.0, 0.15);
    run_case("slow ring, prescaler lags 150 ps", 0.500125, 0.0, 0.15);
    run_case("ring lags prescaler by 100 ps",    0.250125, 0.1, 0.0);
    run_case("prescaler lags 150 ps",            0.250125, 0.0, 0.15);
    run_case("fast ring, ring lags by 100 ps",   0.0625312, 0.1, 0.0);
    run_case("no delays",                        0.250125, 0.0, 0.0);
    if (failures == 0) $display("PASS gate_readout");
    else $display("FAIL gate_readout: %0d cases", failures);
    $finish;
  end

endmodule
