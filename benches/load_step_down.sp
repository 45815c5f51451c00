load step from 1.3 down to 0.5 mA with a 1 ns edge, then 50 windows still

.param stop_time = 4.6u

* 0.8 mA more, ramped in over 200 ns once start-up is over, so that it cannot pull
* vout below ground, and released 5 ns after the clk edge at 2.49 us
bstep step 0 i = 0.8m * min(1, max(0, (time - 1.2u) / 200n)) * min(1, max(0, (2.496u - time) / 1n))

.include $ROOT/benches/load_step_run.spice

.end
