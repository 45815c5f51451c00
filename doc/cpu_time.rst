CPU time
========

The loop netlist holds about 390 transistors (280 in ring_pair, 74 in pass_driver and 37 in pass_array), 220 MIM plates and the d_cosim instance. A loop run is one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Run
     - Settings
     - Simulated time
     - Wall time
   * - regulation, tt, 0.5 mA, plain ngspice on the signoff deck, first ring_pair
     - sparse solver, trtol 1 for XSPICE
     - 300 ns
     - 139 s
   * - the same
     - KLU, xtrtol = 7
     - 300 ns
     - 36 s
   * - the same, second ring_pair, vin ramped from 0 V
     - KLU, xtrtol = 7
     - 300 ns
     - 19.5 s
   * - ``signoff sim ... regulation --corner tt --at iload=0.5m --samples 0``, second ring_pair
     - KLU, xtrtol = 7, beside a whole signoff run
     - 4.2 us
     - 4 min 54 s
   * - ``signoff run signoff/nitquietldo.toml``, whole, on 8 cores
     - 28 loop runs, the block benches and two faults
     - 
     - 20 min (135 CPU-minutes)

A whole ``.ci/run`` in a fresh clone (tests, then the whole signoff run) took 1,176 s on 8 cores. On a machine with 2 cores the signoff run alone would take a little over an hour. The CI time is printed on the last line of ``.ci/run``.
