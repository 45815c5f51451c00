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
   * - ``signoff run signoff/nitquietldo.toml``, whole, alone on 8 cores, extracted ring pair, ring_start without dividers
     - 30 loop runs (24 regulation, 4 load_step, 2 load_ramp), the block benches and two faults
     - 
     - 27.7 min (181.5 CPU-minutes user, 1.2 system)
   * - ``signoff run signoff/ring_pair.toml``, right after it
     - DRC, LVS, extraction and the ring_pair bench at three corners
     - 
     - 107 s (5.0 CPU-minutes)
   * - ``.ci/run`` on a fresh clone of commit 9b75525, alone on 8 cores, with an empty HOME
     - pip, ``make all test`` and both configurations
     - 
     - 30.0 min (178.8 CPU-minutes user, 1.2 system)
   * - ``.ci/run`` on a fresh clone of commit 30dc292, alone on 8 cores, with an empty HOME
     - pip, ``make all test`` and both configurations, with the model, model_blocks, logic_bench and flow benches
     - 
     - 52.6 min (247.8 CPU-minutes user, 1.9 system)

The second whole run exceeded the aim of about 200 CPU-minutes, with other runs sharing the machine and ring_start still simulating the dividers, which are not needed to judge the bias start-up. Run alone, the two configurations took 187.7 CPU-minutes together, and the whole of ``.ci/run`` 180.0, so CI on 2 cores needs about 90 to 100 minutes of its 120. The time step of a loop run is set by the ring edges rather than by the 100 ps step of ``.tran``. Plain ngspice on a copy of the load_step_down deck at tt, cut to 1 us and run five at a time, took 78 s with about 11,000 time points, and 87 to 89 s with a largest step of 300 ps or 1 ns. The CPU time of each CI run is printed by ``.ci/run``.

With the model, model_blocks, logic_bench and flow benches the whole run grows by about 60 CPU-minutes: the model bench takes 5.5 to 6.6 CPU-minutes a corner (``signoff sim ... model``), of which the transistor load step is 3.2 to 5.1, the flow bench about 23 minutes on 2 cores, 16 of them in detailed routing, and the logic bench 2.3 minutes. The whole of CI then needs about 250 CPU-minutes, above the aim of about 200 (ci_cpu_time in ``signoff/pending``). The ``.ci/run`` of commit 30dc292 in the table took 247.8 CPU-minutes, about 124 minutes on 2 cores.
