`timescale 1ns / 1fs

// real-number model of the loop around the controller's own RTL. vin is the
// corner's constant vin_v, since the array table was taken at that supply.
module ldo_model;

  import model_tables::*;

  // controller outputs reach the analog side through the cosimulation and its
  // output bridges, 0.2 ns in the transistor benches
  localparam realtime LOGIC_DELAY  = 0.2;
  localparam realtime BRIDGE_DELAY = 0.1;
  localparam realtime CLOCK_RISE   = 0.2;
  localparam realtime STEP_EDGE    = 1.0;

  // settings
  string   params_path;
  string   wave_path;
  string   windows_path;
  real     vin;
  real     vref;
  real     window;
  real     cap;
  real     load_current;
  real     step_current = 0.0;
  realtime step_at      = 0.0;
  realtime stop_time;
  real     time_step    = 0.01;
  realtime fine_from    = -1.0;
  real     wave_step    = 0.1;
  real     offset_counts = 0.0;
  int      seed         = 0;
  bit      seeded       = 1'b0;
  bit      hold_reset   = 1'b0;
  real     vout_start   = 0.0;
  real     load_resistance;

  // analog state
  real  vout = 0.0;
  real  i_array;
  real  i_step;
  int   units;
  real  error_b       = 0.0;
  real  start_phase_a = 0.0;
  real  start_phase_b = 0.0;

  // logic
  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        swap, ring_rst_n;
  logic [4:0]  ph_a, ph_b;
  logic [3:0]  pre_a, pre_b;
  logic        par_a, par_b;
  logic [36:0] gn;
  logic [10:0] code;
  logic        swap_line       = 1'b0;
  logic        ring_rst_n_line = 1'b0;
  logic [36:0] gn_line         = '0;
  logic [10:0] code_line       = '0;
  int          states_a, states_b;

  ldo_ctrl u_ctrl (.*);

  ring_osc #(.SIDE(1'b0)) u_ring_a (
    .swap(swap_line), .run(ring_rst_n_line), .error(0.0), .start_phase(start_phase_a), .states(states_a)
  );
  ring_osc #(.SIDE(1'b1)) u_ring_b (
    .swap(swap_line), .run(ring_rst_n_line), .error(error_b), .start_phase(start_phase_b), .states(states_b)
  );

  ring_taps u_taps_a (.states(states_a), .ph(ph_a), .pre(pre_a), .par(par_a));
  ring_taps u_taps_b (.states(states_b), .ph(ph_b), .pre(pre_b), .par(par_b));

  pass_current u_array (.gn(gn_line), .units);

  always @(swap)       swap_line       <= #(LOGIC_DELAY) swap;
  always @(ring_rst_n) ring_rst_n_line <= #(LOGIC_DELAY) ring_rst_n;
  always @(gn)         gn_line         <= #(LOGIC_DELAY) gn;
  always @(code)       code_line       <= #(LOGIC_DELAY) code;

  // settings from the parameter file and the plusargs
  initial begin
    real phase_draw;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: no +params");
    read_value(params_path, "vin_v", vin);
    read_value(params_path, "vref_v", vref);
    read_value(params_path, "window_s", window);
    read_value(params_path, "cap_f", cap);
    window = window * 1e9;

    if (!$value$plusargs("iload=%f", load_current)) $fatal(1, "model: no +iload");
    if (!$value$plusargs("stop=%f", stop_time)) $fatal(1, "model: no +stop");
    stop_time = stop_time * 1e9;
    void'($value$plusargs("step=%f", step_current));
    if ($value$plusargs("step_at=%f", step_at)) step_at = step_at * 1e9;
    if ($value$plusargs("time_step=%f", time_step)) time_step = time_step * 1e9;
    if ($value$plusargs("wave_step=%f", wave_step)) wave_step = wave_step * 1e9;
    if ($value$plusargs("fine_from=%f", fine_from)) fine_from = fine_from * 1e9;
    void'($value$plusargs("offset_counts=%f", offset_counts));
    void'($value$plusargs("vout_start=%f", vout_start));
    seeded     = $value$plusargs("seed=%d", seed);
    hold_reset = $test$plusargs("hold_reset");
    if (load_current <= 0.0) $fatal(1, "model: +iload must be positive");
    if (time_step <= 0.0 || wave_step < time_step) $fatal(1, "model: bad time or table step");
    load_resistance = vref / load_current;
    vout = vout_start;

    // a released ring leaves state 0 after a part of a state
    if (seeded) begin
      phase_draw    = $dist_uniform(seed, 0, 999999) / 1.0e6;
      start_phase_a = 0.1 * phase_draw;
      phase_draw    = $dist_uniform(seed, 0, 999999) / 1.0e6;
      start_phase_b = 0.1 * phase_draw;
    end
  end

  // clk and rst_n as the transistor benches' logic sees them, each edge one
  // bridge delay after the analog source passes vin/2. every process that needs
  // the settings waits #0 for them.
  initial begin
    #0;
    #(0.5 * window + 0.5 * CLOCK_RISE + BRIDGE_DELAY);
    forever begin
      clk = 1'b1;
      #(0.5 * window);
      clk = 1'b0;
      #(0.5 * window);
    end
  end

  initial begin
    #(1.1 + BRIDGE_DELAY) rst_n = 1'b0;
    if (!hold_reset) #(51.0 - 1.1) rst_n = 1'b1;
  end

  function automatic real clock_volts(input real now);
    real cycle = now - 0.5 * window;
    real elapsed;

    if (cycle < 0.0) return 0.0;
    elapsed = cycle - window * $floor(cycle / window);
    if (elapsed < CLOCK_RISE) return vin * elapsed / CLOCK_RISE;
    if (elapsed < 0.5 * window) return vin;
    if (elapsed < 0.5 * window + CLOCK_RISE) return vin * (1.0 - (elapsed - 0.5 * window) / CLOCK_RISE);
    return 0.0;
  endfunction

  function automatic real reset_volts(input real now);
    if (now < 1.0) return vin;
    if (now < 1.2) return vin * (1.2 - now) / 0.2;
    if (hold_reset || now < 50.0) return 0.0;
    if (now < 52.0) return vin * (now - 50.0) / 2.0;
    return vin;
  endfunction

  function automatic real step_load(input real now);
    real share = (now - step_at) / STEP_EDGE;

    return step_current * ((share < 0.0) ? 0.0 : (share > 1.0) ? 1.0 : share);
  endfunction

  // wave table and window log
  int  wave_file    = 0;
  real wave_next    = 0.0;
  int  windows_file = 0;
  real window_low   = 1e9;
  real window_high  = -1e9;
  real window_sum   = 0.0;
  int  window_ticks = 0;
  int  window_code  = 0;
  int  window_swap  = 0;
  real window_start = -1.0;

  initial begin
    if ($value$plusargs("wave=%s", wave_path)) begin
      wave_file = $fopen(wave_path, "w");
      if (wave_file == 0) $fatal(1, "model: cannot write %s", wave_path);
      $fwrite(wave_file, "time v(vout) v(vref) v(clk) v(rst_n) i(vsupply) i(vsense) i(vstep)");
      for (int bit_index = 0; bit_index < 11; bit_index++) $fwrite(wave_file, " v(code%0d)", bit_index);
      $fwrite(wave_file, "\n");
    end
    if ($value$plusargs("windows=%s", windows_path)) begin
      windows_file = $fopen(windows_path, "w");
      if (windows_file == 0) $fatal(1, "model: cannot write %s", windows_path);
      $fwrite(windows_file, "start code swap vout_min vout_max vout_mean states_a states_b\n");
    end
  end

  // the table has the columns of the transistor benches' wave.txt
  task automatic record();
    if (wave_file != 0 && $realtime >= wave_next - 1e-4) begin
      wave_next += wave_step;
      $fwrite(wave_file, "%.9e %.9e %.9e %.6e %.6e %.9e %.9e %.9e", $realtime * 1e-9, vout, vref,
              clock_volts($realtime), reset_volts($realtime), -i_array, vout / load_resistance, i_step);
      for (int bit_index = 0; bit_index < 11; bit_index++)
        $fwrite(wave_file, " %.3f", code_line[bit_index] ? vin : 0.0);
      $fwrite(wave_file, "\n");
    end
    if (vout < window_low) window_low = vout;
    if (vout > window_high) window_high = vout;
    window_sum += vout;
    window_ticks++;
  endtask

  // one line per window, for records too long for a table
  always @(posedge clk) begin
    if (windows_file != 0 && window_start >= 0.0)
      $fwrite(windows_file, "%.6e %0d %0d %.9e %.9e %.9e %0d %0d\n", window_start * 1e-9, window_code,
              window_swap, window_low, window_high, window_sum / window_ticks, states_a, states_b);
    window_start = $realtime;
    window_low   = 1e9;
    window_high  = -1e9;
    window_sum   = 0.0;
    window_ticks = 0;
    #(0.5 * window);
    window_code = code_line;
    window_swap = swap_line;
  end

  // time steps: rings and array at vout(t), then the output capacitor with its
  // resistive load and load step, forward Euler
  initial begin
    real dvout;

    // after the rings have read their tables. a positive raw offset makes ring a
    // faster, in states per window at vref
    #0;
    error_b = -offset_counts / (10.0 * window * 1e-9 * u_ring_b.rate_at(vref, 1'b0));

    forever begin
      // a run that checks the time step halves it from fine_from on, so that
      // it shares the trajectory up to there
      if (fine_from >= 0.0 && $realtime >= fine_from) begin
        time_step = 0.5 * time_step;
        fine_from = -1.0;
      end
      u_ring_a.advance(vout, time_step);
      u_ring_b.advance(vout, time_step);
      i_array = u_array.current_at(vout);
      i_step = step_load($realtime);
      record();
      dvout = time_step * 1e-9 * (i_array - vout / load_resistance - step_load($realtime + 0.5 * time_step)) / cap;
      #(time_step);
      vout = vout + dvout;
    end
  end

  initial begin
    #0;
    #(stop_time);
    if (wave_file != 0) $fclose(wave_file);
    if (windows_file != 0) $fclose(windows_file);
    $display("model: done at %.3f ns", $realtime);
    $finish;
  end

endmodule
