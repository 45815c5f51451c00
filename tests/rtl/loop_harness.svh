  // controller between two ring models
  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        swap, ring_rst_n;
  logic [4:0]  ph_a, ph_b;
  logic [3:0]  pre_a, pre_b;
  logic        par_a, par_b;
  logic [36:0] gn;
  logic [10:0] code;

  ring_model #(.SIDE(1'b0)) ring_a (.rst_n(ring_rst_n), .swap, .ph(ph_a), .pre(pre_a), .par(par_a));
  ring_model #(.SIDE(1'b1)) ring_b (.rst_n(ring_rst_n), .swap, .ph(ph_b), .pre(pre_b), .par(par_b));

  ldo_ctrl dut (.*);
