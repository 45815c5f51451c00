* supply, reference, clock and reset shared by the loop benches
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
