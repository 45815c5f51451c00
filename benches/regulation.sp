regulation of the whole loop from reset at a resistive load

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
