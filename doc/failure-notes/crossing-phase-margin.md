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

## Attempts after the common-mode repair

The common-mode repair (five-unit Cs and Cls, 12 um sinks and a three-finger `vbp` diode, record "Output common mode")
loads each output with more capacitance and took SO3's margin at ss MOS with bcs passives to 50.8 deg, and the
least margin at the 12 points to 57.7 deg. It also shortened the turn-on transient, so wider drivers no longer pull
the common mode off (5.8u drivers with 30 kOhm: 11.7 mV at ff, 1.3 V, 70 C, against 30.2 mV before). Each attempt
below was run on a scratch copy with the `loop` bench at the crossing (1.1 V, 27 C), the `settle` bench at ss,
0.95 V, 0 C for SO2's settling, and the `bias_op` deck at ff, 1.3 V, 70 C for `vbn`, where the drivers take most of
the source current. All figures are from the schematic.

| Drivers | Rz | SO3 PM at ss MOS, bcs (deg) | SO2 settling at ss, 0.95 V, 0 C (ns) | `vbn` at ff, 1.3 V, 70 C (V) |
|---|---|---|---|---|
| 4.4u | 35 kOhm | 50.8 | 313 to 330 (four points) | 0.186 |
| 5.8u | 30 kOhm | 55.0 | not run | 0.152 |
| 6.2u | 30 kOhm | 56.7 | 335.2 | 0.137 |
| 6.2u | 32 kOhm | 58.0 | not run | 0.137 |
| 6.2u | 35 kOhm | 59.2 | 367.0 | 0.137 |
| 6.4u | 31 kOhm | 58.2 | 346.6 | not run |
| 6.6u | 30 kOhm | 58.3 | 341.7 | 0.114 |
| 6.6u | 35 kOhm | 60.7 | 372.6 | 0.114 |
| 7.5u | 35 kOhm | 63.7 | 382.5 | 0.005, sinks off |

At 7.5u the replica's drivers took the whole source current, `vbn` fell to 5 mV and `settle` read 126 mV of
common-mode error at ff, 1.3 V, 70 C. A nulling resistor above about 31 kOhm puts SO2 past 360 ns. Over 100 bias
draws at ff, 1.3 V, 70 C (seeds 460001 to 460100) the lowest `vbn` was 0.043 V with 6.6u drivers and 0.102 V with
6.2u. Widening the load switches to two fingers of 2u (failure note "The replica turns the sinks off under
mismatch") cost SO3 about 1 deg at the crossing.

## Status

Mended by raising the second pole. The drivers are 6.2u (eight fingers) and the nulling resistors 31 kOhm
(`l=120u`). With the two-finger load switches SO3 has 56.4 deg at ss MOS with bcs passives and the filter 70.7
deg at ff MOS with wcs passives, and the `loop` bench gives 63.3 to 68.6 deg at the 12 points. The margin the
layout may take is recorded by `make margin-budget` (`doc/layout-budget.md`).
