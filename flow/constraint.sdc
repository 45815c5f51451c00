current_design ldo_ctrl

set window 20.0

# top ring frequency 682.19 MHz (ring_pair f_max_mhz, ring at vin, ff_cold, signoff sim ring_pair
# --corner ff_cold --samples 0); the prescaled clock is an eighth of it, plus 5 %
set ring_period [expr {1000.0 / (682.19 * 1.05)}]
set prescaled_period [expr {8.0 * $ring_period}]

create_clock -name clk -period $window [get_ports clk]
create_clock -name pre_a -period $prescaled_period [get_ports {pre_a[3]}]
create_clock -name pre_b -period $prescaled_period [get_ports {pre_b[3]}]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ring taps into the sampling rank
#
# the rings run freely against clk. each sampled group changes one bit per ring
# edge, so a tap may reach its flop at most one ring state after the clock
# does, which keeps the sample of a group within one state.
set ring_inputs [get_ports {ph_a[*] ph_b[*] pre_a[*] pre_b[*] par_a par_b}]
set sampling_rank [all_registers -clock clk -data_pins]
set_input_delay 0.0 -clock clk $ring_inputs
set_max_delay [expr {$ring_period / 10.0}] -from $ring_inputs -to $sampling_rank
set_false_path -hold -from $ring_inputs

# period counters into the sampling rank
#
# the readout takes a counter at least two prescaler states after it counted,
# so one ring period bounds the count with margin
set_max_delay $ring_period -from [get_clocks {pre_a pre_b}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {pre_a pre_b}] -to [get_clocks clk]

# ring reset into the period counters
#
# the counters see their first edge four ring periods after the release
set_max_delay [expr {4.0 * $ring_period}] -from [get_clocks clk] -to [get_clocks {pre_a pre_b}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {pre_a pre_b}]

# reset comes from the clk domain
set_input_delay [expr {0.2 * $window}] -clock clk [get_ports rst_n]

# gate lines, swap and ring reset settle early in the window
set_output_delay [expr {$window - 3.0}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
