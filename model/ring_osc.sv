`timescale 1ns / 1fs

// SIDE 0 is ring a, starved by vout while swap is low; SIDE 1 is ring b
module ring_osc #(
  parameter bit SIDE = 1'b0
) (
  input  logic swap,
  input  logic run,
  input  real  error,
  input  real  start_phase,
  output int   states
);

  import model_tables::*;

  real control[];
  real out_hz[];
  real ref_hz[];
  real tau;
  real frequency = 0.0;
  real phase     = 0.0;
  real keep      = 0.0;
  real kept_step = 0.0;
  int  segment   = 1;

  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params");
    read_values(path, "ring_control_v", control);
    read_values(path, SIDE ? "ring_b_out_hz" : "ring_a_out_hz", out_hz);
    read_values(path, SIDE ? "ring_b_ref_hz" : "ring_a_ref_hz", ref_hz);
    read_value(path, "ring_tau_s", tau);
    states = 0;
  end

  // linear in the table, held at its ends. the search starts from the last
  // segment, which is nearly always the right one a time step later.
  function automatic real rate_at(input real level, input bit by_vout);
    int  last = control.size() - 1;
    real share;

    if (level <= control[0]) return by_vout ? out_hz[0] : ref_hz[0];
    if (level >= control[last]) return by_vout ? out_hz[last] : ref_hz[last];
    while (level < control[segment - 1]) segment--;
    while (level >= control[segment]) segment++;
    share = (level - control[segment - 1]) / (control[segment] - control[segment - 1]);
    if (by_vout) return out_hz[segment - 1] + share * (out_hz[segment] - out_hz[segment - 1]);
    return ref_hz[segment - 1] + share * (ref_hz[segment] - ref_hz[segment - 1]);
  endfunction

  // one time step at the given vout. the bias follows its target with tau, and
  // the phase is held at its start in reset.
  task automatic advance(input real vout, input real time_step);
    real settled, next_frequency, gained, rate, next_phase;
    int  first, last;

    // starved by vout on its own swap state, by vref on the other
    // an offset larger than the ring's own rate stops the ring, never reverses it
    settled = (1.0 + error) * rate_at(vout, swap == SIDE);
    if (settled < 0.0) settled = 0.0;
    if (time_step != kept_step) begin
      keep      = $exp(-time_step * 1e-9 / tau);
      kept_step = time_step;
    end
    next_frequency = settled + (frequency - settled) * keep;

    if (!run) begin
      phase = start_phase;
      if (states != 0) states <= 0;
    end else begin
      gained     = 0.5 * (frequency + next_frequency) * time_step * 1e-9;
      next_phase = phase + gained;
      first      = int'($floor(10.0 * phase)) + 1;
      last       = int'($floor(10.0 * next_phase));
      rate       = gained / time_step;

      // each state change at its own instant inside the step
      for (int state = first; state <= last; state++)
        states <= #((state / 10.0 - phase) / rate) state;
      phase = next_phase;
    end

    frequency = next_frequency;
  endtask

endmodule
