# Replica output at vbn put the outputs 0.2 V low

With drivers and sinks drawn from the op-amp's own fingers (ratio 1 to 4) and a diode-connected replica sink, the
op-amp's outputs settled at 0.27 V instead of VDD/2 in a DC operating point at tt, 1.1 V, 27 C with `cmfb` held
at `vbn` (schematic).

Cause: a diode-connected replica holds its output at `vbn`, about 0.3 V, where the op-amp's outputs sit at VDD/2.
At L = 1 um the drivers' drain-induced lowering is large, so the replica balances at its own drain voltage and the
op-amp, matched to it, balances there too.

Fix: an amplifier in the bias cell sets `vbn` so that the replica's output sits at VDD/2, taken from two equal pMOS
diodes in series, each with its well on its own source.
