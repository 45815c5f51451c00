ldo_ctrl bus order through d_cosim

* run from the project root after `make rtl`. the reference ring moves 20 states
* per window and the out ring 7, so d = -13 in every window and the law steps the
* code up by exactly 26 per window from the fifth edge after reset until it
* saturates. a reversed bus, a shifted node list or a vvp that failed to load (which
* ngspice only warns about, then simulates zeros) breaks that staircase.

.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model exclusive d_xor rise_delay=10p fall_delay=10p
.model inverter d_inverter rise_delay=10p fall_delay=10p

* clock rises at 10 ns and every 20 ns after. reset starts high and falls at 1 ns,
* because d_cosim hands the inputs to Icarus before its processes start, so a reset
* held low from time 0 is no edge and leaves the period counters unknown.
vclk clk_a 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
vrst rst_a 0 pwl(0 1.8 1n 1.8 1.1n 0 45n 0 45.1n 1.8)
abridge [clk_a rst_a] [clk rst_n] to_digital
areset rst_n reset inverter

* ring r: five-flop johnson phases, four-flop johnson prescaler, parity flop
vrtick rtick_a 0 pulse(0 1.8 0.5n 10p 10p {1n/2 - 10p} {1n})
artick [rtick_a] [rtick] to_digital
arph0 ph_r4_n rtick null null ph_r0 ph_r0_n flop
arph1 ph_r0 rtick null null ph_r1 ph_r1_n flop
arph2 ph_r1 rtick null null ph_r2 ph_r2_n flop
arph3 ph_r2 rtick null null ph_r3 ph_r3_n flop
arph4 ph_r3 rtick null null ph_r4 ph_r4_n flop
arpre0 pre_r3_n ph_r4_n null reset pre_r0 pre_r0_n flop
arpre1 pre_r0 ph_r4_n null reset pre_r1 pre_r1_n flop
arpre2 pre_r1 ph_r4_n null reset pre_r2 pre_r2_n flop
arpre3 pre_r2 ph_r4_n null reset pre_r3 pre_r3_n flop
arxor [pre_r0 pre_r1 pre_r2 pre_r3] parity_r exclusive
arpar parity_r ph_r4 null reset par_r par_r_n flop

* ring o: five-flop johnson phases, four-flop johnson prescaler, parity flop
votick otick_a 0 pulse(0 1.8 1n 10p 10p {20n/7/2 - 10p} {20n/7})
aotick [otick_a] [otick] to_digital
aoph0 ph_o4_n otick null null ph_o0 ph_o0_n flop
aoph1 ph_o0 otick null null ph_o1 ph_o1_n flop
aoph2 ph_o1 otick null null ph_o2 ph_o2_n flop
aoph3 ph_o2 otick null null ph_o3 ph_o3_n flop
aoph4 ph_o3 otick null null ph_o4 ph_o4_n flop
aopre0 pre_o3_n ph_o4_n null reset pre_o0 pre_o0_n flop
aopre1 pre_o0 ph_o4_n null reset pre_o1 pre_o1_n flop
aopre2 pre_o1 ph_o4_n null reset pre_o2 pre_o2_n flop
aopre3 pre_o2 ph_o4_n null reset pre_o3 pre_o3_n flop
aoxor [pre_o0 pre_o1 pre_o2 pre_o3] parity_o exclusive
aopar parity_o ph_o4 null reset par_o par_o_n flop

* the node order that ldo_core uses, on the build of ldo_ctrl_cosim
.model ctl d_cosim simulation="ivlng" sim_args=["build/rtl/ldo_ctrl.vvp"]
actl [clk rst_n ph_o4 ph_o3 ph_o2 ph_o1 ph_o0 pre_o3 pre_o2 pre_o1 pre_o0 par_o ph_r4
+ ph_r3 ph_r2 ph_r1 ph_r0 pre_r3 pre_r2 pre_r1 pre_r0 par_r]
+ [gn36 gn35 gn34 gn33 gn32 gn31 gn30 gn29 gn28 gn27 gn26 gn25 gn24 gn23 gn22 gn21 gn20
+ gn19 gn18 gn17 gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1
+ gn0 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] ctl

