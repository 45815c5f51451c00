* loop, 0.5 mA resistive load and the transient shared by the load step benches
* the including deck adds the step source bstep from node step to ground

.include $ROOT/cells/ldo_core.spice

.include $ROOT/benches/loop_stimulus.spice

xcore vin 0 vref vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 ldo_core

rload vout 0 {vref/0.5m}
vstep vout step 0

.save v(vout) v(vref) v(clk) i(vstep) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
.tran 100p {stop_time}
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
