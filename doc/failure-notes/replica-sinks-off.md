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

Not mended. The replica's share of current is set by the first-stage replica (`XMpo`, `XMldo`, `XMlxo`) and the
two 0.55 um driver fingers of `XMdr`, whose mismatch is large for their area. A mend could give the replica
driver more area in the same finger geometry as the op-amp's drivers, or bound `vbn` from below, and must then be
run through `make loop-mismatch` and `make cm-mismatch`.
