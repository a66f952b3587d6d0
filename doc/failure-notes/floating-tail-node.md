# Floating pair sources rose above VDD at turn-off

Whole-filter runs of the repaired op-amp stopped with a time step too small on `iref` (once on `t0`) 12 to 37 ns
after clock edges, in 12 of 49 bench runs at `reltol=1e-3` and 3 of 16 at `reltol=5e-4` (schematic). In the
startup deck at ss, 0.95 V, 0 C the pair's source node of SO1 reached 1.2 V on the ph1 fall.

Cause: while an op-amp is off its tail runs into the loads, so the pair's sources and well (`tsrc`) float. At
turn-off the outputs rail to VDD, the virtual grounds follow them up through Cint by about VDD/2, and the pair's
gate capacitance pulls the floating sources up with them, 0.25 V above VDD and into the drain junction of the tail
switch. The junction turning on at every edge made the transient stiff.

Fix: a 0.29 pF capacitor from `tsrc` to VSS holds the rise under VDD, and the sign-off options add
`abstol=1e-11 vntol=1e-5` to `reltol=5e-4`.

Still open: the CI run of commit 2d82ce0 (with the capacitor and these options) stopped 18 of its 45 transients
the same way, on `iref` and on `clk`, 12 to 40 ns after a clock edge, which is where the first stages turn on. The
rise of the floating sources was one cause, not the only one.
The search that followed is in the failure note "Whole-filter transients stop with a time step too small".
