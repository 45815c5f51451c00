load step from 0.5 to 1.3 mA with a 1 ns edge

.include $ROOT/cells/ldo_core.spice

.include $ROOT/benches/loop_stimulus.spice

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
