# Whole-filter transients stop with a time step too small

The CI run of commit b9e7bd5 (schematic, sign-off options `reltol=5e-4 abstol=1e-11 vntol=1e-5 method=gear
rshunt=1e11`) stopped 18 of its 45 transients with "Timestep too small": 7 of 13 `response` runs, 4 of 12
`settle` runs and 7 of 20 `trim` transients. Every stop lies 1 to 41 ns after a clock edge. The node that the
message names (`iref`, `clk`, once `t0`) is not where the trouble is.

## What was found

These runs were made outside CI with ngspice, on copies of the CI run's decks (the deck, its `cells.spice` and
the kit's `.spiceinit` with one thread); the copies and scripts are not kept in the project.

- ngspice is deterministic here: the `settle` deck at tt, 1.3 V, 70 C stops at 15.0185 us every time, so one deck
  can be studied and changed one thing at a time.
- With `set ngdebug`, ngspice reports NaN node voltages in the Newton iterations of the operating point, and the
  kit's `r3_cmc` resistor model warns that a terminal voltage passed its `vmax` of 9.9e9 V in SO2's and SO3's
  trim resistors. The iterations of the operating point reach such voltages on the nodes that float in DC while
  an op-amp is off. The operating point still converges by gmin stepping.
- The named node is the first free node in ngspice's node order (`iref` and `clk` are among the first nodes of
  the deck). ngspice's convergence test reports the first node that fails, so a failure everywhere names `iref`.
- A zero-current Verilog-A probe, compiled with OpenVAF and placed on every node of every cell, printed each
  Newton iterate above 2 V without moving the solution (the `response` deck at ss, 1.3 V, 0 C with default
  `abstol` and `vntol` stopped at 3.01692 us with and without the probes). Iterates of 2 to 50 V are common at
  every edge and recover. They come most often from the clock generator's series-stack nodes (`req2_m`, `lq_m`,
  `lqb_m`, `or2_m`, `clr_m`), the `ph2d` latch, each op-amp's `ond` and `hold`, and the trim nodes of SO2 and SO3,
  which connect only to their trim switches. In the failing step, the attempt at 3.01718 us saw the `ph2d`
  latch's stack node `lq_m` iterate above VDD; in the retry at 3.01701 us, with a time step cut by 8, the probes saw
  every node of the filter tens to tens of thousands of volts off from the first evaluations on, and every later
  retry down to a 1.25e-20 s step failed.
- The kit's MOS (PSP 103) and resistor (`r3_cmc`) models run as OSDI devices. ngspice's OSDI loader evaluates every
  device at the last Newton iterate (`CKTrhsOld`), also in the first iteration after a rejected step, where
  ngspice's own devices predict their voltages from the stored states of accepted time points; the kit's PSP 103
  Verilog-A source has no `$limit` calls. So after one failed attempt every retry can start from the failed
  iterate, which fits the collapse of the step seen here. This was read in ngspice's public source (the OSDI loader, the
  Newton loop and the transient loop); it was not traced in a debug build.

## Attempts

The 18 stopped decks of that CI run were rerun to their end, each with one change to the sign-off options or the
netlist. Attempt 1 ran eight decks at once; attempts 2 and 3 ran side by side, four decks each; attempt 4 ran
beside a fifth setting (`reltol=5e-4 chgtol=1e-17`) that was stopped before any deck finished.

| Attempt | Change | Decks stopped of 18 | Time per deck |
|---|---|---|---|
| 1 | junction areas of the slow delay-chain devices set to zero (a diagnostic, not a design) | 5 | `response` 394 to 465 s, `settle` 251 to 307 s |
| 2 | default `abstol` and `vntol` (`reltol=5e-4` alone) | 9 | `response` 436 to 465 s, `settle` 261 s, `trim` 149 to 163 s |
| 3 | `reltol=2e-4` | 4 | `response` 509 to 627 s, `settle` 324 to 361 s, `trim` 187 to 199 s (1.2 to 1.3 times attempt 2) |
| 4 | `chgtol=1e-16` | not finished; stopped after the first deck | `response` 875 s (2.0 times attempt 2) |
| 5 | the clock generator's `ph2d` NOR latch taken out; `ph2d` is `fb1` inverted (a design change, below) | 0 | `response` 432 to 532 s, `settle` 257 to 295 s, `trim` 141 to 168 s |

`itl4=30` and `itl4=100` did not move the stop of the `response` deck at ss, 1.3 V, 0 C (3.01692 us), and earlier
`itl4=100`, `rshunt=1e9` and `xmu` had not moved others (the note "Simulator settings", section "Decision"). The first attempt is
answered: the slow delay chains' first stages swing 0.4 to 0.5 V beyond the rails when a fast edge drives their
large gates, but taking their junctions away did not end the stops. Since the stopped decks were picked for having
stopped, a setting that leaves a few of them stopped is no better than chance at the CI's rate of 40% (7 of 18).
Attempt 3 stopped fewer, which is not yet shown to hold over a whole run. Attempt 5 ran the 11 `response` and
`settle` decks eight at once and then the 7 `trim` decks six at once, each to its end.

## Cause

Most stops lie 15 to 25 ns after a phase starts (x.02 us after ph1 rises, x.515 us after ph2 rises), which is where
the `ph2d` latch flips: it was cleared by `NOR(ph1b, ph1_d3)` once ph1 had been high for three slow inverters, and
set by `req2`. A latch that flips passes through a point where its loop gain is above one and its Jacobian nearly
singular, so a Newton step there can throw its nodes, and its series-stack node `lq_m`, far off; this is the
attempt that the probes saw fail first. With the kit's models, whose retries start from the failed iterate, that
one failure then took the whole filter with it.

## Fix

The latch was not needed. `fb1`, the last stage of the delay line from ph1 back to `req2`, is low from one delay
line after ph1 falls to one delay line after the next ph1 rises, and its fall is what lets `req2` rise. Its
complement therefore rises with the request for ph2 and falls only once ph1 is established, which is what the
latch made. `ph2d` is now `fb1` through the three driver stages, and the latch's twelve devices and its three
stack nodes are gone. In the clkgen bench (schematic, the four points of ff at 0.95 and 1.3 V, 0 and 70 C, run on
a scratch copy beside the same run of the latch) `ph2d` falls 4.7 to 8.3 ns after ph1 rises, where the latch gave
3.5 to 6.1 ns, and rises 0.3 to 0.5 ns before ph2 (0.1 to 0.6 ns); dead times, early phases and phase widths moved
by 0.2 ns or less. At ss, 0.95 V, 0 C, its slowest point, `ph2d` falls 9.7 ns after ph1 rises and rises 0.9 ns
before ph2, inside the dead time, while every switch on its plates' far nodes is open. The 18 decks then all ran to their end
(attempt 5).

## Status

Fixed in the circuit. The clean-clone CI run of commit bbc6db3 ran every transient to its end: 13 `response`, 12
`settle`, 12 `startup` and 1 `supply` run and the 20 `trim` transients. The sign-off options are unchanged. The clock
generator's other series stacks and the trim nodes of SO2 and SO3 are as they were: their Newton excursions
recovered in every run seen here.
