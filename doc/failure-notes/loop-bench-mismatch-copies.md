# The loop bench combines four differently mismatched copies under mismatch

In the 200-sample loop run (`make loop-mismatch`, ss, 0.95 V, 0 C, schematic, commit bbc6db3) the bench stopped on
sample 440199 with SO1's common-mode loop gain at 0.03 at 1 kHz.

Cause: the bench's double injection builds four copies of each op-amp's fixture (differential voltage and current
injection, common-mode voltage and current injection) and combines their AC answers into one loop gain. With the
kit's mismatch models every device instance draws its own numbers, so under mismatch the four copies are four
different circuits. An operating point of that deck, run by hand with ngspice, put SO1's `cmfb` gate at 0.409,
0.406 and 0.394 V in three of its copies and at 0.5 uV in the common-mode voltage-injection copy, whose DC loop
had settled with the sinks off. At nominal devices the copies are identical, so the CI rows at the 12 corner points
are not affected.

Fix: the bench now places one copy of each op-amp's setup with every injection source in it (the break sources
and the current sources, all at dc 0 and ac 0) and runs four `ac` analyses in one ngspice session. Between them
`alter` sets the AC magnitude of the run's own sources to 1 and of the others to 0, and each run writes its own
table (`loop_dv.txt`, `loop_di.txt`, `loop_cv.txt`, `loop_ci.txt`). One sample is then one draw of the mismatch.
At nominal devices the figures are unchanged: the 80 figures of the loop bench at tt, 0.95 V and 1.3 V, 0 C and
70 C, agree with those of the four-copy bench to the six digits printed (schematic, commit 9774dfd against its
parent c1af80f). The loop-under-mismatch record in `doc/mismatch.md` was regenerated with this bench. It still
stopped on one sample of 200, now from a single draw whose bias cell turns the sinks off (failure note "The
replica turns the sinks off under mismatch").
