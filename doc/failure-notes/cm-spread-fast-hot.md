# Common mode spreads at fast and hot once the drivers take most of the source current

`make cm-mismatch` on the final circuit of commit 4bbb3f6 (20 seeds, 420001 to 420020, schematic) met the
specification's 30 mV at ss, 0.95 V, 0 C in every `settle` and `startup` run (worst 16.3 mV and 18.0 mV). At ff,
1.3 V, 70 C `settle` read up to 59.7 mV (seed 420003) and `startup` up to 58.9 mV, and 6 of the 20 draws went
over 30 mV, where the same circuit without mismatch reads 11.8 mV.

Cause: the three op-amps move together. Over the 20 draws each op-amp's common mode at its phase ends has a sigma
of 15 to 19 mV, and the mean of the three has 15.8 mV, so nearly all of it comes from the one bias cell that sets
`vbn`. The 6.2u drivers, taken for the phase margin (failure note "Phase margin at slow transistors and fast
passives"), leave the replica's sink about 13% of the replica's source current at ff, 1.3 V, 70 C (0.58 uA of
4.56 uA, nominal). A few percent of mismatch between the replica's two driver fingers and its source then is a
large part of the sink's current, and `vbn`, which the sinks follow in weak inversion, moves by tens of mV. With the
4.4u drivers of the earlier op-amp the sinks carried about a third of the source current (failure note "Drivers
took the whole source current at fast and hot"), and its 10-seed run of the phase-end common mode had 13 to 18 mV
of sigma at ff, 1.3 V, 70 C, worst 29.5 mV.

## Attempts

| Attempt | Circuit | Seeds | Worst at ss, 0.95 V, 0 C (mV) | Worst at ff, 1.3 V, 70 C (mV) | SO1 phase-end sigma, ss and ff (mV) | Run |
|---|---|---|---|---|---|---|
| 1 | S1's group fixes, 6.2u drivers, `vbp` mirrored from `iref` (commit 4bbb3f6) | 20 | 18.0 | 59.7 | 6.25 and 18.58 | `make cm-mismatch`, the record before this one |
| 2 | `vbp` from five driver fingers at the first-stage replica's level, quarter-size output-stage replica | 8 | not kept apart | not kept apart | not kept | a trial of `settle` and `startup` with eight seeds, runs not kept |
| 3 | as 2 with a half-size output-stage replica (commit dfe2afe, the final circuit) | 20 | 23.5 | 24.7 | 9.15 and 7.03 | `make cm-mismatch` (`doc/mismatch.md`) |

Attempt 2's worst run over both points read 24.6 mV; which point it came from was not kept. Attempt 3 was first
tried on seeds 420001 to 420008 (worst 18.3 mV at ss and 20.6 mV at ff, not kept), then run in full. All figures
come from the schematic.

## Fix

`vbp` now comes from five driver fingers whose gates sit at the first-stage replica's level, into three source
fingers, so the sources carry 5/3 of the drivers' current at every corner and the sinks keep 41 to 46% of it
(the bias cell's replica, nominal). The output-stage replica is half the op-amp's output stage, so its sink
carries twice the current against the same mismatch. `vcmi` moved to 1.5 uA in 133 kOhm to keep the supply
under 90 uA at tt, 1.0 V.

## Status

Mended for the worst draw: every run of `make cm-mismatch` on the final circuit is within 30 mV, 24.7 mV at
worst (seed 420011 at ff, 1.3 V, 70 C, SO1), and SO1's phase-end sigma at ff, 1.3 V, 70 C fell from 18.6 to
7.0 mV. At ss, 0.95 V, 0 C it grew from 6.3 to 9.2 mV. The group run (`make cm-groups`, 4 seeds) shows larger
`vbt`, `vbt1` and first-stage-replica terms than before. `vbp` now follows the first-stage replica, which is a
likely path for them; it was not run on its own.

Not met: the aim that the nominal figure at 100 ns leave room for three sigma of the level. SO1's nominal plus
three sigma of its phase-end level is 36.7 mV at ss, 0.95 V, 0 C and 31.0 mV at ff, 1.3 V, 70 C. It stays
listed under `cm-mismatch` in `signoff/pending` with these three attempts. The output-stage replica leads the
group run (4.1 to 4.4 mV at ss, 0.95 V, 0 C), so a larger replica, whose devices sit in the undrawn bias cell,
is the next candidate.
