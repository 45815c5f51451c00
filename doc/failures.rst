Design failures
===============

Each entry gives what failed, its cause and the fix, and names the run that showed it. An entry without a fix is still open and is listed in ``signoff/pending``.

Loop and control law
--------------------

Dead band on the derivative term
   A dead band of three counts on d[k] - d[k-1] left the loop with no damping at light load. In ``sizing/loop_study.py`` the code settled into a slow oscillation of 180 to 250 mV peak to peak at 0.5 mA at tt and ff_cold, because an oscillation of a microsecond period changes d by less than one count per window. The dead band was dropped. Near the hold zone (\|s\| <= 6) the derivative term is clipped to one count instead.

One-LSB steps beside the hold zone
   Steps of one LSB with the sign of s for 3 < \|s\| <= 5 limit-cycled at 0.5 mA with 60 to 95 mV peak to peak at tt and ff_cold in the loop study. Pure integral action against the 1 us time constant of a 2.4 kohm load and 400 pF has no phase margin. The derivative term is now applied at every step outside the hold zone.

Droop margin with KD = 16
   With KD = 16 the loop study gave 191 mV of droop at ss_hot, too close to the 200 mV limit. KD = 24 gives 177 mV there.

Start-up overshoot
   The regulation bench at tt and 0.5 mA overshot to 1.50 V (300 mV) after reset. The out ring stalls below about 0.7 V, so d stays at its most negative value while the code ramps by up to 152 LSB a window, and the ring reports the rise only after Vout has passed 1 V. The loop study's first ring model was linear from 0.58 V and showed 74 mV. The ring model now follows the ring_pair bench's curve, and a soft start caps the integral term at 64 LSB from reset until d first reaches zero. The same bench then overshoots by 13 mV at 0.5 mA and 19 mV at 2 mA.

Creep at the edge of the hold zone (open)
   At tt and 0.5 mA the first regulation bench settled at -8.6 mV, the edge of the hold zone, and the code took two single-LSB steps inside the last 50 windows. A quantization kick of the derivative term beside the hold zone had left a residue of 8 LSB in the code. The position-form PI law gives its proportional part back in the hold zone, which removed that residue (see Proportional term on a quantized rate). A slower creep remains. With swapping, s carries up to four counts of quantization, so the loop can stop anywhere within about two counts of Vref, and a later window whose quantization adds up can leave the zone and take one near-zone step toward Vref. On the resized pair the regulation bench held at -13 mV at ss_cold and 2 mA for 2.2 us and then stepped once at 3.53 us, and at ff_cold and 0.5 mA it held at -13 mV and stepped once at 3.63 us, so the hold row fails in those two runs. Five attempts are recorded. The first law limit-cycled at ff_cold (9 changes). The code-scaled law with a near-zone quantum of 96 stepped once late at ss_cold and 2 mA. A quantum of 32 gave the two late steps above. In the loop study (offsets 0 and +-41 counts, 192 steady runs) a quantum of 32 leaves 6 runs with late changes, a stricter entry into the zone (\|s\| <= 2 after a step) 2, and that entry with a wider exit (\|s\| > 6) none but a static error of up to 29.9 mV at ss_hot, too close to the 30 mV row. A trim that averages s over 16 or 32 windows of hold and steps when the mean exceeds one count acted again before the 1 us time constant of the load had shown its last step, and added changes. The loop study also shows near-zone changes between 1.2 and 2.2 us after 153 of 312 load steps.

Simulation time
   A 300 ns loop run took 139 s with ngspice's defaults, so a 4.2 us run would take over half an hour. XSPICE lowers trtol to 1, and the sparse solver is slow on 2,546 equations. KLU and xtrtol = 7 brought the 4.2 us run to 8 to 10 minutes with the same trajectory to within the code's own scatter.

Operating point of the loop benches
   With the second cut of ring_pair the regulation and load_step benches at tt did not finish in 30 minutes. Gmin and source stepping both failed on the free-running rings at full supply, and the transient then made no progress. The loop benches now ramp vin from 0 V over 20 ns, so the operating point is the trivial one, and a 300 ns run takes 19 s.

Load step down from the start of the run
   The first load_step_down deck drew its extra 0.8 mA from time zero, which pulled vout to -0.85 V before start-up and gave a meaningless droop of 1.94 V (``make step-down``, tt). The extra current now ramps in over 200 ns from 1.2 us, once start-up is over.

