nitquietldo design
==================

nitquietldo regulates a 1.2 V rail from a 1.6 to 1.95 V input with an 11-bit array of PFET switches onto a 400 pF MIM capacitor. A pair of matched current-starved ring oscillators measures Vout against Vref, and a controller in SystemVerilog moves an integrator only when the measured error leaves a hold zone. The code therefore stands still in steady state, and the output has no limit cycle.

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
     - two five-stage current-starved rings on vin, starved by vout and by vref, each with a feed-forward V-to-I bias, phase taps, a self-correcting Johnson prescaler (divide by eight) and a parity flop; both rings stop in state 0 while rst_n is low (``sizing/ring_pair.rst``)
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
     - ``rtl/ldo_ctrl.sv``, ``rtl/ring_readout.sv``, ``rtl/period_counter.sv``
     - readout, phase difference, hold zone, step, integrator and gate-line decoder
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

Each ring's five phase taps step through ten states per period in a thermometer code, so one bit changes per edge. The prescaler advances on the ring's 9 to 0 transition and divides by eight, with one bit changing per period. The parity flop captures the parity of the prescaler state on the 4 to 5 transition, half a ring period later. Two 4-bit Gray period counters per ring count prescaler periods on the two edges of its top bit, and the sampled prescaler state selects the one that is not changing.

At every rising edge of clk all phase, prescaler, parity and counter bits are sampled, and a second register takes them again on the falling edge. The count of each ring is N = 10 (8 P + p) + r modulo 1280, where P is the period count, p the prescaler state and r the ring state. Near the wrap (r in 0 to 2, or 7 to 9) the parity shows whether the prescaler had already advanced, and the count is corrected by one prescaler step. The controller keeps only the phase difference N_out - N_ref, and its change over window k is d[k]. A higher Vout speeds the out ring, so a positive d lowers the code.

Control law
-----------

The two-window sum s[k] = d[k] + d[k-1] removes the quantization of a single reading. The integrator holds while \|s\| <= 3, which is the hold zone of one count either side. Outside it the step is

   step = -(T(d[k]) + KD x (d[k] - d[k-1])), capped at +-256 LSB,

with T(d) = sign(d) for \|d\| <= 2 and 2 d beyond, and KD = 24. While \|s\| <= 6 the difference d[k] - d[k-1] is clipped to one count, because a quantization event alone can move it by up to four. The integrator saturates at 0 and 2047 and is reset to 0. From reset until d first reaches zero, T(d) is capped at 64 LSB. The out ring stalls below about 0.7 V, so without this soft start the code ramps far past its final value before the ring reports the rise, and Vout overshoots by about 300 mV at tt. The gains come from ``sizing/loop_study.py``, a discrete-time model of the loop at the four corners, both loads, start-up, the load step at thirteen instants from 0 to 19.9 ns after the clock edge and a slow load ramp. Its table is ``sizing/tables/loop_study.txt``.

The integrator and the gate lines are registered together, so a phase change before clk edge k moves the gate lines at edge k+1. The first step after reset is taken at the fifth edge, once the difference history is valid.

Pass array
----------

The unit is one finger of pfet_01v8, 0.55 um wide and 5.15 um long. It carries 1.28 uA into 1.2 V at ss, 1.6 V, -20 C and 4.00 uA at ff, 1.95 V, -20 C (full_code bench). Each segment or bit is one device with as many fingers as it has units, so that its mismatch draw scales with its area. The gate lines g0 to g5 are the binary bits and g6 to g36 the thermometer segments, and a low gate turns a switch on. The decoder gives gn = 1 for an on switch, and the driver inverts it.

Simulation settings
-------------------

The loop benches use KLU and set xtrtol to 7. XSPICE otherwise lowers trtol to 1, and the two together cut the run time of the loop by about 3.5 with the same trajectory to within the code's own step-to-step scatter. The loop benches ramp vin from 0 V over 20 ns, because the operating point of the free-running rings at full supply does not converge at tt. The reset of the benches falls at 1 ns and rises at 50 ns, because d_cosim starts Icarus with its inputs already set and a reset held low from time 0 is never seen.
