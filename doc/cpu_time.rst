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
   * - ``signoff run signoff/nitquietldo.toml``, whole, on 8 cores, first light
     - 28 loop runs, the block benches and two faults
     - 
     - 20 min (135 CPU-minutes)
   * - ``signoff run signoff/nitquietldo.toml``, whole, on 8 cores beside four outside-CI runs, extracted ring pair
     - 30 loop runs (24 regulation, 4 load_step, 2 load_ramp), the block benches and two faults
     - 
     - 46 min (226 CPU-minutes user time)

The second whole run exceeds the aim of about 200 CPU-minutes. Its regulation runs took about 157 CPU-minutes, load_step 27, ring_start 23, load_ramp 11 and ring_pair 8, estimated from each run's wall time scaled to the whole run's CPU time. The extracted pair is slower to simulate than the schematic of first light. ring_start has since been run without the dividers, which are not needed to judge the bias start-up. The CPU time of the whole CI run is printed by ``.ci/run``.