Slow load ramp at ss_cold (open)
   The load_ramp bench first started its ramp at 1.6 us, before the start-up at ss_cold had ended, so Vout began 36 mV high and spanned 71.8 mV at ss_cold (the whole signoff run of the tree of 29892af). The ramp now starts at 2 us, after the slowest start-up, and is steeper, 0.1 mA over 2 us, the loop study's 50 uA/us. With that bench Vout spans 35.9 mV at ff_cold but 63.2 mV at ss_cold against 60 mV, with an error of 44.9 mV (``signoff sim signoff/nitquietldo.toml load_ramp`` at each corner). At ss_cold the loop held from 1.83 us with Vout 22.8 mV high and let it slide to 32 mV low before the first near-zone step at 3.15 us, and the far zone took over at 3.45 us, 44.5 mV low. One count is 11 mV at ss_cold, so a holding loop leaves the zone only at \|s\| >= 6, about 33 mV, beyond the 30 mV band, and one near-zone quantum every eight windows adds about 60 mV/us of held Vout against the 100 mV/us that the ramp takes away at 0.5 mA. Three attempts are recorded. The first is the bench above. The second and third were laws tried in a copy of ``sizing/loop_study.py`` over the whole study (four corners, every load, offsets 0, +-41 and +-69 counts, every step instant, the ramp and the disturbances), with a ramp error of 33.7 mV at ss_cold for the present law. A near-zone wait that shortens from 8 to 4 and 2 windows while the quanta keep one direction, or a quantum that grows from 32 to 128 instead, gave 33.7 and 32.5 mV, because on the ramp the error re-enters the hold zone after one or two near windows and the run starts again. Without the hysteresis (exit at \|s\| > 4), with that run kept until 32 windows of hold, the ramp error fell to 29.4 mV but the study gained single late changes in 10 runs and a ripple of 5.6 mV at ff_cold. Only a hold zone of \|s\| <= 3 reached 24.0 mV, and it limit-cycled at ff_cold with 21.7 mV of ripple and left some steps unsettled at the end of the run. The peak error is set by where the loop first leaves the hold zone, so the ramp ripple at ss_cold needs a smaller count there, which the law cannot give. The row stays unmet with its best figure of 63.2 mV.

Load step down at tt (open)
   After the deck was fixed, ``make step-down`` (tt, 1.3 to 0.5 mA with a 1 ns edge at 2.496 us) failed in its measurement: the step finder took the first pass of the load current through the middle of its first and last values, and the current of the step-down deck starts and ends at zero. It now takes the steepest pass through the middle of the current's range, which is the 1 ns edge and not the 200 ns ramp-in. The same run then read an overshoot of 135.5 mV, settling within 1 % in 1.17 us against 1 us, and 2 code changes in the last 50 windows against none. The proportional part pulled the code to zero, but the integral kept about 300 LSB against about 200 needed, so Vout rose again to 1.276 V at 2.81 us. The near zone then brought the code from 209 to 200 in single steps every eight windows from 3.25 to 3.81 us while Vout sat 20 to 25 mV high, two of them inside the last 50 windows. It is the same structure as the creep and the slow integral above, and stays listed in ``signoff/pending`` as step_still.

Ring start-up measured over too short a span
   ring_start measured ten periods between 250 and 300 ns, and at ss_cold the extracted pair's 204 MHz ring needs 49 ns for them, so the measurement fell out of the run and ngspice divided by zero. It now measures eight periods.

Controller and co-simulation
----------------------------

Wide ports through d_cosim
   ngspice hung as soon as gate line 5 first changed. The Icarus bridge of d_cosim reads at most 32 bits of a port, and gn is 37 bits wide. The wrapper ``rtl/ldo_ctrl_cosim.sv`` brings gn out in two ports with the same node order.

Reset held from time zero
   With rst_n low from t = 0 the code never moved. d_cosim hands Icarus its inputs before the Verilog processes start, so the reset edge was never seen and period counter B stayed unknown. The benches now raise rst_n at t = 0, pull it low at 1 ns and release it at 50 ns.

