  // random draws of the ring pair for tb_hold and tb_zone, which declare seed
  // before including this. the order of the draws is part of each test's record.

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $itor($urandom(seed) % 100000) / 100000.0;
  endfunction

  // ring rate, raw offset split between the rings, tap and prescaler delays
  task automatic draw_rings(input int number);
    seed = seed + 32'(number) * 32'd7919;
    ring_a.state_time      = uniform(0.30, 0.46);
    ring_b.state_time      = ring_a.state_time * uniform(0.97, 1.03);
    ring_a.offset_states   = uniform(-34.5, 34.5);
    ring_b.offset_states   = -ring_a.offset_states;
    ring_a.phase_delay     = uniform(0.0, 0.3);
    ring_b.phase_delay     = uniform(0.0, 0.3);
    ring_a.prescaler_delay = uniform(0.05, 0.4);
    ring_b.prescaler_delay = uniform(0.05, 0.4);
  endtask

  function automatic real raw_offset();
    return ring_a.offset_states - ring_b.offset_states;
  endfunction

  // the same error on both rings, in counts a window
  task automatic apply_error(input real error);
    ring_a.error_states = error;
    ring_b.error_states = error;
  endtask

  // reset at a random instant, then vout low lifts the code clear of zero
  task automatic release_and_lift();
    apply_error(0.0);
    #(uniform(0.0, 20.0));
    rst_n = 1'b0;
    #(uniform(20.0, 40.0));
    rst_n = 1'b1;
    apply_error(-6.0);
    repeat (40) @(posedge clk);
  endtask

  // code changes over the next windows
  task automatic count_changes(input int windows, output int changes);
    logic [10:0] code_before;
    changes = 0;
    #1 code_before = code;
    repeat (windows) begin
      @(posedge clk);
      #1;
      if (code != code_before) changes++;
      code_before = code;
    end
  endtask
