noise estimate of the ring pair's bias and of the held output, from .noise

* ring pair held in reset, so its bias is static; vout and vref both at vref
vsupply vin 0 {vdd}
vvout ring_in 0 dc {vref} ac 1
vvref ring_ref 0 {vref}
vreset rst_n 0 0
vswap swap 0 0
xring vin 0 ring_in ring_ref rst_n swap ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 ring_pair

* array held at code 202, the code of the regulation bench at tt and 0.5 mA, into a noiseless load
vhigh gn_high 0 {vdd}
vlow gn_low 0 0
rgate0 gn_low gn0 100
rgate1 gn_high gn1 100
rgate2 gn_low gn2 100
rgate3 gn_high gn3 100
rgate4 gn_low gn4 100
rgate5 gn_low gn5 100
rgate6 gn_high gn6 100
rgate7 gn_high gn7 100
rgate8 gn_high gn8 100
rgate9 gn_low gn9 100
rgate10 gn_low gn10 100
rgate11 gn_low gn11 100
rgate12 gn_low gn12 100
rgate13 gn_low gn13 100
rgate14 gn_low gn14 100
rgate15 gn_low gn15 100
rgate16 gn_low gn16 100
rgate17 gn_low gn17 100
rgate18 gn_low gn18 100
rgate19 gn_low gn19 100
rgate20 gn_low gn20 100
rgate21 gn_low gn21 100
rgate22 gn_low gn22 100
rgate23 gn_low gn23 100
rgate24 gn_low gn24 100
rgate25 gn_low gn25 100
rgate26 gn_low gn26 100
rgate27 gn_low gn27 100
rgate28 gn_low gn28 100
rgate29 gn_low gn29 100
rgate30 gn_low gn30 100
rgate31 gn_low gn31 100
rgate32 gn_low gn32 100
rgate33 gn_low gn33 100
rgate34 gn_low gn34 100
rgate35 gn_low gn35 100
rgate36 gn_low gn36 100
xdriver vin 0 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gn32 gn33 gn34 gn35 gn36 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 pass_driver
xarray vin vout g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 pass_array
xcap vout 0 output_cap
rload vout 0 {vref/0.5m} noisy=0

.control
* the window integrates the ring's frequency over 20 ns, a noise bandwidth of 25 MHz
noise v(xring.bp_a) vvout dec 20 1k 25meg
setplot noise2
let ring_input_uv = inoise_total * 1e6
print ring_input_uv
op
let vout_held_v = v(vout)
print vout_held_v
noise v(vout) vvout dec 20 1 10g
setplot noise4
let vout_noise_uv = onoise_total * 1e6
print vout_noise_uv
.endc
.end