Wrap correction enabled too late
   The wrap correction was first enabled only once par had been seen at 1. A ring locked to a multiple of 400 MHz samples the same prescaler phase every window, so par could read 0 for microseconds, and N was ten states off (``tests/rtl/tb_readout.sv``). The flag now sets on any sign that the ring has moved since reset, and the first step waits for the fifth clock edge.

Controller timing at the slow corner (open)
   The routed controller misses setup by 30.6 ns at ss, 1.60 V, -40 C with the 5 % derate (``make flow``, and the flow bench of ``signoff run``). The worst path runs from the sampling rank through the readout, the demodulated change, the two-window sum, the code-scaled step and the integrator to gate line 28, 51.7 ns against the 20 ns window. At synthesis the sampling rank to d takes 15 ns, d[k-1] to the gate lines 36.6 ns and the integrator to the gate lines 32.5 ns, so no single register cut fits the window. Three attempts are recorded. The stock flow with its adder mapping gave -58.7 ns at synthesis, and without it -32.4 ns, which the flow now uses. A restructure that kept the readout's wraps and states apart, demodulated by swapping operands and worked out the hold and near-zone outcomes ahead brought the synthesis path from 52.4 to 49.3 ns only, and was not kept, because its equivalence run was not finished. Meeting the window needs d[k] registered for one more window, so that the gate lines move at edge k+2, and a law rebuilt from terms worked out a window ahead from the integrator and code. The loop study must then be rerun with the extra window, which costs droop (about 40 mV at ss_cold in the plan's first review).

Controller current (open)
   The flow's power report at tt and 1.8 V, with the activity of a gate-level run of the routed netlist in a steady hold, gives 1348.5 uA against the 100 uA of the logic's stretch row, and 1518 uA with the transistors against the 200 uA goal. The controller has 5,084 cells (35,900 um2), its law is written with 32-bit integers in one combinational block, and 67 % of the current is combinational. The readout and law recompute every window even while the code holds, since the ring counts move. The earlier estimate of 134 uA counted the 103 flops clocked every window and nothing else. The law needs narrow arithmetic and an early exit while holding before the goal can be met.

Flow run time (open)
   The flow bench takes about 23 minutes on 2 cores, 16 of them in detailed routing, against the 5 minutes that were aimed at. A sparser core (25 % utilization) routed more slowly. The time follows the controller's size, and the gate-level readout sweep on the routed netlist (7 CPU-minutes) was moved out of the bench into ``make gate-readout``.

Ring pair
---------

Headroom at 1.6 V
   K fell to 205 MHz/V (24 mV per count) at ss_cold in the ring_pair bench. The pfet diode needs about 1.1 V of source-gate voltage at 2 uA/um, which pulled the V-to-I device out of saturation. The diode's gate is now shifted about 0.25 V below its drain by a high_po resistor fed from a small copy of the nfet bias, and the V-to-I device works in stronger inversion.

Second bias state
   At ss, 1.95 V, 100 C every ring of the first cut ran near 976 MHz whatever its control, and the pair drew 541 uA (plain ngspice on the ring_pair deck). The level shift's sink current grew with the bias that it shifted, which is positive feedback and allows a second operating point. The bias is now a feed-forward chain from the control voltage (V-to-I device, lvt pfet diode, mirror, nfet diode) with lvt pfets for headroom, and ``benches/ring_start.sp`` starts it from opposite states and from a supply ramp.

Parity capture at the fast corners
   The parity flop of the first cut missed its capture at ss_cold, ff_cold and ff, 1.6 V, 100 C (ring_pair bench, parity_ok = 0). At a 1 ns ring period the two-level XOR tree settled 0.3 ns after the prescaler clock, while the capture edge came 0.38 ns after it. The parity is now one gate, (q0 xor q1) or (q2 xor q3), which is exact on every valid state and settles with a quarter of a ring period to spare.

First prescaler edge after reset
   At ss_hot a ring edge raced the release of reset, and the first prescaler edge came 60 ps late (ring_pair bench, prescaler_ok = 0). A pfet now holds ring node n1 high during reset, so each ring stops in state 0 and restarts from there.

Count size over the corners
   The first cut spanned 5.96 mV at ff_cold to 12.18 mV at ss_hot, against 7 to 11 mV, because the resistor corner and vin moved K with the devices, and at ss and 1.6 V the weak ring switches rather than the starvers set the edges. Stronger switches, short taps and a V-to-I device in strong inversion bring the span to 7.32 to 10.78 mV at the four corners and the crossings.

