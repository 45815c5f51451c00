regulation of the whole loop from reset at a resistive load

.include $ROOT/cells/ldo_core.spice

.include $ROOT/benches/loop_stimulus.spice

xcore vin 0 vref vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 ldo_core

* load
vsense vout load 0
rload load 0 {vref/iload}

.save v(vout) v(vref) v(clk) v(rst_n) i(vsupply) i(vsense) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
.tran 100p 4.2u
.options klu
.control
* XSPICE lowers trtol to 1 by default, which costs about twice the time steps
set xtrtol=7
run
linearize
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout) v(vref) v(clk) v(rst_n) i(vsupply) i(vsense) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
.endc
.end
