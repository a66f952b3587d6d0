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

Status: not mended, and listed under `cm-mismatch` in `signoff/pending`. The replica's sink share at ff and hot,
not the phase margin alone, now bounds the driver width. Candidate mends, none run yet: a larger replica output
stage (more driver and source fingers, about 2 uA for each source finger at tt, against the 4.3 uA left under 90 uA),
drivers and loads whose currents track over corners (the drivers are 1 um long against the loads' 8 um), or a
second pole raised by less driver current, so that the sinks keep a third of the source current at ff, 1.3 V, 70 C.
