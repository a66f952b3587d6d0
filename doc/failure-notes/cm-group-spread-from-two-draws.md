# Common-mode groups ranked from two alike draws

The first common-mode group run (ss, 0.95 V, 0 C, seeds 450001 and 450002, schematic) gave the `vbt1` mirror
0.40 mV and the output-stage replica 0.26 to 0.32 mV of sigma, both near the bottom of the table. Their runs
moved SO1 by about -5.5 mV and every op-amp by about -6 mV from the run without mismatch in both seeds.

Cause: each group's devices take the first random draws of the seed, and these two seeds happened to start
with draws of the same sign and size (1.37 and 2.17, -1.77 and -1.45 for the first and fourth). A sigma taken
about the samples' own mean then removes the shift that both draws share.

Fix: every sample also runs the filter without mismatch, and each group's figure is the RMS distance from that
run, which needs no mean and keeps one degree of freedom per sample. The same two seeds then rank the first-stage
replica first (about 12 mV), then the output-stage replica, the `vbt` and `vbt1` mirrors (about 6 mV each) and
the switches (about 5 mV).
