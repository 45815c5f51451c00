`timescale 1ns / 1ps

module ldo_ctrl #(
  parameter int HOLD             = 4,
  parameter int HOLD_OUT         = 5,
  parameter int NEAR             = 6,
  parameter int QUANTUM          = 32,
  parameter int WAIT             = 8,
  parameter int FRACTION         = 4,
  parameter int UNIT_SHIFT       = 8,
  parameter int UNIT_MIN         = 64,
  parameter int KI               = 8,
  parameter int KNEE             = 12,
  parameter int KI_FAR           = 10,
  parameter int KP               = 8,
  parameter int DEAD_BAND        = 4,
  parameter int KP_KNEE          = 10,
  parameter int KP_FAR           = 6,
  parameter int START_MAX        = 48,
  parameter int START_GAIN       = 4,
  parameter int BRAKE            = 4,
  parameter int STEP_MAX         = 256,
  parameter int LENGTH_TOLERANCE = 6,
  parameter int SLOPE_TOLERANCE  = 48
) (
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
  output logic [36:0] gn,
  output logic [10:0] code
);

  localparam int MODULUS       = 1280;
  localparam int CODE_MAX      = 2047;
  localparam int WARMUP        = 5;
  localparam int REFERENCE_MAX = 255;
  localparam int CHANGE_MAX    = 127;
  localparam int INTEGRAL_MAX  = ((CODE_MAX + 1) << FRACTION) - 1;
  localparam int WAIT_BITS     = (WAIT > 2) ? $clog2(WAIT) : 1;

  logic        [10:0]           count_a;
  logic        [10:0]           count_b;
  logic        [10:0]           count_a_last;
  logic        [10:0]           count_b_last;
  logic        [7:0]            reference;
  logic        [7:0]            reference_last;
  logic        [7:0]            reference_last2;
  logic signed [7:0]            change;
  logic signed [7:0]            change_last;
  logic signed [7:0]            change_last2;
  logic        [2:0]            warmup;
  logic                         unequal;
  logic                         unequal_last;
  logic                         quiet;
  logic                         starting;
  logic                         starting_next;
  logic                         engaged;
  logic                         engaged_next;
  logic        [WAIT_BITS-1:0]  near_count;
  logic        [WAIT_BITS-1:0]  near_count_next;
  logic        [10+FRACTION:0]  integral;
  logic        [10+FRACTION:0]  integral_next;
  logic                         update;
  logic                         gated_clk;
  logic        [10:0]           code_next;
  logic        [36:0]           gn_next;

  function automatic int magnitude_of(input int value);
    return (value < 0) ? -value : value;
  endfunction

  function automatic int sign(input int value);
    return (value > 0) ? 1 : (value < 0) ? -1 : 0;
  endfunction

  function automatic int limit(input int value, input int low, input int high);
    return (value > high) ? high : (value < low) ? low : value;
  endfunction

  function automatic int beyond(input int value, input int knee);
    return (value > knee) ? value - knee : 0;
  endfunction

  // value times the unit, over 2^UNIT_SHIFT, rounded down
  function automatic int scaled(input int value, input int lead, input logic half);
    int mantissa = (value << 1) + (half ? value : 0);
    int shift    = lead - 1 - UNIT_SHIFT;
    return (shift >= 0) ? mantissa << shift : mantissa >>> -shift;
  endfunction

  // readout
  ring_readout u_ring_a (.clk, .rst_n, .ring_rst_n, .phase(ph_a), .prescaler(pre_a), .parity(par_a), .count(count_a));
  ring_readout u_ring_b (.clk, .rst_n, .ring_rst_n, .phase(ph_b), .prescaler(pre_b), .parity(par_b), .count(count_b));

  // window, demodulation and law
  //
  // swap already holds the state of the window after the sampled one, so the
  // sampled window saw vout on ring a (c = +1) while swap is high
  always_comb begin
    int advance_a, advance_b, raw, reference_advance, demodulated;
    int total, slope, magnitude, direction, base, lead;
    int size, proportional, ramp, brake, integral_sum, target;
    logic in_zone, near, half;

    advance_a = int'(count_a) - int'(count_a_last);
    if (advance_a < 0) advance_a += MODULUS;
    advance_b = int'(count_b) - int'(count_b_last);
    if (advance_b < 0) advance_b += MODULUS;

    raw = advance_a - advance_b;
    if (raw > MODULUS / 2)        raw -= MODULUS;
    else if (raw <= -MODULUS / 2) raw += MODULUS;

    demodulated = swap ? raw : -raw;
    change = 8'(limit(demodulated, -CHANGE_MAX, CHANGE_MAX));
    total  = int'(change) + int'(change_last);
    slope  = int'(change) - int'(change_last2);

    // window length
    //
    // the ring that saw vref advances by the window length alone. it is compared
    // with itself two windows back, because the sum of both rings' advances
    // alternates by the pair's gain mismatch times the error, which reaches the
    // whole raw offset while the vout ring is stalled at start-up. a pause that
    // aliases that ring's advance to its usual value modulo 1280 still leaves
    // the offset times the pause length, folded into +-640, in d, and the slope
    // test holds on every such residue above SLOPE_TOLERANCE.
    reference_advance = swap ? advance_b : advance_a;
    reference = 8'((reference_advance > REFERENCE_MAX) ? REFERENCE_MAX : reference_advance);
    unequal = !ring_rst_n || magnitude_of(int'(reference) - int'(reference_last2)) > LENGTH_TOLERANCE ||
              magnitude_of(slope) > SLOPE_TOLERANCE;
    quiet   = warmup == 3'(WARMUP) && !unequal && !unequal_last;

    // a holding loop leaves the zone only beyond HOLD_OUT, so an equilibrium
    // near the edge of the zone does not step on quantization alone
    magnitude = magnitude_of(total);
    direction = sign(total);
    in_zone   = magnitude <= (engaged ? HOLD : HOLD_OUT);
    near      = magnitude <= NEAR;

    // the unit is the integrator's code cut to its two leading bits, so a step
    // scales with the load and costs two shifts and an add instead of a multiply
    base = int'(integral >> FRACTION);
    if (base < UNIT_MIN) base = UNIT_MIN;
    lead = 1;
    for (int position = 1; position < 11; position++)
      if (base[position]) lead = position;
    half = base[lead - 1];

    // the gate opens on every window that the law acts on and on a give-back,
    // which is known before the arithmetic settles
    update = quiet && (!in_zone || code != integral[10+FRACTION:FRACTION]);

    integral_sum    = int'(integral);
    target          = int'(code);
    engaged_next    = engaged;
    near_count_next = near_count;

    if (quiet) begin
      near_count_next = '0;

      if (in_zone) begin
        // hold, with the proportional part given back
        target       = int'(integral >> FRACTION);
        engaged_next = 1'b0;
      end else if (starting) begin
        ramp  = START_GAIN * (magnitude - HOLD);
        if (ramp > START_MAX) ramp = START_MAX;
        brake = scaled(BRAKE * magnitude_of(slope), lead, half);
        integral_sum = limit(integral_sum - direction * (ramp << FRACTION) - sign(slope) * (brake << FRACTION),
                             0, INTEGRAL_MAX);
        target = integral_sum >>> FRACTION;
      end else if (near) begin
        // one quantum of integral every WAIT windows beside the zone
        if (near_count == '0)
          integral_sum = limit(integral_sum - direction * scaled(QUANTUM, lead, half), 0, INTEGRAL_MAX);
        near_count_next = (int'(near_count) == WAIT - 1) ? '0 : near_count + 1'b1;
        target = integral_sum >>> FRACTION;
      end else begin
        size         = KI * magnitude + KI_FAR * beyond(magnitude, KNEE);
        proportional = KP * beyond(magnitude, DEAD_BAND) + KP_FAR * beyond(magnitude, KP_KNEE);
        integral_sum = limit(integral_sum - direction * scaled(size, lead, half), 0, INTEGRAL_MAX);
        target       = (integral_sum >>> FRACTION) - direction * scaled(proportional, lead, half);
        engaged_next = 1'b1;
      end
    end

    target        = limit(target, int'(code) - STEP_MAX, int'(code) + STEP_MAX);
    code_next     = 11'(limit(target, 0, CODE_MAX));
    integral_next = (10 + FRACTION + 1)'(integral_sum);

    // soft start until s first reaches zero or the hold zone, so that an
    // approach that stops short of zero does not leave start steps for later
    starting_next = starting && !(quiet && (total >= 0 || in_zone));
  end

  // binary low bits, thermometer segments
  assign gn_next[5:0] = code_next[5:0];

  for (genvar segment = 0; segment < 31; segment++) begin : g_segment
    assign gn_next[6 + segment] = code_next[10:6] > 5'(segment);
  end

  // state clocked every window
  //
  // the rings leave reset on the first clk edge after rst_n rises, so their
  // first window is a whole one. the law waits five windows after that, because
  // the first sample can read a ring one period off.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ring_rst_n      <= 1'b0;
      swap            <= 1'b0;
      warmup          <= '0;
      count_a_last    <= '0;
      count_b_last    <= '0;
      reference_last  <= '0;
      reference_last2 <= '0;
      unequal_last    <= 1'b1;
      change_last     <= '0;
      change_last2    <= '0;
      starting        <= 1'b1;
      engaged         <= 1'b0;
      near_count      <= '0;
    end else begin
      ring_rst_n      <= 1'b1;
      if (ring_rst_n) begin
        swap <= ~swap;
        if (warmup != 3'(WARMUP)) warmup <= warmup + 3'd1;
      end
      count_a_last    <= count_a;
      count_b_last    <= count_b;
      reference_last2 <= reference_last;
      reference_last  <= reference;
      unequal_last    <= unequal;
      change_last2    <= change_last;
      change_last     <= change;
      starting        <= starting_next;
      engaged         <= engaged_next;
      near_count      <= near_count_next;
    end

  // integrator, code and gate lines, clocked only when one of them moves
  clock_gate u_gate (.clock(clk), .enable(update), .gated(gated_clk));

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      integral <= '0;
      code     <= '0;
      gn       <= '0;
    end else begin
      integral <= integral_next;
      code     <= code_next;
      gn       <= gn_next;
    end

endmodule