Supply current of the rings (open)
   The pair with its two dividers draws 168 uA in the ring_pair bench at tt (112 to 213 uA over the corners), against the plan's 105 uA for all of the regulator's transistors. The ring frequency row asks for 200 MHz at ss_cold, which sets the common current of the bias, and the dividers' flops and phase buffers take about a third of it. The quiescent row at tt (200 uA) is unmet with the controller, whose cells run from vin, and 169.4 uA of it is in the transistors (see ``doc/design_review.rst``, finding 15).

Bias time constant at ss_hot
   The bn node of the first cut's bias settled in 2.23 ns at ss_hot against 2 ns (63 % of a 40 mV step, plain ngspice). Short nfet diodes and starvers and lvt pfet diodes bring it to 1.03 to 1.60 ns on the extracted pair (ring_pair bench, tau_ns).

Ring offset
   From the kit's mismatch figures and the gm/ID tables, the small lvt diodes of the first cut put each ring's current off by about 20 % per sigma, an estimated 330 mV at 3 sigma for the pair, against 10 mV. Sizes that reach 10 mV would need about 100 times the area and a 20 ns bias time constant. The rings are now swapped every window, so that the offset alternates in sign and cancels in s[k]. The resized pair's raw offset is 73 mV per sigma over 30 seeds at tt (``sizing/ring_pair.rst``), and with swapping on the offset left is under 0.2 mV in every sample.

Swapped ring pair
-----------------

Count with swapping and wire loads
   With the first cut's sizes and swap gates added, the count with swapping on was 15.1 mV at tt and 19.9 mV at ss_hot, with a bias time constant of 2.1 to 2.6 ns (ring_pair bench). The estimated wire loads slowed the rings by about a quarter, and each swap costs 2 tau / T of the signal. The bias was resized (R from 65 to 28 kohm, mirror ratio from 4 to 1.76, short nfet starvers), which gave tau of 0.86 to 1.23 ns and a count of 8.0 to 12.8 mV on the schematic.

Mirror ratios across model bins
   The flattest sizings in the sweeps came only from narrow diodes and wide starvers that fell in different width bins of the kit's models, and any width change lost the flatness. Each diode and its starvers are now in one bin.

Fingers pick the wrong bin
   An lvt pfet with w = 2 and nf = 4 stopped ngspice on a BSIM4 parameter check (Delta < 0), because the bin is chosen by the total width. The bias devices are single-finger.

Phase interpolation in the count measurement
   Linear interpolation between state changes moved each ring's measured frequency by up to 0.5 % with the other ring's control, because the ten states are not equally long. ``benches/ringmeasure.py`` takes a ring's phase from its last whole period for each kind of state change.

prescaler_start did not test ring b
   Started from the operating point, a runt first clock moved ring b's prescaler into a valid state before the first read. The bench now starts both rings from a full-swing ``.ic`` pattern.

Ring nodes in the first floorplan
   Alternating ring a and ring b column by column with a 5 um routing channel between separately ringed pmos and nmos rows put 4 to 9 fF on each ring node and cut f_ref to 145 MHz (extracted ring_pair bench at tt). The rows now share gates and diffusion, the stages are folded in the order 1 5 2 4 3, and the ring nodes run on spaced met2 tracks.

Rings pulling each other
   A checkerboard of the two rings put 1.97 fF between their nodes, and a trial without shields (1.45 fF) locked the rings to one frequency with their controls 8 mV apart. The rings are interleaved in column blocks with met3 risers beside vss shields, and a bias track that ran beside the other ring's node was moved, which leaves about 0.16 fF between the rings and a pull of 0.11 MHz (scratch testbench, swap held low, tt, 1.2 us).

Count of the extracted pair
   The extracted pair's count at tt was 12.56 mV against 9.77 mV on the schematic with estimated loads (ring_pair bench, tt), because the interleaving puts about 4.6 fF on the two ring nodes that change rows, and 11 to 13 fF on bp and bn. The pair is resized on its extraction.

