nitquietldo design
==================

nitquietldo regulates a 1.2 V rail from a 1.6 to 1.95 V input with an 11-bit array of PFET switches onto a 400 pF MIM capacitor. A pair of matched current-starved ring oscillators measures Vout against Vref. The rings swap their inputs every 20 ns window, so that the pair's own offset alternates in sign and cancels, and a controller in SystemVerilog moves an integrator only when the demodulated error leaves a hold zone, so that the code stands still in steady state (the misses are in ``signoff/pending``).

Blocks
------

Each analog block is a subcircuit in its own file under ``cells/``. The logic is in ``rtl/`` and runs inside ngspice through d_cosim with Icarus. XSPICE bridges with 100 ps edges and delays join the two, with their threshold at vdd/2.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Content
   * - ring_pair
     - ``cells/ring_pair.spice``
     - the matched core, drawn by ``layout/ring_pair.py``: two five-stage current-starved rings on vin, each with a feed-forward V-to-I bias and five phase-tap inverters, a resistor joining the two V-to-I source nodes, a transmission-gate pair at each ring's control input that starves ring a by vout and ring b by vref while swap is low and the reverse while it is high, and the reset devices that stop both rings in state 0 (``sizing/ring_pair.rst``)
   * - ring_divider
     - ``cells/ring_divider.spice``
     - one per ring, on transistors: phase buffers, a self-correcting Johnson prescaler (divide by eight) clocked by the ring and a parity flop
   * - pass_driver
     - ``cells/pass_driver.spice``
     - one inverter on vin for each of the 37 gate lines
   * - pass_array
     - ``cells/pass_array.spice``
     - 31 thermometer segments of 64 units and binary bits of 32 to 1 units, each one multi-finger PFET
   * - output_cap
     - ``cells/output_cap.spice``
     - 220 plates of sky130_fd_pr__cap_mim_m3_1, 30 by 30 um, 400 pF
   * - ldo_ctrl
     - ``rtl/*.sv``
     - readout, swap and demodulation, window-length check, hold zone, code-scaled PI law, integrator behind a clock gate, gate-line decoder
   * - ldo_core
     - ``cells/ldo_core.spice``
     - the top netlist with the bridges and the d_cosim instance, included by the loop benches

Ports of ldo_core
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - supply
     - 1.6 to 1.95 V input, also the supply of the rings and drivers
   * - vss
     - supply
     - ground
   * - vref
     - input
     - 1.2 V reference, a gate load only
   * - vout
     - output
     - regulated rail
   * - clk
     - input
     - 50 MHz sample clock
   * - rst_n
     - input
     - active-low reset; the integrator starts at zero code with every switch off
   * - code0 to code10
     - output
     - integrator code, for status

Quantizer and readout
---------------------

Each ring's five phase taps step through ten states per period in a thermometer code, so one bit changes per edge. In ring_divider the prescaler advances on the ring's 9 to 0 transition and divides by eight, with one bit changing per period, and the parity flop captures the parity of the prescaler state on the 4 to 5 transition, half a ring period later. Two 4-bit Gray period counters per ring in the controller count prescaler periods on the two edges of its top bit, and the sampled prescaler state selects the one that is not changing.

One rank of flops samples every phase, prescaler, parity and counter bit of both rings on the rising edge of clk. Every sampled group changes one bit per edge, so a flop caught changing leaves a count one state off at most. The count of each ring is N = 10 (8 P + p) + r modulo 1280, where P is the period count, p the prescaler state and r the ring state. Near the wrap (r in 0 to 2, or 7 to 9) the parity shows whether the prescaler had already advanced, and the count is corrected by one prescaler step.

The same rising edge toggles swap. While swap is low, ring a is starved by vout and ring b by vref, and c[k] = +1 for a window k that ran so. The raw change of N_a - N_b over window k contains the error and the pair's offset O, and the demodulated change d[k] = c[k] (change of N_a - N_b) is positive when Vout is high. The offset enters d[k] as c[k] O, so it alternates in sign and cancels in the two-window sum s[k] = d[k] + d[k-1], which is the controller's only error estimate. The cancellation needs two windows of equal length. The rings leave reset on a clk edge through the controller's ring_rst_n, so the first window is a whole one, and the law waits five windows after that. A window of another length is found from the advance of the ring that saw vref, compared with that ring's advance two windows earlier, and from a change of d[k] against d[k-2] of more than 48 counts, which catches a clk pause whose advance aliases modulo 1280. Either holds the integrator for that window and the next.

Control law
-----------

The integrator holds while \|s\| <= 4, since s carries up to four counts of quantization with swapping. A holding loop leaves the zone only at \|s\| > 5, so an equilibrium at the zone's edge does not step on quantization alone. The integral carries four fraction bits. Every step below is scaled by the unit u, the integral's code cut to its two leading bits (at least 64) over 256. The code at a given load is about the load current over the unit current, so u makes the loop gain in volts per count nearly the same from 0.5 to 2 mA and at every corner, at the cost of two shifts and an add. A step of Q u / 16 LSB moves the held Vout by about 0.3 Q mV, so the near-zone quantum of 32 is about one count.

.. list-table::
   :header-rows: 1

   * - Region
     - Integral, per window
     - Code
   * - hold, \|s\| <= 4
     - unchanged
     - the integral (the proportional part is given back)
   * - near, \|s\| <= 6
     - 32 u / 16 LSB toward the zone, every eighth window
     - the integral
   * - far
     - (8 \|s\| + 10 max(\|s\| - 12, 0)) u / 16 LSB toward the zone
     - the integral less (8 max(\|s\| - 4, 0) + 6 max(\|s\| - 10, 0)) u / 16 LSB toward the zone
   * - soft start
     - 4 (\|s\| - 4) LSB, at most 48, less a brake of 4 u \|d[k] - d[k-2]\| / 16 LSB
     - the integral

Every step of the code is capped at 256 LSB, and the integral saturates at 0 and 2047 and resets to 0. The soft start runs from reset until s first reaches zero or the hold zone. The out ring stalls below about 0.85 V, so without it the code would ramp far past its final value before the ring reports the rise. The gains come from ``sizing/loop_study.py``, a register-level copy of the law around a discrete-time model of the rings, array and output at the four corners. It runs every load from 0.5 to 2 mA in 0.1 mA steps, start-up, load steps up and down at thirteen instants from 0 to 19.9 ns after the clock edge, a slow load ramp, reset in operation and a missing clk edge, each with raw offsets of 0, +-41 and +-69 counts. Its table is ``sizing/tables/loop_study.txt``, and ``tests/rtl/law_match.py`` checks that the RTL and the study take the same steps.

The integrator, code and gate lines are registered together behind the clock gate, so a phase change before clk edge k moves the gate lines at edge k+1. The gate opens on a window that the law acts on and on a give-back.

.. list-table::
   :header-rows: 1

   * - Flops
     - Clock
     - Bits
   * - sampling rank (phases, prescaler, parity and both period counters of both rings)
     - clk, every window
     - 36
   * - last count of each ring
     - clk, every window
     - 22
   * - reference advance, two windows
     - clk, every window
     - 16
   * - d, two windows
     - clk, every window
     - 16
   * - swap, ring reset, warm-up, window check, start, engaged, near count, the started flag of each ring
     - clk, every window
     - 13
   * - integral, code and gate lines
     - gated clk
     - 63
   * - Gray period counters
     - prescaled ring clocks
     - 16

103 flops are clocked every window.

Pass array
----------

The unit is one finger of pfet_01v8, 0.55 um wide and 5.15 um long. It carries 1.28 uA into 1.2 V at ss, 1.6 V, -20 C and 4.00 uA at ff, 1.95 V, -20 C (full_code bench). Each segment or bit is one device with as many fingers as it has units, so that its mismatch draw scales with its area. The gate lines g0 to g5 are the binary bits and g6 to g36 the thermometer segments, and a low gate turns a switch on. The decoder gives gn = 1 for an on switch, and the driver inverts it.

Real-number model
-----------------

The loop model in ``model/`` is SystemVerilog with real variables, run in Icarus. Each ring is a phase accumulator whose frequency follows a table of the ring at the corner with the bias time constant, the taps, prescaler and parity are derived from the phase, the controller is the RTL itself, the array current is the code times the unit current at Vout, and the output capacitor integrates the array current less the load. ``model/README.rst`` gives its equations and parameter file.

The model bench (``benches/model.sh``) makes the parameters at the corner from block simulations through signoff's header and netlist: the extracted ring pair on a staircase of Vout with swap held low and then high, the bias time constant from the count with swapping on against off, the array through its drivers in a DC sweep of Vout and a turn-on step, and the output capacitor's charge over a ramp. It then runs the model's load step at ten instants from 0 to 18 ns after the clk edge and at the transistor bench's instant, and the transistor load step at that instant, cut 0.4 us after the step. It prints droop_model_mv, droop_tran_mv, droop_error_pct (row model_droop) and the model's spread over the instants. The bench model_blocks makes the parameters and runs the model alone, so that the planted fault output_cap_half_plates, which halves every MIM plate, is caught by the short row model_blocks_droop.

Logic testbench
---------------

``benches/logic_bench.sh`` runs the controller's self-checking testbenches in Icarus and prints the number of failing cases. Each case prints PASS or FAIL with its reason.

.. list-table::
   :header-rows: 1

   * - Case
     - Testbench
     - Checks
   * - latency
     - ``tests/rtl/tb_latency.sv``
     - a phase change before clk edge k moves the gate lines and code at edge k+1, at several offsets inside the window
   * - readout
     - ``tests/rtl/tb_readout.sv``
     - the decoded count against the ring model's truth with the sample instant swept in steps of about 10 ps, with a late and an early prescaler and the period counters' clock-to-Q
   * - reset
     - ``tests/rtl/tb_reset.sv``
     - reset release swept over a whole prescaler period, rings released on the first clk edge, every later count within one state
   * - disturb
     - ``tests/rtl/tb_disturb.sv``
     - a missing clk edge, a 16-window pause (also where it aliases modulo 1280) and reset in operation, with no error and with a steady error, every step no larger than the error calls for
   * - sign
     - ``tests/rtl/tb_sign.sv``
     - swap and demodulation in both states with a raw offset of 41 counts, Vout low raising and Vout high lowering the integrator after windows of either swap state
   * - hold
     - ``tests/rtl/tb_hold.sv``
     - 40 draws of ring rate, raw offset up to 69 counts split between the rings, tap and prescaler delays and release instant, each with an error inside one count either side, and no code change in 200 windows
   * - zone
     - ``tests/rtl/tb_zone.sv``
     - 8 draws of ring rate, raw offset up to 69 counts split between the rings, tap and prescaler delays and release instant, each with a steady error of 1.5 counts either way, and at least one code change in 200 windows (fails, see ``signoff/pending``)
   * - clock_gate
     - ``tests/rtl/tb_clock_gate.sv``
     - the gated clock pulses only in windows that step, every pulse is a whole clk pulse, and the code never moves without one
   * - law
     - ``tests/rtl/tb_law.sv``
     - the code after every edge against the loop study's copy of the law, over a soft start, the zone's edges, every demodulated change up to the clip at 127 both ways, changes either side of the fold at 640 (\|d\| up to M/2), saturation at 0 and 2047, missing edges and random windows, and the gate lines against the code
   * - model_hold
     - ``tests/rtl/run.sh``
     - the closed loop on the real-number model with a frozen parameter file (``tests/cases/logic_loop.txt``), at 0.5 and 2 mA with three draws of ring start phase each, and no code change in the last 50 windows

The plan's offset estimate and single-window fast path are not in the design (``doc/failures.rst``), so the bench has no case for them.

Controller layout
-----------------

``benches/flow.sh`` takes the controller through the kit's stock OpenROAD flow on sky130_fd_sc_hd (``flow/config.mk``, ``flow/constraint.sdc``). The flow repairs at the slow corner (ss, 1.60 V, -40 C) and the fast corner (ff, 1.95 V, -40 C), because the cells run from vin, and the constraints derate every delay by 5 %. clk has a 20 ns period, and the prescaled ring clocks are constrained at an eighth of the top ring frequency from the ring_pair bench (682 MHz, ring at vin, ff_cold) plus 5 %. The clock gate is the kit's sky130_fd_sc_hd__dlclkp (``flow/clock_gate.sv``). The bench prints the worst setup and hold slack of the routed design, the detailed router's violations, and logic_ua, the power at tt and 1.8 V over 1.8 V with the activity of a gate-level Icarus run of the routed netlist in a steady hold (``tests/rtl/tb_gate_hold.sv``). The controller has no reset synchroniser, so the constraints assume that rst_n is released 4 ns after a clk edge, and the system must release it so. ``make gate-readout`` repeats the readout sweep of ``tests/rtl/tb_readout.sv`` on the routed netlist with the kit's cell models and a clock-to-Q of 0.3 ns (``tests/rtl/tb_gate_readout.sv``).

The routed controller misses setup by 30.6 ns at the slow corner, and it also misses setup at the typical corner (tt, 1.80 V, 25 C) and at ss, 1.60 V, 100 C, which the flow does not time. It draws 1.35 mA at tt, against the 200 uA of the specification's quiescent row for transistors and logic together (``doc/failures.rst``). The loop benches run the RTL with no gate delay, so their figures do not hold for the routed controller at tt, ss_cold or ss_hot.

Simulation settings
-------------------

The loop benches use KLU and set xtrtol to 7. XSPICE otherwise lowers trtol to 1, and the two together cut the run time of the loop by about 3.5 with the same trajectory to within the code's own step-to-step scatter. The loop benches ramp vin from 0 V over 20 ns, because the operating point of the free-running rings at full supply does not converge at tt. The reset of the benches falls at 1 ns and rises at 50 ns, because d_cosim starts Icarus with its inputs already set and a reset held low from time 0 is never seen.
