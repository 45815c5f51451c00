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
   At tt and 0.5 mA the regulation bench settles at -8.6 mV, the edge of the hold zone, while the 1 us time constant of the load is still settling, so the code takes two single-LSB steps inside the last 50 windows and the hold row fails. A quantization kick beside the hold zone (-32 then +24 LSB) left a residue of 8 LSB, which at 2.4 kohm moves the equilibrium by about 48 mV. The same residue makes the load step at tt hunt by about 40 mV for a microsecond, so its settling is 1.1 us. A run without the soft start, which reached the same state by another path, held still and settled in 0.71 us, so the figures depend on the path. The fix is still to be found.

Simulation time
   A 300 ns loop run took 139 s with ngspice's defaults, so a 4.2 us run would take over half an hour. XSPICE lowers trtol to 1, and the sparse solver is slow on 2,546 equations. KLU and xtrtol = 7 brought the 4.2 us run to 8 to 10 minutes with the same trajectory to within the code's own scatter.

Operating point of the loop benches
   With the second cut of ring_pair the regulation and load_step benches at tt did not finish in 30 minutes. Gmin and source stepping both failed on the free-running rings at full supply, and the transient then made no progress. The loop benches now ramp vin from 0 V over 20 ns, so the operating point is the trivial one, and a 300 ns run takes 19 s.

Controller and co-simulation
----------------------------

Wide ports through d_cosim
   ngspice hung as soon as gate line 5 first changed. The Icarus bridge of d_cosim reads at most 32 bits of a port, and gn is 37 bits wide. The wrapper ``rtl/ldo_ctrl_cosim.sv`` brings gn out in two ports with the same node order.

Reset held from time zero
   With rst_n low from t = 0 the code never moved. d_cosim hands Icarus its inputs before the Verilog processes start, so the reset edge was never seen and period counter B stayed unknown. The benches now raise rst_n at t = 0, pull it low at 1 ns and release it at 50 ns.

Wrap correction enabled too late
   The wrap correction was first enabled only once par had been seen at 1. A ring locked to a multiple of 400 MHz samples the same prescaler phase every window, so par could read 0 for microseconds, and N was ten states off (``tests/rtl/tb_readout.sv``). The flag now sets on any sign that the ring has moved since reset, and the first step waits for the fifth clock edge.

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
   The pair draws 80 to 140 uA in the ring_pair bench (115 uA at tt), against a budget of about 70 uA. At tt the rings and bias take 59 uA, the phase taps and buffers 24 uA and the flops and clocks 32 uA. Reaching 70 uA would need the ring near 220 MHz at tt, which the 200 MHz floor at ss_cold does not allow, or flops with fewer clocked devices.

Bias time constant at ss_hot (open)
   The bn node of the bias settles in 2.23 ns at ss_hot against 2 ns (63 % of a 40 mV step, plain ngspice).

Ring offset (open)
   From the kit's mismatch figures and the gm/ID tables, the small lvt diodes put each ring's current off by about 20 % per sigma, about 80 mV per ring, or about 330 mV at 3 sigma for the pair, against 10 mV. Sizes that reach 10 mV would need about 100 times the area and a 20 ns bias time constant. Swapping which ring sees vout every window is needed, so that the offset alternates in sign and cancels in s[k].
