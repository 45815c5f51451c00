Design failures
===============

Each entry gives what failed, its cause and the fix. The run that showed it is named.

Dead band on the derivative term
--------------------------------

A dead band of three counts on d[k] - d[k-1] left the loop with no damping at light load. In ``sizing/loop_study.py`` the code settled into a slow oscillation of 180 to 250 mV peak to peak at 0.5 mA at tt and ff_cold, because an oscillation of a microsecond period changes d by less than one count per window, so the dead band removed the derivative term altogether. The dead band was dropped. Near the hold zone (\|s\| <= 6) the derivative term is instead clipped to one count, which keeps the kick of a quantization event to KD + 2 d LSB.

One-LSB steps beside the hold zone
----------------------------------

Steps of one LSB with the sign of s for 3 < \|s\| <= 5 limit-cycled at 0.5 mA with 60 to 95 mV peak to peak at tt and ff_cold in ``sizing/loop_study.py``. Pure integral action against the 1 us time constant of a 2.4 kohm load and 400 pF has no phase margin, so the code overshoots while Vout lags. The derivative term is now applied at every step outside the hold zone.

Droop margin with KD = 16
-------------------------

With KD = 16 the loop study gave a droop of 191 mV at ss_hot, too close to the 200 mV limit for a model that ignores the driver's edge and the ring's bias filter. KD = 24 gives 177 mV there and settles within 0.85 us at every corner in the same study.