aout [gn36 gn35 gn34 gn33 gn32 gn31 gn30 gn29 gn28 gn27 gn26 gn25 gn24 gn23 gn22 gn21
+ gn20 gn19 gn18 gn17 gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4 gn3 gn2
+ gn1 gn0 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [gn36_a gn35_a gn34_a gn33_a gn32_a gn31_a gn30_a gn29_a gn28_a gn27_a gn26_a gn25_a
+ gn24_a gn23_a gn22_a gn21_a gn20_a gn19_a gn18_a gn17_a gn16_a gn15_a gn14_a gn13_a
+ gn12_a gn11_a gn10_a gn9_a gn8_a gn7_a gn6_a gn5_a gn4_a gn3_a gn2_a gn1_a gn0_a
+ code10_a code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a
+ code0_a] to_analog

.control
save all
tran 1n 2u
linearize
* buses read back as numbers
let value = 1*(v(code0_a) gt 0.5) + 2*(v(code1_a) gt 0.5) + 4*(v(code2_a) gt 0.5)
let value = value + 8*(v(code3_a) gt 0.5) + 16*(v(code4_a) gt 0.5) + 32*(v(code5_a) gt 0.5)
let value = value + 64*(v(code6_a) gt 0.5) + 128*(v(code7_a) gt 0.5) + 256*(v(code8_a) gt 0.5)
let value = value + 512*(v(code9_a) gt 0.5) + 1024*(v(code10_a) gt 0.5)
let low = 1*(v(gn0_a) gt 0.5) + 2*(v(gn1_a) gt 0.5) + 4*(v(gn2_a) gt 0.5) + 8*(v(gn3_a) gt 0.5)
let low = low + 16*(v(gn4_a) gt 0.5) + 32*(v(gn5_a) gt 0.5)
let segments = (v(gn6_a) gt 0.5) + (v(gn7_a) gt 0.5) + (v(gn8_a) gt 0.5) + (v(gn9_a) gt 0.5)
let segments = segments + (v(gn10_a) gt 0.5) + (v(gn11_a) gt 0.5) + (v(gn12_a) gt 0.5)
let segments = segments + (v(gn13_a) gt 0.5) + (v(gn14_a) gt 0.5) + (v(gn15_a) gt 0.5)
let segments = segments + (v(gn16_a) gt 0.5) + (v(gn17_a) gt 0.5) + (v(gn18_a) gt 0.5)
let segments = segments + (v(gn19_a) gt 0.5) + (v(gn20_a) gt 0.5) + (v(gn21_a) gt 0.5)
let segments = segments + (v(gn22_a) gt 0.5) + (v(gn23_a) gt 0.5) + (v(gn24_a) gt 0.5)
let segments = segments + (v(gn25_a) gt 0.5) + (v(gn26_a) gt 0.5) + (v(gn27_a) gt 0.5)
let segments = segments + (v(gn28_a) gt 0.5) + (v(gn29_a) gt 0.5) + (v(gn30_a) gt 0.5)
let segments = segments + (v(gn31_a) gt 0.5) + (v(gn32_a) gt 0.5) + (v(gn33_a) gt 0.5)
let segments = segments + (v(gn34_a) gt 0.5) + (v(gn35_a) gt 0.5) + (v(gn36_a) gt 0.5)
let thermometer = 1*(v(gn6_a) gt 0.5) + 2*(v(gn7_a) gt 0.5) + 4*(v(gn8_a) gt 0.5)
let thermometer = thermometer + 8*(v(gn9_a) gt 0.5) + 16*(v(gn10_a) gt 0.5)
let thermometer = thermometer + 32*(v(gn11_a) gt 0.5) + 64*(v(gn12_a) gt 0.5)
let thermometer = thermometer + 128*(v(gn13_a) gt 0.5) + 256*(v(gn14_a) gt 0.5)
let thermometer = thermometer + 512*(v(gn15_a) gt 0.5) + 1024*(v(gn16_a) gt 0.5)
let thermometer = thermometer + 2048*(v(gn17_a) gt 0.5) + 4096*(v(gn18_a) gt 0.5)
let thermometer = thermometer + 8192*(v(gn19_a) gt 0.5) + 16384*(v(gn20_a) gt 0.5)
let thermometer = thermometer + 32768*(v(gn21_a) gt 0.5) + 65536*(v(gn22_a) gt 0.5)
let thermometer = thermometer + 131072*(v(gn23_a) gt 0.5) + 262144*(v(gn24_a) gt 0.5)
let thermometer = thermometer + 524288*(v(gn25_a) gt 0.5) + 1048576*(v(gn26_a) gt 0.5)
let thermometer = thermometer + 2097152*(v(gn27_a) gt 0.5) + 4194304*(v(gn28_a) gt 0.5)
let thermometer = thermometer + 8388608*(v(gn29_a) gt 0.5) + 16777216*(v(gn30_a) gt 0.5)
let thermometer = thermometer + 33554432*(v(gn31_a) gt 0.5) + 67108864*(v(gn32_a) gt 0.5)
let thermometer = thermometer + 134217728*(v(gn33_a) gt 0.5) + 268435456*(v(gn34_a) gt 0.5)
let thermometer = thermometer + 536870912*(v(gn35_a) gt 0.5) + 1073741824*(v(gn36_a) gt 0.5)

* one sample 5 ns before each rising edge; edge k + 5 after reset gives code 26 k
let errors = 0
let staircase = 0
let window = 1
while window < 100
  let index = 20 * window + 5
  let expected = 26 * (window - 6)
  if expected < 0
    let expected = 0
  end
  if expected > 2047
    let expected = 2047
  end
  if value[index] = expected
    let staircase = staircase + 1
  else
    let errors = errors + 1
    echo "cosim_order: at $&index ns code $&value[$&index], expected $&expected"
  end
  if low[index] <> value[index] - 64 * segments[index]
    let errors = errors + 1
    echo "cosim_order: at $&index ns gn5..gn0 do not match code5..code0"
  end
  if thermometer[index] <> 2^segments[index] - 1
    let errors = errors + 1
    echo "cosim_order: at $&index ns gn36..gn6 are not a thermometer from gn6"
  end
  let window = window + 1
end

echo "cosim_order_windows = $&staircase"
echo "cosim_order_errors = $&errors"
if errors = 0
  echo "cosim_order = PASS"
  quit 0
else
  echo "cosim_order = FAIL"
  quit 1
end
.endc

.end