Gain spread of the extracted pair
   Four sizings of the extracted pair were tried for a count of 7 to 11 mV at every corner. The resized schematic of a single degenerated V-to-I per ring gave 8.0 to 12.8 mV with estimated wire loads, and 10.2 to 16.5 mV once extracted. Lowering the degeneration alone raised the current with the gain, past the quiescent row. The two rings' V-to-I source nodes are now joined by a resistor (``xrc``), so that a difference of the controls sees about half the resistance that their common level does, and the gain is set apart from the ring current. With 206 squares of ``xr`` the count was 6.95 to 10.68 mV, but the ring frequency at vref fell to 134 MHz at ss_cold against the 200 MHz row. With 128 squares of ``xr`` and 242 squares of ``xrc`` the count is 7.05 to 10.99 mV and the frequency 204 to 318 MHz (ring_pair bench on the extracted pair, four corners). The count spans 1.56 to 1, against 1.57 for the band, so there is almost no room left for mismatch and the crossings.

Control law with swapping
-------------------------

Window-length check on the summed advance
   The sum of both rings' advances alternates between windows by up to the whole raw offset while the vout ring is stalled at start-up, so with an offset of -69 counts the loop held in every window and never started (loop study). The check compares the advance of the ring that saw vref with its own advance two windows earlier.

Capped reference advance
   Capping the stored advance at 127 hid a missing clk edge when the reference ring ran 121 states a window, and the disturb test saw 256 LSB steps. The cap is 255.

A pause aliased to nothing
   A 16-window clk pause aliases to nothing modulo 1280 when a ring runs exactly 80 states a window, and the leftover offset then gave 256 LSB steps (``tests/rtl/tb_disturb.sv``). A change of s[k] beyond 48 counts in one window also holds the integrator.

Proportional term on a quantized rate
   The first swapped law stepped on KP (d[k] - d[k-2]). That rate carries up to 4 counts of quantization, so beside the hold zone every window got a random kick of up to 24 LSB, and its residue of up to 48 LSB stayed in the code when Vout re-entered the zone. Vout then crept towards an equilibrium far from where it stopped and left the zone again 1 to 2 us after a step (loop study), and a transistor run at tt showed 5.5 mV of creep in the last 50 windows. The law is now a position-form PI whose proportional part is given back when Vout re-enters the hold zone.

Single-window fast path
   A fast path that stepped on the offset-corrected single-window error wound up and rang with droops of 300 to 500 mV in the loop study, and with small gains it gave nothing over a proportional gear. It was removed with the offset estimate, and the droop is held by the proportional part, which grows beyond \|s\| = 10.

Gain spread over the corners
   One LSB moves the error rate by 0.0064 counts per window at ss_cold and 0.025 at ff_cold. With fixed gains no law of about 700 tried met the droop at ss_cold without ringing at ff_cold. Every step is now scaled by the integrator's code cut to two leading bits, which at a given load is the inverse of the unit current, so the droop is 161 to 165 mV at every corner in the loop study.

Integral action too slow for settling (open)
   With the code-scaled law, the integrator holds about 60 % of the needed change when Vout re-enters the hold zone after the 0.8 mA step, so Vout droops again by 40 to 60 mV, and the worst case of the loop study settles within 1 % in 1.26 to 1.82 us against 1 us (many instants settle in 0.64 to 0.99 us). Four attempts are recorded. The first swapped law settled in 1.02 to 2.2 us in the loop study. The code-scaled PI law settled in 1.16 to 1.35 us. A search over integral gains of 12 to 32, a unit frozen at the step, a pause of the integrator, wider dead bands, a derivative term and a partial give-back of the proportional part (4 to 6 eighths) found none better, and integral gains of 16 and above limit-cycled at ff_cold or ss_hot. Halving the gains beyond the knees for the stability of the resized pair left the worst case at 1.82 us at ff_cold. The cause is structural. The hold zone of \|s\| <= 4 is wider than the 1 % band (12 mV), the load's own time constant of 115 to 460 ns sets how fast Vout can return, and the stillness of the code limits the integral gain. Settling in 1 us needs an architecture change, such as the adaptive clock of the plan's later steps.

Limit cycle at ff_cold above 1.3 mA
   With the extracted pair's counts in the loop study (7.05 mV at ff_cold, 8.0 mV before), the code cycled between 0 and about 1100 LSB with 256 LSB steps from 1.3 to 1.7 mA at ff_cold, 417 mV peak to peak. The gains beyond the knees (KI_FAR on \|s\| > 12, KP_FAR on \|s\| > 10) make the loop gain grow with the error, so a large swing feeds itself, and the unit grows with the code as it winds up. Raising KP made it worse, and neither the window-length nor the slope tolerance took part. KI_FAR is now 10 and KP_FAR 6, which leaves no limit cycle at any load or corner in the loop study and raises the droop by at most 7 mV (tt).

