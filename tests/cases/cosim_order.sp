ldo_ctrl bus order through d_cosim

* run from the project root after `make rtl`. ring a runs 17 states a window
* while it sees vout, ring b 18, and either 22 while it sees vref, switched by
* the controller's swap output, so d is -5 and -4 in turn and s = -9. the law
* then steps the code up by a small odd number in every window from the end of
* the warm-up, which walks the low bits, and the sampled phases pass through
* all ten states. a reversed bus, a shifted node list, a swap of
* the wrong sense or a vvp that failed to load (which ngspice only warns about,
* then simulates zeros) breaks that staircase.

.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model exclusive d_xor rise_delay=10p fall_delay=10p
.model inverter d_inverter rise_delay=10p fall_delay=10p
.model both d_and rise_delay=10p fall_delay=10p
.model either d_or rise_delay=10p fall_delay=10p

* clock rises at 10 ns and every 20 ns after. reset starts high and falls at 1 ns,
* because d_cosim hands the inputs to Icarus before its processes start, so a reset
* held low from time 0 is no edge and leaves the registers unknown.
vclk clk_a 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
vrst rst_a 0 pwl(0 1.8 1n 1.8 1.1n 0 45n 0 45.1n 1.8)
abridge [clk_a rst_a] [clk rst_n] to_digital

* ring clocks, both low for over 0.4 ns after every clk edge so that swap and
* ring_rst_n switch them without a glitch
vfast fast_a 0 pulse(0 1.8 0.45n 10p 10p 0.33n {20n/22})
vslowa slow_a_a 0 pulse(0 1.8 0.05n 10p 10p 0.38n {20n/17})
vslowb slow_b_a 0 pulse(0 1.8 0.45n 10p 10p 0.33n {20n/18})
aticks [fast_a slow_a_a slow_b_a] [fast slow_a slow_b] to_digital
aswapn swap swap_n inverter
aringreset ring_rst_n ring_reset inverter
aa_slow [slow_a swap_n] a_slow both
aa_fast [fast swap] a_fast both
aa_any [a_slow a_fast] a_any either
aa_tick [a_any ring_rst_n] tick_a both
ab_fast [fast swap_n] b_fast both
ab_slow [slow_b swap] b_slow both
ab_any [b_fast b_slow] b_any either
ab_tick [b_any ring_rst_n] tick_b both

* ring a: five-flop johnson phases, four-flop johnson prescaler, parity flop
aaph0 ph_a4_n tick_a null null ph_a0 ph_a0_n flop
aaph1 ph_a0 tick_a null null ph_a1 ph_a1_n flop
aaph2 ph_a1 tick_a null null ph_a2 ph_a2_n flop
aaph3 ph_a2 tick_a null null ph_a3 ph_a3_n flop
aaph4 ph_a3 tick_a null null ph_a4 ph_a4_n flop
aapre0 pre_a3_n ph_a4_n null ring_reset pre_a0 pre_a0_n flop
aapre1 pre_a0 ph_a4_n null ring_reset pre_a1 pre_a1_n flop
aapre2 pre_a1 ph_a4_n null ring_reset pre_a2 pre_a2_n flop
aapre3 pre_a2 ph_a4_n null ring_reset pre_a3 pre_a3_n flop
aaxor [pre_a0 pre_a1 pre_a2 pre_a3] parity_a exclusive
aapar parity_a ph_a4 null ring_reset par_a par_a_n flop

* ring b: the same
abph0 ph_b4_n tick_b null null ph_b0 ph_b0_n flop
abph1 ph_b0 tick_b null null ph_b1 ph_b1_n flop
abph2 ph_b1 tick_b null null ph_b2 ph_b2_n flop
abph3 ph_b2 tick_b null null ph_b3 ph_b3_n flop
abph4 ph_b3 tick_b null null ph_b4 ph_b4_n flop
abpre0 pre_b3_n ph_b4_n null ring_reset pre_b0 pre_b0_n flop
abpre1 pre_b0 ph_b4_n null ring_reset pre_b1 pre_b1_n flop
abpre2 pre_b1 ph_b4_n null ring_reset pre_b2 pre_b2_n flop
abpre3 pre_b2 ph_b4_n null ring_reset pre_b3 pre_b3_n flop
abxor [pre_b0 pre_b1 pre_b2 pre_b3] parity_b exclusive
abpar parity_b ph_b4 null ring_reset par_b par_b_n flop

