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

Fix (not made yet): inject in one copy of each fixture and run the AC analysis twice, once per injection, so that
both answers come from the same draws. Until then the margins and gains of the loop-under-mismatch record in
`doc/mismatch.md` come from mixed copies, and the run stays listed under `loop-mismatch` in `signoff/pending`.