Soft start that never ends
   At ss_cold and 2 mA the soft start brought Vout into the hold zone 19 mV low without s ever reaching zero, so the loop stayed in start mode, and a window that left the zone 2 us later took a 24 LSB start step (loop study). The soft start now also ends when Vout first enters the hold zone.

Near-zone quantum of three counts
   At ff_cold and 0.5 mA the regulation bench held still from 2.45 us, but its last near-zone step of 3 LSB moved Vout by about 25 mV with the 0.96 us time constant of the load, so 6.7 mV of that tail fell into the last 50 windows and the ripple row failed. The near-zone quantum of 96 u / 16 LSB is about 28 mV of held Vout at any load, because u follows the load. It is now 32, about one count.

Hold zone of two counts (open)
   With swapping every window s spans three quantized samples, so it carries up to four counts of quantization against 2e, and no sum of window-edge samples resolves the error better. The hold zone \|s\| <= 4, left only at \|s\| > 5, holds steady errors of up to about two counts. The logic testbench's case zone (``tests/rtl/tb_zone.sv``) holds an error of 1.5 counts for 200 windows, and the code stays still in 7 of its 8 draws. Three attempts are recorded, each swapping the rings in pairs of windows and holding on the four-window sum F = d[k] + d[k-1] + d[k-2] + d[k-3], which covers two windows of each swap state and carries 4e against the same quantization. Swapping in pairs throughout limit-cycled at ff_cold from 1.2 to 2 mA with 0.34 to 1.16 V of ripple in a copy of ``sizing/loop_study.py``. A swap costs the ring that changes input about 2 tau of signal, so pairs make one count at ff_cold smaller, 6.67 against 7.05 mV, and the far law at ff_cold has no margin for that gain. Swapping in pairs only while the code held, with the far law as it is, passed the loop study, but its first flow run drew 1673.7 uA of logic and missed setup by 33.7 ns (``signoff sim ... flow``), which raised the quiescent goal's figure by a fifth. The third attempt wrote the law's arithmetic in its own widths and kept each path's operands at zero unless the path could be taken: the flow gave 1429.4 uA and -30.5 ns. A review of that plan found that the first F after entering pairs spans three windows of one state and carries twice the offset, which a check that the four windows hold two of each state cured. Held on \|F\| <= 6, the code moved in all 8 draws of the case zone and in none of 40 draws within one count, and on transistors (``signoff sim signoff/nitquietldo.toml BENCH --corner CORNER --samples 0``) the hold row was met at every corner at 0.5 and 2 mA and the load ramp at ss_cold spanned 58.4 mV. But the load step at ff_cold settled in 1.27 us against 1.11 us for the present law, with 191.4 mV of droop against 180.1 mV. The loop had held 6.6 mV lower before the step, and the far law, the same in both, rang for longer from there. The ripple at tt and 0.5 mA also rose from 0.40 to 2.17 mV, the tail of a near-zone step at 2.2 us through the load's time constant of 0.96 us. Settling is a listed miss, and a tenth's worsening of it leaves the attempt out, so the zone of two counts stands.

Ring model that stops
   The logic testbench's ring model put the whole raw offset on ring a, and with a slow ring and an offset of -69 states a window the lift of -12 states drove its rate below zero. The delay then became so long that ring a stopped for good, and the case saw half of each error it applied (the first draw of ``tests/rtl/tb_zone.sv`` and one draw of ``tests/rtl/tb_hold.sv``). The model now fails a test whose ring rate reaches zero, the offset is split between the rings, and the lift is -6 states a window.

Controller timing (open)
   A synthesis-only netlist of the controller (the flow's Yosys, no placement) timed with OpenSTA has a longest path of 31 ns at tt and about 65 ns at the slow corner, against the 20 ns window. The readout alone, from the sampling flops to the ring count, takes about 14 ns at the slow corner. Applying the code half a window sooner, which cut the loop study's droop by about 17 mV, is out of reach for the same reason. The datapath must be restructured (a mixed-radix readout whose digit differences are merged without carry chains) before the flow can close.
