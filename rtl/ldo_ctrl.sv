`timescale 1ns / 1ps

module ldo_ctrl #(
  parameter int HOLD       = 3,
  parameter int NEAR_ZONE  = 6,
  parameter int NEAR_CLAMP = 1,
  parameter int TSLOPE     = 2,
  parameter int START_MAX  = 64,
  parameter int KD         = 24,
  parameter int STEP_MAX   = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  ph_o,
  input  logic [3:0]  pre_o,
  input  logic        par_o,
  input  logic [4:0]  ph_r,
  input  logic [3:0]  pre_r,
  input  logic        par_r,
  output logic [36:0] gn,
  output logic [10:0] code
);

  localparam int MODULUS = 1280;
  localparam int WIDTH   = 24;
  localparam int CODE_MAX = 2047;

  logic        [10:0]      count_out;
  logic        [10:0]      count_ref;
  logic signed [11:0]      count_difference;
  logic        [10:0]      difference;
  logic        [10:0]      difference_last;
  logic signed [11:0]      delta_raw;
  logic signed [10:0]      delta;
  logic signed [10:0]      delta_last;
  logic signed [WIDTH-1:0] total;
  logic signed [WIDTH-1:0] change;
  logic signed [WIDTH-1:0] trend;
  logic signed [WIDTH-1:0] slope;
  logic signed [WIDTH-1:0] drive;
  logic signed [WIDTH-1:0] step;
  logic signed [WIDTH-1:0] sum;
  logic        [10:0]      code_next;
  logic        [36:0]      gn_next;
  logic        [2:0]       warmup;
  logic                    hold;
  logic                    starting;
  logic                    starting_next;
  logic                    update;

  function automatic logic signed [WIDTH-1:0] magnitude(input logic signed [WIDTH-1:0] value);
    magnitude = (value < 0) ? -value : value;
  endfunction

  function automatic logic signed [WIDTH-1:0] sign(input logic signed [WIDTH-1:0] value);
    sign = (value > 0) ? WIDTH'(1) : (value < 0) ? -WIDTH'(1) : WIDTH'(0);
  endfunction

  // readout
  ring_readout u_out (.clk, .rst_n, .phase(ph_o), .prescaler(pre_o), .parity(par_o), .count(count_out));
  ring_readout u_ref (.clk, .rst_n, .phase(ph_r), .prescaler(pre_r), .parity(par_r), .count(count_ref));

  // phase difference and its change per window
  assign count_difference = $signed({1'b0, count_out}) - $signed({1'b0, count_ref});
  assign difference = (count_difference < 0) ? 11'(count_difference + MODULUS) : 11'(count_difference);

  assign delta_raw = $signed({1'b0, difference}) - $signed({1'b0, difference_last});
  assign delta = (delta_raw > MODULUS / 2)   ? 11'(delta_raw - MODULUS) :
                 (delta_raw <= -MODULUS / 2) ? 11'(delta_raw + MODULUS) : 11'(delta_raw);

  // soft start
  assign starting_next = starting && (warmup != 3'd4 || delta < 0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) starting <= 1'b1;
    else        starting <= starting_next;

  // control law
  always_comb begin
    total  = WIDTH'(delta) + WIDTH'(delta_last);
    change = WIDTH'(delta) - WIDTH'(delta_last);
    hold   = magnitude(total) <= HOLD;

    // the out ring stalls below about 0.7 V, so until it first catches up
    // after reset the integral term is capped to keep the start-up overshoot small
    if (magnitude(WIDTH'(delta)) <= 2)                          trend = sign(WIDTH'(delta));
    else if (starting_next && TSLOPE * WIDTH'(delta) > START_MAX)  trend = START_MAX;
    else if (starting_next && TSLOPE * WIDTH'(delta) < -START_MAX) trend = -START_MAX;
    else                                                        trend = TSLOPE * WIDTH'(delta);

    // quantization alone moves d by up to four counts, so beside the hold
    // zone the derivative is clipped to keep its kick small
    if (magnitude(total) <= NEAR_ZONE && change > NEAR_CLAMP)        slope = NEAR_CLAMP;
    else if (magnitude(total) <= NEAR_ZONE && change < -NEAR_CLAMP)  slope = -NEAR_CLAMP;
    else                                                            slope = change;

    drive = -(trend + KD * slope);

    if (drive > STEP_MAX)       step = STEP_MAX;
    else if (drive < -STEP_MAX) step = -STEP_MAX;
    else                        step = drive;

    sum = WIDTH'($signed({1'b0, code})) + step;
    if (sum < 0)             code_next = '0;
    else if (sum > CODE_MAX) code_next = 11'(CODE_MAX);
    else                     code_next = 11'(sum);
  end

  // binary low bits, thermometer segments
  assign gn_next[5:0] = code_next[5:0];

  for (genvar segment = 0; segment < 31; segment++) begin : g_segment
    assign gn_next[6 + segment] = code_next[10:6] > 5'(segment);
  end

  // the first sample after reset can be a period off when the ring runs at a
  // multiple of 400 MHz, so the first step waits for three clean samples
  assign update = warmup == 3'd4 && !hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      difference_last <= '0;
      delta_last      <= '0;
      warmup          <= '0;
    end else begin
      difference_last <= difference;
      delta_last      <= delta;
      if (warmup != 3'd4) warmup <= warmup + 3'd1;
    end

  // integrator and gate lines, enabled only off hold
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      gn   <= '0;
    end else if (update) begin
      code <= code_next;
      gn   <= gn_next;
    end

endmodule
