# Wider drivers alone slowed SO2's settling

To give the phase margin room for the extraction, the output drivers were widened from 4.4u/1u (eight fingers)
to 5.5u/1u with the 35 kOhm nulling resistors kept. The loop bench (schematic) then gave SO3 57.8 deg at ss MOS
with bcs passives, 1.1 V, 27 C (51.9 before) and 63.3 deg or more at the ss and ff points, but the settle bench
put SO2 at 353.4 ns at ss, 0.95 V, 0 C (326.7 ns before) and 357.3 ns at 70 C (269.9 ns before).

Cause: the nulling zero sits near SO2's unity-gain frequency, because SO2 runs at a lower feedback factor than
SO3. A higher second pole leaves the zero's lead alone to shape SO2's loop, which became overdamped (85.6 to
91.8 deg at ss, 0.95 V), and the zero flattens the gain around the crossing, so the dominant closed-loop pole
falls under the unity-gain frequency. The settling tail at ss, 0.95 V, 0 C was a single exponential of about
48 ns. A shorter resistor moves the zero up and restores SO2's speed, and the wider driver pays back SO3's
margin.

## Attempts

Each was run on a copy of the netlists with the `loop` bench at the ss and ff points and at both passive
crossings (1.1 V, 27 C), and the `settle` bench at ss, 0.95 V. The driver share is the drivers' part of the
source current in the loop bench's operating point at ff, 1.3 V, 70 C (65% with 4.4u).

| Attempt | Drivers | Rz | SO3 PM at ss MOS, bcs (deg) | Least PM at ss and ff (deg) | SO2 settling at ss, 0.95 V, 0 C and 70 C (ns) | Driver share at ff, 1.3 V, 70 C |
|---|---|---|---|---|---|---|
| A | 5.5u | 35 kOhm | 57.8 | 63.3 | 353.4 and 357.3 | 79% |
| B | 5.5u | 30 kOhm | 55.1 | 62.3 | 322.2 and not run | 79% |
| C | 6.2u | 35 kOhm | 60.9 | 64.1 | not run | 87% |
| F | 5.5u | 32 kOhm | 56.3 | 63.2 | not run | 79% |
| E | 6.2u | 30 kOhm | 58.4 | 65.4 | 335.2 and 341.2 | 87% |
| H | 6.2u | 27 kOhm | 56.7 | 64.0 | not run | 87% |
| G | 5.8u | 30 kOhm | 56.6 | 63.7 | 328.3 and 329.6 | 82% |

Attempt A failed on settling. B met every target at the points run but left 0.1 deg at the crossing. E has the
most margin, but its drivers take 87% of the source current at ff, 1.3 V, 70 C, close to the 91 to 101% that
once left the sinks nothing to control (failure note "Drivers took the whole source current at fast and hot").

Fix: attempt G, 5.8u/1u drivers (eight fingers of 0.725 um, the replica's `XMdr` two of them) and 30 kOhm nulling
resistors (`l=115u`). Its figures at every point are in the review of the phase margin (design review, finding
S4) and in the layout budget record.
