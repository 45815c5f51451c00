`timescale 1ns / 1fs

// drivers and switch array: n units on carry n times the unit current at vout
module pass_current (
  input  logic [36:0] gn,
  output int          units
);

  import model_tables::*;

  localparam int FULL_UNITS = 2047;

  real        vout_table[];
  real        full_table[];
  real        driver_delay;
  int         held_units;
  int         segment = 1;
  logic [36:0] on = '0;

  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params");
    read_values(path, "array_vout_v", vout_table);
    read_values(path, "array_full_a", full_table);
    read_value(path, "driver_delay_s", driver_delay);
    if (!$value$plusargs("hold_units=%d", held_units)) held_units = -1;
  end

  // a high gate line turns its switch on through the inverting driver
  always @(gn) on <= #(driver_delay * 1e9) gn;

  // binary bits of 1 to 32 units, thermometer segments of 64
  always_comb begin
    int count;

    count = 0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (on[bit_index]) count += 1 << bit_index;
    for (int line = 6; line < 37; line++)
      if (on[line]) count += 64;
    units = (held_units >= 0) ? held_units : count;
  end

  // full-code current, linear in the table and held at its ends
  function automatic real full_at(input real level);
    int  last = vout_table.size() - 1;
    real share;

    if (level <= vout_table[0]) return full_table[0];
    if (level >= vout_table[last]) return full_table[last];
    while (level < vout_table[segment - 1]) segment--;
    while (level >= vout_table[segment]) segment++;
    share = (level - vout_table[segment - 1]) / (vout_table[segment] - vout_table[segment - 1]);
    return full_table[segment - 1] + share * (full_table[segment] - full_table[segment - 1]);
  endfunction

  function automatic real current_at(input real level);
    return units * full_at(level) / FULL_UNITS;
  endfunction

endmodule
