Design review
=============

The plan was reviewed before design work started, and a second review of the plan followed. Each finding below was worked as a concrete failing case. The fix is part of the design, and the last column names the test or run that covers it, or the row of ``signoff/pending`` where that test is still to come.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A step table of d alone rings or limit-cycles after start-up and after the load step at every corner.
     - blocks
     - Step -(T(d) + KD (d[k] - d[k-1])), capped at 256, with the integrator the only state. T = 2 d and KD = 24, chosen in the loop study.
     - ``sizing/loop_study.py`` (four corners, both loads, five step instants); regulation and load_step benches at every corner
   * - 2
     - Two rising-edge synchroniser flops make the latency two windows and add about 40 mV of droop.
     - blocks
     - Second flop on the falling edge of clk; the integrator and gate lines move on the next rising edge.
     - ``tests/rtl/tb_latency.sv``
   * - 3
     - The period count and the phase state are not sampled together, so a sample can read N ten states off.
     - blocks
     - Two period counters clocked half a prescaler period apart; the sampled prescaler state picks the settled one.
     - ``tests/rtl/tb_readout.sv`` (clock-to-Q on the counters, sample instant swept in 10 ps steps)
   * - 4
     - The count size spreads about 2x over the corners, and small counts at ff_cold limit-cycle.
     - blocks
     - The differential gain is budgeted at 7 to 11 mV per count at every corner, with a degenerated V-to-I bias.
     - ring_pair bench, ``count_mv`` at four corners; regulation at ff_cold and 0.5 mA
   * - 5
     - The logic's current alone exceeds the quiescent row, and CI cannot see it.
     - blocks
     - Transistor prescaler, Gray period counters on the prescaled clock, only the phase difference kept, integrator and gate lines enabled only off hold.
     - pending: ``flow`` (logic_ua from the flow's power report)
   * - 6
     - The ring pair's offset is about 20 mV at 3 sigma with plausible sizes.
     - blocks
     - Starvers, V-to-I device and mirrors sized for 10 mV at 3 sigma.
     - regulation_mismatch (8 samples); pending: ring_pair offset over 30 seeds
   * - 7
     - CI time exceeds its aim with about 44 loop runs of 320 transistors.
     - erodes
     - One inverter per gate line; runs of 5 us at most; faults aimed at short benches.
     - CPU time of one loop run in ``doc/cpu_time.rst``
   * - 8
     - Ring-clocked logic cannot meet timing at the ring's top rate.
     - erodes
     - The transistor divide-by-eight prescaler keeps the logic's ring clocks under about 200 MHz.
     - ring_pair bench ``f_max_mhz``; pending: ``flow``
   * - 9
     - Droop depends on where the step falls in the window, by 7 to 17 %.
     - erodes
     - The benches place the step 5 ns after a clk rising edge, and the loop study reports the spread over step instants.
     - ``sizing/loop_study.py``; pending: ``model`` spread beside droop_error_pct

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The Johnson prescalers have no reset, and half of the 16 power-up states cycle outside the valid sequence for ever.
     - blocks
     - ring_pair has an rst_n input that holds both prescalers at 0000, and the Johnson feedback is self-correcting.
     - ``benches/prescaler_start.sp`` (rows prescaler_start_out and prescaler_start_ref)
   * - S2
     - The derivative term multiplies count quantization and kicks the code by 38 LSB at the edge of the hold zone.
     - erodes
     - The derivative term is clipped to one count while \|s\| <= 6. The dead band and one-LSB steps that were suggested broke damping in the loop study (``doc/failures.rst``).
     - ``sizing/loop_study.py`` slow ramp (largest step 30 LSB at KD = 24); pending: ``slow_ramp`` transistor bench
   * - S3
     - A sample between the ring's wrap and the prescaler's update reads ten counts low and the controller then holds a wrong code.
     - blocks
     - A parity flop per ring, clocked half a ring period after the prescaler, captures the prescaler's parity; the readout corrects a lagging or leading prescaler near the wrap.
     - ``tests/rtl/tb_readout.sv`` (prescaler late by 150 ps and early by 100 ps)
   * - S4
     - The two period counters disagree by one period, depending on when reset is released.
     - blocks
     - Both prescalers are held at state 0 while rst_n is low, and start with the counters.
     - ``tests/rtl/tb_reset.sv`` (release swept over a prescaler period)
   * - S5
     - The load step at 5 ns after the clock edge is not the worst phase, by about 12 mV.
     - erodes
     - The loop study sweeps the step over 0 to 19 ns after the edge.
     - ``sizing/loop_study.py``; pending: ``load_step_phase`` (transistor bench at the worst phase)
