# Phase margin at slow transistors and fast passives

The crossings run (`make crossings`, `doc/crossings.md`, schematic, commit 07928cf with the trim DAC bench's code
fix) gave SO3 a differential phase margin of 51.9 deg at ss MOS with bcs resistors and capacitors, 1.1 V, 27 C,
against the specification's 55 deg. At the specification's ss points, which take wcs passives, the loop bench gives
59.0 deg or more (CI run of b9e7bd5, whose op-amp is this one).

Cause: the bcs passives make the 35 kOhm `rppd` nulling resistor and the 0.67 pF Miller capacitor both smaller, so
the nulling zero moves up, away from the second pole, while the slow drivers hold that pole low. SO3's loop has
the least margin of the three at every point run.

## Attempts

Each was run on a scratch copy of the tree with the `loop` bench (`signoff sim`), one corner at a time, and the
`settle` bench at ss, 0.95 V, 70 C, where the loop is slowest. The unchanged circuit there settles in 269.9 ns
(SO2 267 ns), and 326.7 ns at 0 C.

| Attempt | Change | PM at ss MOS, bcs (deg) | PM at ff MOS, wcs (deg) | Least PM at ff, 0.95 and 1.3 V, 0 and 70 C (deg) | Settling at ss, 0.95 V, 70 C |
|---|---|---|---|---|---|
| 1 | Rz 40 kOhm (`l=155u`) | 54.3, missed | 66.5 | not run | not run |
| 2 | Rz 45 kOhm (`l=175u`) | 56.2 | 62.7 | 57.7 at 1.3 V, 0 C | SO2 387 ns, and 389 ns at 0 C (327 ns unchanged), met with 3% left |
| 3 | Cc 10 units, Rz 40 kOhm | 58.1 | 69.7 | 63.7 at 1.3 V, 0 C | SO2 410 ns, missed |
| 4 | Cc 10 units, Rz 45 kOhm | 60.0 | 65.0 | 60.6 at 1.3 V, 0 C | SO2 449 ns, missed |

This fits a slow pole-zero doublet from the larger zero time constant, which SO2 settles through (the doublet was
not traced), so the attempts that meet the margin move the settling row over or to the edge of its limit. Attempt 2 meets
both rows at the points run, by 1.2 deg and 3%; it was not taken, since it trades the margin of one row for the
other's and was not run at the other points.

## Status

Not mended. Raising the second pole through wider drivers met the margin, but put the turn-on common mode 28 mV
or more from VDD/2 at ff, 1.3 V, 70 C, against 24.5 mV now and the limit of 30 mV (failure note "Wider drivers trade the phase margin against the turn-on common
mode"). The op-amp keeps 9 Miller units and 35 kOhm, and the case stays listed under `crossings` in
`signoff/pending`.
