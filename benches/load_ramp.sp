slow load ramp across the hold zone at the lightest load

.include $ROOT/cells/ldo_core.spice

.include $ROOT/benches/loop_stimulus.spice

xcore vin 0 vref vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 ldo_core

* 0.5 mA resistive load, then 0.1 mA more over 2 us, the loop study's slope of
* 50 uA/us, which moves the held equilibrium by about one count every 75 ns at tt,
* so the error leaves the hold zone many times. the ramp starts at 2 us, after the
* slowest start-up (1.54 us from the release at 50 ns, at ss_cold) has settled
rload vout 0 {vref/0.5m}
vramp vout ramp 0
iramp ramp 0 pwl(0 0 2.0u 0 4.0u 0.1m)

.save v(vout) v(vref) v(clk) i(vramp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
.tran 100p 4.2u
.options klu
.control
* XSPICE lowers trtol to 1 by default, which costs about twice the time steps
set xtrtol=7
run
linearize
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout) v(vref) v(clk) i(vramp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
.endc
.end
