# First-stage outputs on adjacent tracks

The first drawn op-amp passed DRC and LVS, and its extraction left SO3 57.37 deg of differential phase margin at
ss, 1.3 V, 0 C (`signoff run signoff/so_opamp.toml`), from 62.76 deg on the schematic. That was inside the
specification's 55 deg but used more than half of the margin that `make margin-budget` had left for the layout.

Cause: the routing channels ordered their tracks by name, so o1n and o1p ran on adjacent Metal4 tracks in every
channel, and their Metal5 spines sat side by side next to outp's. The extraction gave 29.9 fF from o1p to o1n and
14.3 fF from o1n to outp. The second coupling takes the first stage's output to the opposite output, which moves in
phase with it, so it works against the Miller capacitor.

Fix: every channel leaves an empty track on both sides of o1p and o1n, and the spines of o1p, vss and o1n sit two
pitches apart, away from the outputs. The couplings fell to 7.0 fF and 6.0 fF, and the margin rose to 58.99 deg at
the same point.
