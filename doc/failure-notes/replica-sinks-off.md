# The replica turns the sinks off under mismatch

With one copy of each op-amp's setup (failure note "The loop bench combines four differently mismatched copies
under mismatch"), the loop runs under mismatch at ss, 0.95 V, 0 C still stopped on one sample of 20 in the pilot
(seed 430004) and one of 200 in the main run (seed 440189) of `make loop-mismatch` (schematic, commit 14ac973).
In both, SO2's common-mode loop gain at 1 kHz was 0.0005 and 0.016, while SO2's differential loop and both loops
of SO1 and SO3 were normal.

Cause: every op-amp setup of the loop bench has its own bias cell, and in SO2's copy of sample 440189 the
first-stage replica put `o1r` at 0.460 V against 0.391 V and 0.375 V in the other two copies (operating point of
that sample's deck). The replica's two driver fingers then carried the whole replica source current (3.88 uA of
3.88 uA), the replica amplifier pulled `vbn` to ground to turn the replica sink off, and the op-amp's sinks carried
2.6 nA. The op-amp's common mode then has no control. In the filter one bias cell serves all three op-amps, so
such a draw would leave every op-amp without common-mode control. Three bias copies a sample over 220 samples put
the rate near 0.3% at ss, 0.95 V, 0 C.

The failure note "The loop bench combines four differently mismatched copies under mismatch" had found the same
state (`cmfb` at 0.5 uV in one copy) and put it down to the bench. The bench did mix copies, but the state
itself belongs to one draw of the bias cell.

Mend: the first-stage replica's load switch `XMlso` (2u/0.13u, gate at VDD) dropped about 80 mV at ss, 0.95 V,
0 C, where its overdrive is small, and its threshold mismatch moved `o1r` with it. In the failing draw of a
100-draw `bias_op` run (seed 460002, ss, 0.95 V, 0 C, with 6.6u drivers) `o1r` sat at 0.447 V over 0.364 V on the
load. Two fingers of 2u in the replica and in the op-amp's own load switches halve the drop and took `vbn` from
0.325 V mean, 41 mV sigma, one draw at 0 V, to 0.348 V mean, 3.9 mV sigma, lowest 0.338 V over the same 100 draws
(schematic). Four fingers gave 3.5 mV sigma but cost SO3 1.7 deg of phase margin at ss MOS with bcs passives.
`make loop-mismatch` and `make cm-mismatch` were run again on the mended circuit (`doc/mismatch.md`).
