# A transient stopped again once the vbp mirror left iref

When `vbp` moved from the iref mirror to five driver fingers at `o1r` (failure note "Common mode spreads at fast
and hot once the drivers take most of the source current"), the `iref` node lost the gates of the old vbp mirror
device, 84 um2 of the 134 um2 on it. The next `make settle-trim-codes` run (schematic, commit dfe2afe) stopped
the settle deck at ss, 0.95 V, 0 C, code 63 at 70.54 us with "Timestep too small ... trouble with node iref". The
same deck, rerun by hand with the kit's `.spiceinit` beside it, stopped at the same time point.

Cause: the stop is the kind described in the failure note "Whole-filter transients stop with a time step too
small", where one failed Newton step after a clock edge takes the whole filter with it and ngspice names the first
node. A larger capacitor on `iref` had cured it once before, and the lost gate area had taken most of that node's
capacitance away.

Fix: `XCiref` grew from 20 um x 20 um to 32 um x 32 um (about 1.5 pF), which gives `iref` back more than the gate
capacitance it lost. The stopped deck, rerun by hand with only that change, ran past the stop to 76.9 us of its
77 us before it was ended to free the core. A deck that stops was picked for stopping, so one deck that runs through
shows little on its own; the `settle`, `startup`, `response` and `trim` transients of the CI run and of
`make cm-mismatch` on the final circuit are the wider test.
