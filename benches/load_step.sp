load step from 0.5 to 1.3 mA with a 1 ns edge

.include $ROOT/cells/ldo_core.spice

* supply, reference, clock and reset
* the supply ramps from 0 V, because the operating point of the free-running
* rings at full supply does not converge at tt
vsupply vin_source 0 pwl(0 0 20n {vdd})
rsupply vin_source vin 0.5
vvref vref_source 0 {vref}
rvref vref_source vref 1k
vclock clk_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclock clk_source clk 200
cclock clk 0 5f
* reset falls after time 0, because d_cosim starts Icarus with its inputs already set
vreset rst_source 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 50n 0 52n {vdd})
rreset rst_source rst_n 1k
creset rst_n 0 5f

xcore vin 0 vref vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 ldo_core

* 0.5 mA resistive load, then 0.8 mA more 5 ns after the clock edge at 2.49 us
rload vout 0 {vref/0.5m}
vstep vout step 0
istep step 0 pwl(0 0 2.495u 0 2.496u 0.8m)

.save v(vout) v(vref) v(clk) i(vstep) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
.tran 100p 3.6u
.options klu
.control
* XSPICE lowers trtol to 1 by default, which costs about twice the time steps
set xtrtol=7
run
linearize
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout) v(vref) v(clk) i(vstep) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
.endc
.end
