.subckt ldo_core vin vss vref vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10

* quantizer
xring vin vss vout vref ring_rst_n swap tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 ring_pair
xdivider_a vin vss ring_rst_n tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 ph_a0 ph_a1 ph_a2 ph_a3 ph_a4 pre_a0 pre_a1 pre_a2 pre_a3 par_a ring_divider
xdivider_b vin vss ring_rst_n tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 ph_b0 ph_b1 ph_b2 ph_b3 ph_b4 pre_b0 pre_b1 pre_b2 pre_b3 par_b ring_divider

* logic input pins
cpin_ph_a4 ph_a4 vss 2f
cpin_ph_a3 ph_a3 vss 2f
cpin_ph_a2 ph_a2 vss 2f
cpin_ph_a1 ph_a1 vss 2f
cpin_ph_a0 ph_a0 vss 2f
cpin_pre_a3 pre_a3 vss 2f
cpin_pre_a2 pre_a2 vss 2f
cpin_pre_a1 pre_a1 vss 2f
cpin_pre_a0 pre_a0 vss 2f
cpin_par_a par_a vss 2f
cpin_ph_b4 ph_b4 vss 2f
cpin_ph_b3 ph_b3 vss 2f
cpin_ph_b2 ph_b2 vss 2f
cpin_ph_b1 ph_b1 vss 2f
cpin_ph_b0 ph_b0 vss 2f
cpin_pre_b3 pre_b3 vss 2f
cpin_pre_b2 pre_b2 vss 2f
cpin_pre_b1 pre_b1 vss 2f
cpin_pre_b0 pre_b0 vss 2f
cpin_par_b par_b vss 2f

* controller
abridge_in [clk rst_n ph_a4 ph_a3 ph_a2 ph_a1 ph_a0 pre_a3 pre_a2 pre_a1 pre_a0 par_a ph_b4 ph_b3 ph_b2 ph_b1 ph_b0 pre_b3 pre_b2 pre_b1 pre_b0 par_b] [d_clk d_rst_n d_ph_a4 d_ph_a3 d_ph_a2 d_ph_a1 d_ph_a0 d_pre_a3 d_pre_a2 d_pre_a1 d_pre_a0 d_par_a d_ph_b4 d_ph_b3 d_ph_b2 d_ph_b1 d_ph_b0 d_pre_b3 d_pre_b2 d_pre_b1 d_pre_b0 d_par_b] logic_in
actl [d_clk d_rst_n d_ph_a4 d_ph_a3 d_ph_a2 d_ph_a1 d_ph_a0 d_pre_a3 d_pre_a2 d_pre_a1 d_pre_a0 d_par_a d_ph_b4 d_ph_b3 d_ph_b2 d_ph_b1 d_ph_b0 d_pre_b3 d_pre_b2 d_pre_b1 d_pre_b0 d_par_b] [d_swap d_ring_rst_n d_gn36 d_gn35 d_gn34 d_gn33 d_gn32 d_gn31 d_gn30 d_gn29 d_gn28 d_gn27 d_gn26 d_gn25 d_gn24 d_gn23 d_gn22 d_gn21 d_gn20 d_gn19 d_gn18 d_gn17 d_gn16 d_gn15 d_gn14 d_gn13 d_gn12 d_gn11 d_gn10 d_gn9 d_gn8 d_gn7 d_gn6 d_gn5 d_gn4 d_gn3 d_gn2 d_gn1 d_gn0 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] ldo_ctrl
abridge_ring [d_swap d_ring_rst_n] [swap ring_rst_n] logic_out
abridge_gate [d_gn36 d_gn35 d_gn34 d_gn33 d_gn32 d_gn31 d_gn30 d_gn29 d_gn28 d_gn27 d_gn26 d_gn25 d_gn24 d_gn23 d_gn22 d_gn21 d_gn20 d_gn19 d_gn18 d_gn17 d_gn16 d_gn15 d_gn14 d_gn13 d_gn12 d_gn11 d_gn10 d_gn9 d_gn8 d_gn7 d_gn6 d_gn5 d_gn4 d_gn3 d_gn2 d_gn1 d_gn0] [gn36 gn35 gn34 gn33 gn32 gn31 gn30 gn29 gn28 gn27 gn26 gn25 gn24 gn23 gn22 gn21 gn20 gn19 gn18 gn17 gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1 gn0] logic_out
abridge_code [d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] logic_out
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model ldo_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ldo_ctrl.vvp"] delay=100p

* estimated wire load of the swap and ring reset lines
cwire_swap swap vss 10f
cwire_ring_rst_n ring_rst_n vss 10f

* estimated wire load of the gate lines
cwire_g0 g0 vss 30f
cwire_g1 g1 vss 30f
cwire_g2 g2 vss 30f
cwire_g3 g3 vss 30f
cwire_g4 g4 vss 30f
cwire_g5 g5 vss 30f
cwire_g6 g6 vss 30f
cwire_g7 g7 vss 30f
cwire_g8 g8 vss 30f
cwire_g9 g9 vss 30f
cwire_g10 g10 vss 30f
cwire_g11 g11 vss 30f
cwire_g12 g12 vss 30f
cwire_g13 g13 vss 30f
cwire_g14 g14 vss 30f
cwire_g15 g15 vss 30f
cwire_g16 g16 vss 30f
cwire_g17 g17 vss 30f
cwire_g18 g18 vss 30f
cwire_g19 g19 vss 30f
cwire_g20 g20 vss 30f
cwire_g21 g21 vss 30f
cwire_g22 g22 vss 30f
cwire_g23 g23 vss 30f
cwire_g24 g24 vss 30f
cwire_g25 g25 vss 30f
cwire_g26 g26 vss 30f
cwire_g27 g27 vss 30f
cwire_g28 g28 vss 30f
cwire_g29 g29 vss 30f
cwire_g30 g30 vss 30f
cwire_g31 g31 vss 30f
cwire_g32 g32 vss 30f
cwire_g33 g33 vss 30f
cwire_g34 g34 vss 30f
cwire_g35 g35 vss 30f
cwire_g36 g36 vss 30f

* pass device and output
xdriver vin vss gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gn32 gn33 gn34 gn35 gn36 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 pass_driver
xarray vin vout g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 pass_array
xcap vout vss output_cap
.ends ldo_core
