`timescale 1ns / 1fs

module tb_law;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  ph_o, ph_r;
  logic [3:0]  pre_o, pre_r;
  logic        par_o, par_r;
  logic [36:0] gn;
  logic [10:0] code;
  int          failures = 0;

  ring_model ring_out (.rst_n, .ph(ph_o), .pre(pre_o), .par(par_o));
  ring_model ring_ref (.rst_n, .ph(ph_r), .pre(pre_r), .par(par_r));

  ldo_ctrl dut (.*);

  always #10 clk = ~clk;



  function automatic int sign(input int value);
    return (value > 0) ? 1 : (value < 0) ? -1 : 0;
  endfunction

  function automatic int magnitude(input int value);
    return (value < 0) ? -value : value;
  endfunction

  function automatic int law(input int code_now, input int d, input int d_last);
    int total  = d + d_last;
    int change = d - d_last;
    int trend, step;
    if (magnitude(total) <= 3) return code_now;
    trend = (magnitude(d) <= 2) ? sign(d) : 2 * d;
    if (magnitude(total) <= 6 && magnitude(change) > 1) change = sign(change);
    step = -(trend + 24 * change);
    if (step > 256)  step = 256;
    if (step < -256) step = -256;
    code_now += step;
    return (code_now < 0) ? 0 : (code_now > 2047) ? 2047 : code_now;
  endfunction

  function automatic logic [36:0] gate_lines(input int value);
    logic [36:0] lines;
    lines[5:0] = value[5:0];
    for (int segment = 0; segment < 31; segment++) lines[6 + segment] = (value >> 6) > segment;
    return lines;
  endfunction

  task automatic move(input int states);
    if (states > 0) ring_out.jump(states);
    if (states < 0) ring_ref.jump(-states);
  endtask

  int moves [$];
  int deltas [$];
  int codes [$];

  task automatic row(input int states, input int delta, input int value);
    moves.push_back(states);
    deltas.push_back(delta);
    codes.push_back(value);
  endtask

  // the step for the move in window k lands at edge k + 2
  task automatic run(input string name);
    int      wrong = 0;
    int      count = moves.size();
    realtime start;
    for (int window = 0; window < count + 2; window++) begin
      @(posedge clk);
      start = $realtime;
      #1;
      if (window >= 2 && (code != codes[window - 2] || gn != gate_lines(codes[window - 2]))) begin
        if (wrong < 5) $display("FAIL %s: after move %0d code %0d gn %b, expected code %0d", name, window - 2, code, gn, codes[window - 2]);
        wrong++;
      end
      if (window < count) move(moves[window]);

      // d is read late in the window, from the falling-edge copy
      #(start + 18.0 - $realtime);
      if (window >= 1 && window <= count && dut.delta != deltas[window - 1]) begin
        if (wrong < 5) $display("FAIL %s: move %0d decoded as d = %0d, expected %0d", name, window - 1, dut.delta, deltas[window - 1]);
        wrong++;
      end
    end
    if (wrong == 0) $display("PASS %s: %0d windows", name, count);
    else failures++;
    moves.delete();
    deltas.delete();
    codes.delete();
  endtask

  int extremes [24] = '{600, 600, 600, -600, -600, -600, 639, -639, 640, -640, 600, -600,
                   -599, 599, 601, -601, 600, 600, 600, 600, -600, -600, -600, -600};
  int expected;
  int last;
  int states;
  int seed;
  int steps [$];
  int previous;
  int oversized;
  realtime start_time;

  initial begin
    #1;
    ring_out.prescaler_delay = 0.005;
    ring_out.parity_delay    = 0.005;
    ring_ref.prescaler_delay = 0.005;
    ring_ref.parity_delay    = 0.005;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (8) @(posedge clk);

    // states moved in one window (out ring positive), the d it must decode to, and
    // the code two edges later, all worked by hand
    row(    0,     0,     0);  // s = 0 holds
    row(   -1,    -1,     0);  // hold, |s| = 1
    row(   -3,    -3,    30);  // |s| = 4, slope clipped
    row(   -3,    -3,    36);
    row(  -10,   -10,   224);
    row(  -10,   -10,   244);
    row(    0,     0,     4);  // kd alone
    row(    0,     0,     4);  // s = 0 holds
    row(    5,     5,     0);  // |s| = 5, slope clipped, saturates at 0
    row(  -50,   -50,   256);  // step capped at +256
    row(  -50,   -50,   356);
    row( -600,  -600,   612);  // step capped at +256
    row(  600,   600,   612);  // s = 0 holds
    row(  600,   600,   356);  // step capped at -256
    row(    2,     2,   612);  // sign(d), step capped at +256
    row(    2,     2,   611);  // sign(d)
    row(    1,     1,   611);  // hold, |s| = 3
    row(   -2,    -2,   611);  // hold, |s| = 1
    row(   -2,    -2,   612);  // sign(d)
    row( -100,  -100,   868);  // step capped at +256
    row( -100,  -100,  1068);
    row( -100,  -100,  1268);
    row( -100,  -100,  1468);
    row( -100,  -100,  1668);
    row( -100,  -100,  1868);
    row( -100,  -100,  2047);  // saturates at 2047
    row( -100,  -100,  2047);  // saturates at 2047
    row(   -4,    -4,  1791);  // step capped at -256
    row(   -4,    -4,  1799);
    row(  640,   640,  1543);  // step capped at -256
    row(  639,   639,  1287);  // step capped at -256
    row( -639,  -639,  1287);  // s = 0 holds
    row(    3,     3,  1031);  // step capped at -256
    row(    3,     3,  1025);
    row(    3,     3,  1019);
    row(    6,     6,   935);
    row(   10,    10,   819);
    row(    0,     0,  1059);  // kd alone
    row(    0,     0,  1059);  // s = 0 holds
    row( -640,   640,   803);  // step capped at -256, -640 folds to +640
    row(  300,   300,  1059);  // step capped at +256
    row(  300,   300,   803);  // step capped at -256
    row(  300,   300,   547);  // step capped at -256
    row(  300,   300,   291);  // step capped at -256
    row(  300,   300,    35);  // step capped at -256
    row(  300,   300,     0);  // step capped at -256, saturates at 0
    row( -300,  -300,     0);  // s = 0 holds
    row(    0,     0,     0);  // kd alone, step capped at -256, saturates at 0
    row(    0,     0,     0);  // s = 0 holds
    row(   -8,    -8,   208);
    row(    0,     0,    16);  // kd alone

    // the worked rows must agree with the reference law
    expected = 0;
    last = 0;
    foreach (codes[index]) begin
      expected = law(expected, deltas[index], last);
      last = deltas[index];
      if (expected != codes[index]) begin
        $display("FAIL law table: row %0d gives %0d by the reference law", index, expected);
        failures++;
      end
    end
    run("law worked sequence");

    // random moves of every size against the reference law
    seed = 7;
    expected = code;
    last = 0;
    repeat (400) begin
      case ($unsigned($random(seed)) % 4)
        0:       states = $unsigned($random(seed)) % 13 - 6;
        1:       states = $unsigned($random(seed)) % 61 - 30;
        2:       states = $unsigned($random(seed)) % 1280 - 639;
        default: states = 0;
      endcase
      expected = law(expected, states, last);
      last = states;
      row(states, states, expected);
    end
    run("law random sequence");

    // modulus: the largest moves of either sign, many times round the 1280 states
    // the last quiet window of the run above still lands a step, so wait for it
    repeat (2) @(posedge clk);
    #1;
    expected = code;
    last = 0;
    foreach (extremes[index]) begin
      states = extremes[index];
      expected = law(expected, (states == -640) ? 640 : states, last);
      last = (states == -640) ? 640 : states;
      row(states, last, expected);
    end
    run("modulus");

    // soft start: from reset the integral term is capped at 64 until d first
    // reaches zero, so a steady d of -50 climbs by 64 a window, then by 100
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    steps.delete();
    previous = code;
    for (int window = 0; window < 20; window++) begin
      @(posedge clk);
      start_time = $realtime;
      #1;
      if (code != previous) steps.push_back(code - previous);
      previous = code;
      move((window == 10) ? 0 : -50);
      #(start_time + 18.0 - $realtime);
    end
    // every step before the zero window is 64, the last three are 100
    oversized = 0;
    for (int index = 0; index < steps.size() && steps[index] > 0; index++)
      if (steps[index] != 64) oversized++;
    if (steps.size() < 8 || steps[0] != 64 || oversized != 0
        || steps[steps.size() - 1] != 100 || steps[steps.size() - 2] != 100 || steps[steps.size() - 3] != 100) begin
      $write("FAIL soft start: steps");
      foreach (steps[index]) $write(" %0d", steps[index]);
      $write("\n");
      failures++;
    end else
      $display("PASS soft start: %0d steps, 64 a window until d reaches 0", steps.size());

    if (failures == 0) $display("PASS law");
    else $fatal(1, "FAIL law: %0d cases", failures);
    $finish;
  end

endmodule
