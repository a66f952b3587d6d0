# Four lost cycles after a start from design values

The first `settle` deck that started from design values (`benches/state.sp`, ph2 at t = 0 with reset low, the
outputs and virtual grounds given by `.ic`) read 312 mV, 212 mV, 100 mV and 19 mV of common-mode error for SO2 in
its first four on phases at ss, 0.95 V, 0 C, and SO3 the same, before both settled at their usual 6 to 7 mV. SO2's
settling in those phases read 484 ns down to 277 ns (deck run by hand in a copy of the run folder, not kept).

Cause: SO2 and SO3 are on at t = 0, and their `cmfb` nodes hang only on capacitors and the open hold switch, so the
operating point put them near 0 V. With the sinks off, both outputs rose towards VDD in the first ph2 while the
first stage held their differential part, and the Miller capacitors stored that level. The first stage then needed
several on phases to give the charge back.

Fix: `cmfb` of SO2 and SO3 starts at 0.28 V, near `vbn` at every corner (0.22 V to 0.33 V). The same deck then
reads 21 mV in cycle 0 and 7 mV or less from cycle 1 on at ss, 0.95 V, 0 C, and the bench judges from cycle 3.
Its figures there are 353.0 ns and 7.54 mV, against 351.3 ns and 7.48 mV from the 76-cycle deck that started
under reset (`signoff sim signoff/rajah.toml settle --corner ss --at vdd=0.95 --at temp=0`, extracted op-amp).
