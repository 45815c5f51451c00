nitquietldo datasheet
=====================

nitquietldo is a digital low-dropout regulator for SKY130 that supplies a 1.2 V core rail at 0.5 to 2 mA from a 1.6 to 1.95 V input, from -20 to 100 C. A pair of matched current-starved ring oscillators, one starved by Vout and one by Vref, is a multi-level quantizer, and the two swap inputs every 20 ns window so that their own offset cancels. A controller in SystemVerilog reads both rings to one of ten states per period, moves an 11-bit integrator only when the two-window sum of the demodulated phase difference leaves a hold zone of four counts, and so leaves the code still in steady state. The integrator drives an array of 2047 units of 1.8 V PFET switches (31 thermometer segments of 64 units and six binary bits) onto 400 pF of MIM capacitance. The ring pair is drawn and extracted. The other blocks are schematics with junction areas and estimated wire loads, and the controller is placed and routed on sky130_fd_sc_hd.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - supply
     - 1.6 to 1.95 V input, the supply of the rings, drivers and switches, and of the controller's cells
   * - vss
     - supply
     - ground
   * - vref
     - input
     - 1.2 V reference, two gate loads behind the swap gates
   * - vout
     - output
     - regulated rail, 400 pF on chip
   * - clk
     - input
     - 50 MHz sample clock, rising edges every window
   * - rst_n
     - input
     - active-low reset; the code is 0 with every switch off, and the rings stop in state 0
   * - code[10:0]
     - output
     - integrator code, for status

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - input voltage vin
     - 1.6 to 1.95 V
   * - temperature
     - -20 to 100 C
   * - load current
     - 0.5 to 2 mA, resistive
   * - reference vref
     - 1.2 V, source impedance of 1 kohm or less
   * - clk
     - 50 MHz, edges of 200 ps or faster
   * - rst_n
     - released 4 ns after a clk rising edge, since the controller has no reset synchroniser
   * - external capacitance on vout
     - none needed

A current-source load is not supported. With one, the loop oscillates instead of regulating at ff and 1.95 V, and the code keeps moving at tt.

The corners of sign-off are tt (1.8 V, 27 C, typical passives), ss_cold (1.6 V, -20 C, high R and C), ss_hot (1.6 V, 100 C, high R and C) and ff_cold (1.95 V, -20 C, low R and C).

Results
-------

``tools/datasheet_table.py`` writes the table of every row at the four corners from the values of one whole ``signoff run signoff/nitquietldo.toml`` into ``doc/results.rst``, included below. The table comes from the whole run in ``.ci/run`` of commit 30dc292 (2026-12-23). The loop rows come from the whole loop with the ring pair extracted from its layout and the other blocks as schematics, model_droop from the model and the same loop, and the logic rows from Icarus and the OpenROAD flow. ``signoff/pending`` lists every row that is missed, with its reason.

Every loop figure runs the controller's RTL in d_cosim with no gate delay. The routed controller misses setup at the slow corner, at the typical corner (tt, 1.80 V, 25 C) and at ss, 1.60 V, 100 C (Logic below), so the loop figures do not hold for the routed controller at tt, ss_cold or ss_hot.

The rows of the loop that are missed are hold (one code change in the last 50 windows at ss_cold and 2 mA and at ff_cold and 0.5 mA), settling (1.11 to 1.14 us against 1 us) and load_ramp_ripple at ss_cold. The hold zone reaches about two counts either side of Vref, against the specification's one count, so the logic bench's case zone fails. ``doc/failures.rst`` records the attempts at each.

.. include:: results.rst

Model
-----

The real-number model (``model/README.rst``) takes its parameters from block simulations at each corner and is compared with the transistor loop on the droop of the 0.5 to 1.3 mA step at the corner's worst instant.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model droop (mV)
     - Transistor droop (mV)
     - Difference (%)
     - Model spread over ten instants (mV)
   * - tt
     - 172.1
     - 174.7
     - 1.5
     - 13.9
   * - ss_cold
     - 179.8
     - 186.0
     - 3.3
     - 16.0
   * - ss_hot
     - 169.5
     - 170.6
     - 0.7
     - 16.9
   * - ff_cold
     - 180.9
     - 180.0
     - 0.5
     - 17.9

The figures come from ``signoff sim signoff/nitquietldo.toml model --corner CORNER`` on this design, one run per corner.

Logic
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - logic_bench, failing cases
     - 0
     - 1 (zone: an error of 1.5 counts holds the code in 7 of 8 draws)
     - ``signoff sim ... logic_bench``
   * - logic_reset, unknown outputs
     - 0
     - 0
     - ``make test``
   * - setup_slack, slow and fast corners, 5 % derate
     - >= 0 ns
     - -30.62 ns at the slow corner (ss, 1.60 V, -40 C), also missed at tt, 1.80 V, 25 C and at ss, 1.60 V, 100 C
     - ``signoff sim ... flow``
   * - hold_slack
     - >= 0 ns
     - 0.16 ns
     - ``signoff sim ... flow``
   * - route_violations
     - 0
     - 0
     - ``signoff sim ... flow``
   * - logic_current, tt, steady hold
     - <= 100 uA (stretch)
     - 1348.5 uA
     - ``signoff sim ... flow``
   * - quiescent_total_ua, the specification's quiescent current (transistors and logic, tt, 0.5 mA)
     - <= 200 uA
     - 1517.9 uA
     - quiescent row and flow

Noise
-----

ngspice has no periodic noise analysis, so the noise of the clocked loop is an estimate from ``.noise`` on the schematic (``make noise``). With both rings held in reset, the noise of a ring's bias referred to its control input, integrated from 1 kHz to 25 MHz (the noise bandwidth of a 20 ns window), is 271 uV rms at tt, 292 uV at ss_cold, 317 uV at ss_hot and 232 uV at ff_cold, about 3 % of a count. With the array held at code 202 (the tt code at 0.5 mA) into a noiseless 2.4 kohm load, Vout carries 5.1 uV rms from 1 Hz to 10 GHz at tt. Both are far below the quantization of a count, so the noise neither moves the code nor adds to the ripple. The ring's phase noise while it runs is not covered by this estimate.

Plots
-----

The plots are written by ``make plot`` (the regulation bench at tt and 0.5 mA, and the load_step bench at tt) and ``make plot-count`` (the model bench's ring tables at the four corners), and the layout by ``make layout-png``.

.. image:: regulation_tt.png

Start-up from reset and hold at tt and 0.5 mA.

.. image:: ripple_tt.png

The last 50 windows of the same run, with the code still.

.. image:: load_step_tt.png

The 0.5 to 1.3 mA step at tt.

.. image:: count_size.png

One count against Vout with swapping on, from the ring tables and the bias time constant of the model bench, with the 7 to 11 mV band of the count's budget.

.. image:: ring_pair_layout.png

The drawn ring pair, 1299 um2, with its starving devices interleaved.
