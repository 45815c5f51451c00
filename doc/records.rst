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

Loop model
----------

The records below run the real-number model (``model/README.rst``) on the parameter files that ``make model-params`` writes from the model bench's block simulations at tt, ss_cold, ss_hot and ff_cold. Each target writes its table to ``build/model/records``. Where a line names fewer corners, the others were not run.

.. list-table::
   :header-rows: 1

   * - Target
     - Result
   * - ``make model-hold``, 10,000 windows after 4 us at 0.5, 1.0, 1.5 and 2 mA
     - no code change at tt, ss_cold and ss_hot at any load, error at most 10.4 mV at tt, 16.7 mV at ss_cold and 22.9 mV at ss_hot, ripple at most 1.08 mV. At ff_cold the loads of 0.5, 1.0 and 2 mA hold still, but at 1.5 mA the code limit-cycles in 256 LSB steps until 14.8 us (487 changes, 382 mV of ripple), where the transistor loop at ff_cold settles by 1.6 us
   * - ``make model-steps``, the 0.5 to 1.3 mA step at 20 instants from 0 to 19 ns after the clk edge
     - droop 172.6 to 181.9 mV at tt, 173.2 to 186.9 mV at ss_cold, 156.3 to 173.4 mV at ss_hot and 175.0 to 184.7 mV at ff_cold, settling 0.47 to 1.07 us at tt and ss_cold
   * - ``make model-time-step``, the step again with half the time step from 100 ns before it
     - the same droop to 0.01 % at every corner
   * - ``make model-startup``, 20 seeds of ring start phase and raw offset at each load, the offset drawn with the corner's sigma
     - start-up at most 1.98 us and error at most 23.2 mV at tt, ss_cold, ss_hot and at ff_cold and 0.5 mA. At ff_cold and 2 mA four of the 20 seeds never regulate (offsets of -16.6, -20.4, -25.3 and +17.8 counts, error up to 537 mV), and one seed at tt and 0.5 mA and one at ss_cold and 2 mA move in the last 50 windows
   * - ``make model-offset``, raw offsets up to 5 sigma of either sign at 0.5 and 2 mA and on the load step
     - error at most 32.4 mV at tt, 34.7 mV at ss_cold and 26.4 mV at ss_hot. At ff_cold and 2 mA the offsets of -14.1, -28.2 and -70.5 counts never regulate (error up to 580 mV), and the droop grows to 366 mV at -42.3 counts

At ff_cold the model is less damped than the transistor loop. In the transistor regulation run at 1.5 mA (``make loads``) the code swings between 132 and 611 and settles by 1.6 us, while the model's swing grows. The model leaves out the array's gate-drain coupling onto Vout, estimated at about 20 pF, and its ten ring states are equally long, where the longest state of a transistor ring is about twice its shortest. Its raw offset is a relative frequency error of ring b at every Vout. A failure of the model at ff_cold therefore need not be one of the circuit, and the transistor mismatch samples at ff_cold (above) regulate within 14.1 mV. The ff_cold failures are listed in ``signoff/pending`` (model_ff_cold) until the model's damping there agrees with the transistors or a transistor run with a forced offset shows the same.
