Design review
=============

The plan was reviewed before design work started, a second review of the plan followed, the plan was reviewed again after first light, when the rings became swapped, and the law and bias as built were reviewed last. Each finding below was worked as a concrete failing case. The fix is part of the design, and the last column names the test or run that covers it, or the row of ``signoff/pending`` where that test is still to come.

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
     - Not fixed by sizing. The first cut was sized for the bias speed and current budgets, and its offset came out near 330 mV at 3 sigma (estimate from the kit's mismatch coefficients), far above the 10 mV that was aimed at. The rings are now swapped every window, which cancels the offset in s[k] (findings 10 to 14).
     - regulation_mismatch (8 samples at tt); raw offset with swapping off over 30 seeds at tt (``sizing/ring_pair.rst``)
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
     - The derivative term was clipped to one count while \|s\| <= 6, and the swapped law then replaced it by a position-form PI whose proportional part has a dead band of 4 counts and is given back in the hold zone (``doc/failures.rst``).
     - ``sizing/loop_study.py`` slow ramp; ``benches/load_ramp.sp`` at ss_cold and ff_cold (rows load_ramp_step and load_ramp_ripple)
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
     - The loop study sweeps the step over 0 to 19.9 ns after the edge, and the load_step bench places it at each corner's worst instant.
     - ``sizing/loop_study.py``; load_step bench (droop row); ``make step-sweep`` on transistors at ss_cold

Findings of the review after first light
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - With swapping, s[k] spans three quantized samples and its quantization error lies inside (-4, 4) counts, so a hold zone of 3 steps in about 6 % of windows at an error of one count.
     - blocks
     - Hold zone \|s\| <= 4, which holds for every error of one count or less.
     - ``sizing/loop_study.py`` (every load from 0.5 to 2 mA in 0.1 mA steps); hold row at every corner
   * - 11
     - Two sampling ranks of 18 bits per ring and 48 registered code and gate-line bits make about 160 flops at 50 MHz, 145 to 160 uA of logic.
     - blocks
     - One sampling rank with its MTBF argument beside it; code and gate-line registers behind a clock gate that opens only off hold.
     - flop count in ``doc/design.rst``; pending: ``flow`` (logic_ua and the goal quiescent_total_ua)
   * - 12
     - The offset cancels in s[k] only between windows of equal length. A missing clk edge, a clk pause or rings released in mid-window turn a large offset into steps of up to 256 LSB.
     - blocks
     - The rings leave reset on a clk edge through the controller. A window whose length differs is seen in the advance of the ring that saw vref, compared with its own advance two windows earlier (within 6 states), or in a change of d of more than 48 counts against two windows earlier, and forces two windows of hold. The sum of both rings' advances, which the plan named, alternates by up to the whole raw offset at start-up (``doc/failures.rst``).
     - Icarus tests of reset in operation, one missing clk edge and a 16-window clk pause with a raw offset of 41 counts (``tests/rtl/``); loop study through the same cases
   * - 13
     - The two-window hold decision sees a fast error one window late, so the first step after the load step can come 72 ns late and the droop reaches about 204 mV at ss_cold.
     - blocks
     - The fast path was built and removed, because it wound up and rang with droops of 300 to 500 mV in the loop study, and the offset estimate went with it. The droop is held instead by the proportional part of a code-scaled PI law, which grows beyond \|s\| = 10 (``doc/failures.rst``).
     - load_step bench at each corner's worst instant; ``make step-sweep`` on transistors at ss_cold; loop study step sweep
   * - 14
     - The count with swapping on is 1 / (10 T K (1 - 2 tau / T)), which at tau = 2 ns and K = 450 MHz/V is 13.9 mV, and mismatch spreads the gain by about 10 % per sigma.
     - blocks
     - Raw K of about 560 to 890 MHz/V so that the count with swapping on stays at 7 to 11 mV, mirrors in stronger inversion.
     - ring_pair bench count_mv with swapping on at every corner; 8 mismatch samples at ss_hot and ff_cold outside CI (``sizing/ring_pair.rst``)

Findings of the review of the built law
---------------------------------------

The law and the ring bias as built differ from the plan in five ways: no offset estimate or fast path, the window-length check on the vref ring, the code-scaled unit with its near-zone quantum and give-back, the soft start with its brake, and a resistor that joins the two rings' V-to-I source nodes. One reviewer was given the specification and a revised plan with these changes and nothing else, and worked the cases below with a discrete-time model of its own. The failing cases are the reviewer's figures. The fixes and the runs that cover them are the project's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - 103 flops clocked every window draw about 134 uA at 1.3 uA each, plus about 17 uA in the period counters, which with the transistors' share gives about 270 uA against the 200 uA of the quiescent goal.
     - blocks
     - Not fixed yet. The every-window state is to be cut to about 45 flops (one stored difference instead of both ring counts, a narrower reference history), and the logic's current comes from the flow's power report.
     - pending: ``flow`` and ``nitquietldo:goals:quiescent_total_ua``
   * - 16
     - The far-zone law limit-cycles at ff_cold from 0.25 mA disturbances, with Vout from -179 to +190 mV, because its gain grows with the error.
     - blocks
     - Confirmed in the loop study once the extracted pair's counts were entered (7.05 mV at ff_cold): from 1.3 to 1.7 mA the code cycled between 0 and about 1100 with 256 LSB steps and 417 mV of ripple. The extra gains beyond the knees were halved (KI_FAR 20 to 10, KP_FAR 12 to 6), which removed every limit cycle at the four corners.
     - ``sizing/loop_study.py`` at every load from 0.5 to 2 mA; regulation at every corner at 0.5 and 2 mA; ``make loads`` (ff_cold and ss_cold at 1.0 and 1.5 mA)
   * - 17
     - The 0.5 to 1.3 mA step droops 206 to 219 mV at ss_cold and ss_hot and settles in 1.16 to 1.58 us.
     - blocks
     - Not reproduced for the droop: the loop study, with the measured unit currents and counts, gives 161 to 165 mV at every corner. Settling beyond 1 us is reproduced and stays open (``doc/failures.rst``).
     - load_step at each corner's worst instant; ``make step-sweep``; pending: ``nitquietldo:spec:settling``
   * - 18
     - The soft start's 48 LSB per window is not scaled to the unit current, so at ff_cold and 0.5 mA it overshoots by 458 mV, and a soft start that never sees s reach zero steps again later.
     - blocks
     - The overshoot is not reproduced (about 100 mV at ff_cold in the loop study), because the brake acts on the slope of d before the vout ring is fully up. The soft start now also ends when Vout first enters the hold zone, which removed late start steps at ss_cold and 2 mA.
     - regulation startup_us and startup_overshoot_mv at every corner and both loads
   * - 19
     - The hold zone \|s\| <= 4 spans two counts of error, so at ss_hot a steady error of 24 mV can hold.
     - erodes
     - Kept, as finding 10 requires. A longer swap period would shrink the zone but add latency to the droop. The static error is held to the 30 mV regulation rows, over mismatch too.
     - regulation at every corner; regulation_mismatch; ``make mismatch-corners``
   * - 20
     - The near-zone quantum of 96 u / 16 LSB hunts at tt and 0.5 mA when every unit is an ideal current source.
     - erodes
     - Reproduced on transistors in part: at ff_cold and 0.5 mA a late quantum of 3 LSB moved Vout by about 25 mV and its tail left 6.7 mV of ripple in the last 50 windows (regulation bench). A step of Q u / 16 LSB moves the held Vout by about 0.3 Q mV at any load, so the quantum is now 32 (about one count) instead of 96.
     - hold row at every corner and both loads; ``make loads``
   * - 21
     - The joining resistor makes the vref ring respond to Vout, so the window-length check may fire on a fast Vout change, and a change of window length of about 3 ns may pass unseen.
     - erodes
     - The vref ring moves by 0.23 of the differential gain (ring_pair bench at tt, one ring's own gain 518 against 669 MHz/V for the pair), so 6 states over two windows need 184 mV at ff_cold and about 290 mV at ss_cold, well beyond the 80 mV that the load step makes in that time. A change of window length below 3 ns matters only for an adaptive clock, which is not built.
     - load_step at every corner; ``tests/rtl/tb_disturb.sv`` (missing edge, 16-window pause)
   * - 22
     - A raw gain of 560 to 890 MHz/V with up to a fifth lost to swapping maps to counts of 5.6 to 11.2 mV, outside the 7 to 11 mV band.
     - erodes
     - The count is measured with swapping on and held to 7 to 11 mV at every corner; the gain band is a sizing aid only.
     - ring_count row; ring_pair bench at the crossings and over mismatch

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - A 2 mA current-source load at ff_cold never settles, because only the array's output conductance then damps the plant.
     - blocks
     - None. The load is specified as resistive.
     - every loop bench uses a resistive load
   * - 24
     - An error of 1.5 counts holds in 7 of 8 draws, as \|s\| <= 4 spans about two counts.
     - erodes
     - None kept. Pairs while holding moved every draw but lengthened settling at ff_cold.
     - ``tests/rtl/tb_zone.sv``, a listed miss
