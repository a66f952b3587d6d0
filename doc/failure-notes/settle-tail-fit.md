# Settle fit across an overshoot misjudged SO2

The settle bench at ss, 1.3 V, 0 C (schematic) reported 489 ns for SO2, the whole phase, where the waveform was
inside 0.1% of its end value from about 300 ns. At ss, 1.3 V, 70 C it reported 260 ns where the waveform left the
band for the last time at about 370 ns.

Cause: the final value comes from an exponential fitted to the phase's tail from 150 ns. The repaired op-amp
starts its first stage up to 40 ns into the phase and SO2 overshoots by about 1%, so at 150 ns the tail still
rings. One exponential fitted across the overshoot lands up to 0.3 mV from the settled value, in either direction.

Fix: the tail is fitted from 250 ns, after the last overshoot. The unit tests hold a damped oscillation that
settles at 267 ns, which the fit from 150 ns reports as 485 ns.
