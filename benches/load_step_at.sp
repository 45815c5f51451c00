load step from 0.5 to 1.3 mA with a 1 ns edge at a chosen instant after the clk edge

.param stop_time = 4.2u

* step_delay comes from the sweep's --at, so this bench has no default
bstep step 0 i = 0.8m * min(1, max(0, (time - 2.49u - {step_delay}) / 1n))

.include $ROOT/benches/load_step_run.spice

.end
