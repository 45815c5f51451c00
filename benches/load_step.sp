load step from 0.5 to 1.3 mA with a 1 ns edge at each corner's worst instant in the window

.param stop_time = 4.2u

* 0.8 mA more after the clk edge at 2.49 us, delayed by the instant that sizing/loop_study.py
* finds worst at the corner, told apart by temperature and supply
bstep step 0 i = 0.8m * min(1, max(0, (time - 2.49u - (temper > 50 ? 16n : temper < 0 ? ({vdd} > 1.9 ? 18n : 5n) : 18n)) / 1n))

.include $ROOT/benches/load_step_run.spice

.end
