Records outside CI
==================

These runs are too long for CI and are make targets, each writing its own folder under ``build/sim``. Every figure below comes from the extracted ring pair with the other blocks as schematics, on the design of the tree that carries this file, and names the target that made it. A row that a run misses is listed in ``signoff/pending``.

Crossings
---------

``make crossings`` runs the ring_pair, regulation and load_step benches at the corners that the specification's ranges allow beside the four of CI (``benches/outside_ci.toml``). Every row of the main configuration is met at every crossing except settling at ss, 1.95 V, 100 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Count (mV)
     - f_ref (MHz)
     - Error, 0.5 / 2 mA (mV)
     - Ripple, 0.5 / 2 mA (mV)
     - Changes
     - Start-up (us)
     - Droop (mV)
     - Settling (us)
   * - ff, 1.6 V, 100 C
     - 9.22
     - 302
     - 14.1 / 5.5
     - 0.08 / 0.01
     - 0 / 0
     - 1.56
     - 179.1
     - 0.63
   * - ss, 1.95 V, -20 C
     - 8.45
     - 256
     - 13.5 / 5.1
     - 2.18 / 0.01
     - 0 / 0
     - 1.28
     - 183.7
     - 0.74
   * - ss, 1.95 V, 100 C
     - 8.78
     - 278
     - 9.7 / 0.2
     - 2.55 / 0.01
     - 0 / 0
     - 1.22
     - 184.4
     - 1.03
   * - tt, low R and C
     - 7.72
     - 307
     - 9.8 / 7.8
     - 0.93 / 0.01
     - 0 / 0
     - 1.16
     - 184.8
     - 0.73
   * - tt, high R and C
     - 9.37
     - 250
     - 5.3 / 13.9
     - 3.36 / 0.01
     - 0 / 0
     - 1.37
     - 175.0
     - 0.55

Start-up is the longer of the two loads. The bias time constant is 1.23 to 1.45 ns and the swapped offset at most 0.45 mV at these crossings, and the prescaler and parity checks pass with at least 0.28 ring periods of margin.

Loads between the ends
----------------------

``make loads`` runs the regulation bench at ss_cold and ff_cold at 1.0 and 1.5 mA. The code holds still over the last 50 windows in all four runs.

.. list-table::
   :header-rows: 1

   * - Corner and load
     - Error (mV)
     - Ripple (mV)
     - Changes
     - Start-up (us)
     - Code
   * - ss_cold, 1.0 mA
     - 14.3
     - 0.02
     - 0
     - 1.48
     - 794
   * - ss_cold, 1.5 mA
     - 17.2
     - 1.15
     - 0
     - 1.08
     - 1196
   * - ff_cold, 1.0 mA
     - 10.7
     - 0.04
     - 0
     - 0.73
     - 249
   * - ff_cold, 1.5 mA
     - 5.0
     - 0.05
     - 0
     - 1.59
     - 376

Step instant
------------

``make step-sweep`` runs the 0.5 to 1.3 mA step at ss_cold at ten instants after the clk edge. The droop spans 175.2 to 183.5 mV with no smooth trend over the instant, and the settling 0.53 to 1.01 us, so the step at 14 ns misses the settling row's 1 us. The load_step row runs each corner at the instant that the loop study finds worst, 5 ns at ss_cold, where ``signoff run signoff/nitquietldo.toml`` reads a droop of 186.1 mV and a settling of 1.11 us.

.. list-table::
   :header-rows: 1

   * - Instant (ns)
     - Droop (mV)
     - Settling (us)
   * - 0
     - 182.9
     - 0.98
   * - 2
     - 175.2
     - 0.96
   * - 4
     - 177.7
     - 0.62
   * - 6
     - 180.4
     - 0.60
   * - 8
     - 183.4
     - 0.53
   * - 10
     - 179.0
     - 0.67
   * - 12
     - 176.0
     - 0.57
   * - 14
     - 177.1
     - 1.01
   * - 16
     - 180.3
     - 0.54
   * - 18
     - 183.5
     - 0.97

Load step down
--------------

``make step-down`` steps the load from 1.3 to 0.5 mA with a 1 ns edge at tt. Vout rises by 135.5 mV, settles within 1 % of its final 1.211 V in 1.17 us, against the 1 us aimed for, and the code moves twice in the last 50 windows. The cause is in ``doc/failures.rst`` (Load step down at tt).

Mismatch at the corners
-----------------------

The locked regulation_mismatch row draws its 8 samples at tt. ``make mismatch-corners`` runs the regulation bench over the same 8 samples at ss_hot and ff_cold. The error stays within 18.6 mV, but 4 of the 32 sample runs move the code in the last 50 windows, and 3 carry more than the 5 mV of the ripple row.

.. list-table::
   :header-rows: 1

   * - Corner and load
     - Error, nominal / samples (mV)
     - Ripple, nominal / samples (mV)
     - Changes, nominal / samples
     - Samples that move
   * - ss_hot, 0.5 mA
     - 2.8 / 4.5 to 18.6
     - 0.34 / 0.26 to 3.35
     - 0 / 0 to 1
     - 1 (sample 4)
   * - ss_hot, 2 mA
     - 4.4 / 3.3 to 18.2
     - 0.01 / 0.01 to 2.55
     - 0 / 0 to 1
     - 1 (sample 7)
   * - ff_cold, 0.5 mA
     - 12.9 / 1.1 to 14.1
     - 3.75 / 0.13 to 21.8
     - 1 / 0 to 4
     - 1 (sample 2)
   * - ff_cold, 2 mA
     - 4.2 / 1.0 to 12.2
     - 0.01 / 0.01 to 10.8
     - 0 / 0 to 2
     - 1 (sample 5)

The worst run is sample 2 at ff_cold and 0.5 mA. It held code 124 from 0.71 us while Vout was still settling with the 1 us time constant of the load, left the hold zone at 3.45 us 14 mV low and moved four times to code 128. One LSB moves the held Vout by about 10 mV at this corner and load, so each step shows in the ripple. Sample 4 at the same corner and load holds still but carries 8.3 mV of the tail of its last step into the window. The ring pair's own offset and count over mismatch are in ``sizing/ring_pair.rst``.
