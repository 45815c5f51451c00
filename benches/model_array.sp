model bench: pass array current at full code against vout, its switching delay, and the output capacitance

* benches/model_blocks.py links the corner's header and netlist into the run folder
.include header.spice
.include cells.spice

.csparam vsupply = {vdd}

vsup vin 0 {vdd}

* full code, for the sweep of vout
vfull gn_on 0 {vdd}
xdriver_full vin 0
+ gn_on gn_on gn_on gn_on gn_on gn_on gn_on gn_on gn_on gn_on
+ gn_on gn_on gn_on gn_on gn_on gn_on gn_on gn_on gn_on gn_on
+ gn_on gn_on gn_on gn_on gn_on gn_on gn_on gn_on gn_on gn_on
+ gn_on gn_on gn_on gn_on gn_on gn_on gn_on
+ g_dc0 g_dc1 g_dc2 g_dc3 g_dc4 g_dc5 g_dc6 g_dc7 g_dc8 g_dc9
+ g_dc10 g_dc11 g_dc12 g_dc13 g_dc14 g_dc15 g_dc16 g_dc17 g_dc18 g_dc19
+ g_dc20 g_dc21 g_dc22 g_dc23 g_dc24 g_dc25 g_dc26 g_dc27 g_dc28 g_dc29
+ g_dc30 g_dc31 g_dc32 g_dc33 g_dc34 g_dc35 g_dc36
+ pass_driver
xarray_full vin out_full
+ g_dc0 g_dc1 g_dc2 g_dc3 g_dc4 g_dc5 g_dc6 g_dc7 g_dc8 g_dc9
+ g_dc10 g_dc11 g_dc12 g_dc13 g_dc14 g_dc15 g_dc16 g_dc17 g_dc18 g_dc19
+ g_dc20 g_dc21 g_dc22 g_dc23 g_dc24 g_dc25 g_dc26 g_dc27 g_dc28 g_dc29
+ g_dc30 g_dc31 g_dc32 g_dc33 g_dc34 g_dc35 g_dc36
+ pass_array
vsweep out_full 0 {vref}

* every gate line on at 5 ns and off at 25 ns, with the 100 ps edges of the controller's bridges
vstep gn_step 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
xdriver_step vin 0
+ gn_step gn_step gn_step gn_step gn_step gn_step gn_step gn_step gn_step gn_step
+ gn_step gn_step gn_step gn_step gn_step gn_step gn_step gn_step gn_step gn_step
+ gn_step gn_step gn_step gn_step gn_step gn_step gn_step gn_step gn_step gn_step
+ gn_step gn_step gn_step gn_step gn_step gn_step gn_step
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9
+ g10 g11 g12 g13 g14 g15 g16 g17 g18 g19
+ g20 g21 g22 g23 g24 g25 g26 g27 g28 g29
+ g30 g31 g32 g33 g34 g35 g36
+ pass_driver
xarray_step vin out_step
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9
+ g10 g11 g12 g13 g14 g15 g16 g17 g18 g19
+ g20 g21 g22 g23 g24 g25 g26 g27 g28 g29
+ g30 g31 g32 g33 g34 g35 g36
+ pass_array
vhold out_step 0 {vref}

* estimated gate-line wire, as in ldo_core
cwire_g0 g0 0 30f
cwire_g1 g1 0 30f
cwire_g2 g2 0 30f
cwire_g3 g3 0 30f
cwire_g4 g4 0 30f
cwire_g5 g5 0 30f
cwire_g6 g6 0 30f
cwire_g7 g7 0 30f
cwire_g8 g8 0 30f
cwire_g9 g9 0 30f
cwire_g10 g10 0 30f
cwire_g11 g11 0 30f
cwire_g12 g12 0 30f
cwire_g13 g13 0 30f
cwire_g14 g14 0 30f
cwire_g15 g15 0 30f
cwire_g16 g16 0 30f
cwire_g17 g17 0 30f
cwire_g18 g18 0 30f
cwire_g19 g19 0 30f
cwire_g20 g20 0 30f
cwire_g21 g21 0 30f
cwire_g22 g22 0 30f
cwire_g23 g23 0 30f
cwire_g24 g24 0 30f
cwire_g25 g25 0 30f
cwire_g26 g26 0 30f
cwire_g27 g27 0 30f
cwire_g28 g28 0 30f
cwire_g29 g29 0 30f
cwire_g30 g30 0 30f
cwire_g31 g31 0 30f
cwire_g32 g32 0 30f
cwire_g33 g33 0 30f
cwire_g34 g34 0 30f
cwire_g35 g35 0 30f
cwire_g36 g36 0 30f

* output capacitor on a ramp of 200 mV around vref
vramp ramp 0 pwl(0 {vref-0.1} 30n {vref-0.1} 40n {vref+0.1})
xcap ramp 0 output_cap

.control
set wr_singlescale
set wr_vecnames
save v(out_full) i(vsweep)
dc vsweep 0 $&vsupply 0.025
wrdata array.txt v(out_full) i(vsweep)
save v(gn_step) i(vhold) v(ramp) i(vramp)
tran 10p 50n 0 50p
wrdata switching.txt v(gn_step) i(vhold) v(ramp) i(vramp)
.endc

.end
