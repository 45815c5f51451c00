`timescale 1ns / 1fs

module tb_law;

  `include "loop_harness.svh"

  int          log_file;
  string       vectors;
  int          seed = 11;
  int          failures = 0;

  always #10 clk = ~clk;

  function automatic logic [36:0] gate_lines(input int value);
    logic [36:0] lines;
    lines[5:0] = value[5:0];
    for (int segment = 0; segment < 31; segment++) lines[6 + segment] = (value >> 6) > segment;
    return lines;
  endfunction

  // one window: the ring that sees vout advances by reference + error, the other
  // by reference, ring a by offset more, all times length windows
  task automatic window(input int reference, input int error, input int offset, input int length = 1);
    int advance_a, advance_b;
    @(posedge clk);
    #1;
    advance_a = length * (reference + (swap ? 0 : error) + offset);
    advance_b = length * (reference + (swap ? error : 0));
    $fdisplay(log_file, "%0d %0d %0d", ring_a.truth(), ring_b.truth(), code);
    if (gn !== gate_lines(code)) begin
      if (failures < 5) $display("FAIL law: gate lines %b do not decode code %0d", gn, code);
      failures++;
    end
    #2;
    fork
      ring_a.jump(advance_a);
      ring_b.jump(advance_b);
    join
  endtask

  int error;
  int extremes [8][2] = '{'{20, 600}, '{20, 639}, '{20, 640}, '{20, 641},
                          '{620, -600}, '{640, -620}, '{320, 300}, '{320, -300}};

  initial begin
    if (!$value$plusargs("vectors=%s", vectors)) vectors = "build/rtl/tests/law_vectors.txt";
    log_file = $fopen(vectors, "w");
    ring_a.jump_gap = 0.008;
    ring_b.jump_gap = 0.008;
    ring_a.prescaler_delay = 0.002;
    ring_a.parity_delay    = 0.002;
    ring_b.prescaler_delay = 0.002;
    ring_b.parity_delay    = 0.002;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;

    // a climb under the soft start, then a hold with an offset
    repeat (40) window(60, -30, 41);
    repeat (30) window(60, 0, 41);

    // errors around the hold zone and the band beside it, then alternating errors
    repeat (200) window(60, $urandom(seed) % 17 - 8, 41);
    repeat (30) window(60, 0, -69);
    for (int index = 0; index < 40; index++) window(60, (index % 2) ? 6 : -6, -69);

    // a missing edge, a pause and a window of a third more
    repeat (10) window(30, 0, 41);
    window(30, 0, 41, 2);
    repeat (10) window(30, 0, 41);
    window(30, 0, 41, 17);
    repeat (10) window(30, 3, 41);

    // the largest changes either side of the fold at 640
    for (int index = 0; index < 8; index++)
      repeat (3) window(extremes[index][0], extremes[index][1], 0);

    // every demodulated change up to the clip at 127 and one beyond, in a slow
    // ramp each way, so that no window reads as one of another length
    for (int change = 0; change <= 128; change++) window(60, -change, 41);
    for (int change = 128; change >= -128; change--) window(60, -change, 41);
    for (int change = -128; change <= 0; change++) window(60, -change, 41);

    // saturation at both ends
    repeat (60) window(40, -30, 0);
    repeat (60) window(40, 30, 0);

    // anything
    repeat (300) begin
      case ($urandom(seed) % 4)
        0:       error = $urandom(seed) % 13 - 6;
        1:       error = $urandom(seed) % 61 - 30;
        2:       error = $urandom(seed) % 400 - 200;
        default: error = 0;
      endcase
      window(250, error, 41, ($urandom(seed) % 40 == 0) ? 2 : 1);
    end

    $fclose(log_file);
    if (failures == 0) $display("PASS law decoder: gate lines match the code after every edge");
    $finish;
  end

endmodule