* the node order that ldo_core uses, on the build of ldo_ctrl_cosim
.model ctl d_cosim simulation="ivlng" sim_args=["build/rtl/ldo_ctrl.vvp"] delay=100p
actl [clk rst_n ph_a4 ph_a3 ph_a2 ph_a1 ph_a0 pre_a3 pre_a2 pre_a1 pre_a0 par_a ph_b4
+ ph_b3 ph_b2 ph_b1 ph_b0 pre_b3 pre_b2 pre_b1 pre_b0 par_b]
+ [swap ring_rst_n gn36 gn35 gn34 gn33 gn32 gn31 gn30 gn29 gn28 gn27 gn26 gn25 gn24 gn23
+ gn22 gn21 gn20 gn19 gn18 gn17 gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4
+ gn3 gn2 gn1 gn0 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] ctl

aout [swap ring_rst_n gn36 gn35 gn34 gn33 gn32 gn31 gn30 gn29 gn28 gn27 gn26 gn25 gn24
+ gn23 gn22 gn21 gn20 gn19 gn18 gn17 gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6
+ gn5 gn4 gn3 gn2 gn1 gn0 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1
+ code0]
+ [swap_a ring_rst_n_a gn36_a gn35_a gn34_a gn33_a gn32_a gn31_a gn30_a gn29_a gn28_a
+ gn27_a gn26_a gn25_a gn24_a gn23_a gn22_a gn21_a gn20_a gn19_a gn18_a gn17_a gn16_a
+ gn15_a gn14_a gn13_a gn12_a gn11_a gn10_a gn9_a gn8_a gn7_a gn6_a gn5_a gn4_a gn3_a
+ gn2_a gn1_a gn0_a code10_a code9_a code8_a code7_a code6_a code5_a code4_a code3_a
+ code2_a code1_a code0_a] to_analog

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

* one sample 5 ns before each rising edge, window w ending at 20 w + 10 ns. after
* the warm-up every window steps the code up by 1 to 64, and swap, read in the
* middle of each window, alternates once the rings run.
let errors = 0
let staircase = 0
let first = 0
let window = 2
while window < 100
  let index = 20 * window + 5
  let previous = index - 20
  let step = value[index] - value[previous]
  if value[previous] = 2047
    if step <> 0
      let errors = errors + 1
      echo "cosim_order: at $&index ns the code left 2047"
    end
  else
    if first = 0
      if step > 0
        let first = window
      end
    end
    if first > 0
      if step >= 1
        if step <= 64
          let staircase = staircase + 1
        else
          let errors = errors + 1
          echo "cosim_order: at $&index ns the code stepped by $&step"
        end
      else
        let errors = errors + 1
        echo "cosim_order: at $&index ns the code stepped by $&step"
      end
    end
  end
  if window > 4
    if v(swap_a)[index - 10] = v(swap_a)[previous - 10]
      let errors = errors + 1
      echo "cosim_order: swap did not toggle at the edge before $&index ns"
    end
    if v(ring_rst_n_a)[index] < 0.5
      let errors = errors + 1
      echo "cosim_order: ring_rst_n low at $&index ns"
    end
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
if first = 0
  let errors = errors + 1
  echo "cosim_order: the code never moved"
end
if first > 12
  let errors = errors + 1
  echo "cosim_order: the first step came in window $&first"
end
if value[1985] < 300
  let errors = errors + 1
  echo "cosim_order: the code reached only $&value[1985]"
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
