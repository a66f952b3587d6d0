# Wider drivers trade the phase margin against the turn-on common mode

To give the phase margin room for the extraction, the output drivers were widened from 4.4u/1u (eight fingers)
so that their gm raises the second pole under SO3's load, with the replica's `XMdr` kept at two of the op-amp's
fingers. Every width that meets 55 deg at the crossing of ss MOS with bcs passives put the output common mode
28 mV or more from VDD/2 100 ns after turn-on at ff, 1.3 V, 70 C, where the present op-amp has 24.5 mV, and
5.8u missed the specification's 30 mV there. The first attempt also slowed SO2's settling.

## Causes

SO2's settling: the nulling zero sits near SO2's unity-gain frequency, because SO2 runs at a lower feedback
factor than SO3. With a higher second pole the zero's lead alone shapes SO2's loop, which became overdamped
(85.6 to 91.8 deg at ss, 0.95 V), and the zero flattens the gain around the crossing, so the dominant closed-loop
pole falls under the unity-gain frequency. The settling tail at ss, 0.95 V, 0 C was a single exponential of about
48 ns. A shorter nulling resistor moves the zero up and restores SO2's speed.

Turn-on common mode: at turn-on the outputs come down from VDD on the drivers, whose gates hold the Miller charge
of the off phase while the first stage starts 10 to 40 ns late. Wider drivers pull harder and the common mode
undershoots. With 5.8u drivers SO1's common mode at ff, 1.3 V, 70 C was +26.6 mV at 20 ns, -30.2 mV at 100 ns
and -16.4 mV at 300 ns into the phase. The worst figure grows with the width (24.5, 25.3, 28.0 and 30.2 mV for
4.4u, 5.0u, 5.5u and 5.8u), and 8% more source current, which gives the sinks back part of their share, moved it
only from 30.2 to 29.5 mV.

## Attempts

Each was run on a copy of the netlists with the `loop` bench at the ss and ff points and at both passive
crossings (1.1 V, 27 C), and the `settle` bench at the points named. The driver share is the drivers' part of
the source current in the loop bench's operating point at ff, 1.3 V, 70 C. All figures are from the schematic.

| Attempt | Drivers | Rz | SO3 PM at ss MOS, bcs (deg) | Least PM at ss and ff (deg) | SO2 settling at ss, 0.95 V, 0 C and 70 C (ns) | Common mode at ff, 1.3 V, 70 C (mV) | Driver share |
|---|---|---|---|---|---|---|---|
| present | 4.4u | 35 kOhm | 51.9 | 59.0 | 326.7 and 269.9 | 24.5 | 65% |
| A | 5.5u | 35 kOhm | 57.8 | 63.3 | 353.4 and 357.3 | not run | 79% |
| B | 5.5u | 30 kOhm | 55.1 | 62.3 | 322.2 and not run | 28.0 | 79% |
| C | 6.2u | 35 kOhm | 60.9 | 64.1 | not run | not run | 87% |
| E | 6.2u | 30 kOhm | 58.4 | 65.4 | 335.2 and 341.2 | not run | 87% |
| F | 5.5u | 32 kOhm | 56.3 | 63.2 | not run | not run | 79% |
| H | 6.2u | 27 kOhm | 56.7 | 64.0 | not run | not run | 87% |
| G | 5.8u | 30 kOhm | 56.6 | 63.7 | 328.3 and 329.6 | 30.2, missed | 82% |
| I | as G, sources 43.2u | 30 kOhm | not run | not run | not run | 29.5 | not run |
| K | 5.0u | 32 kOhm | 52.5 | 59.7 | not run | 25.3 | not run |

Attempt G was also run through the loop bench at tt (64.9 deg or more, so 63.7 to 76.6 deg over the 12 points,
and 72.5 deg at ff MOS with wcs passives) and through the settle bench at ss, 1.3 V (274.3 and 318.6 ns, 22.2 and
24.1 mV) and at the four ff points (229.8 to 254.2 ns, 19.6 to 30.2 mV). Its tt settle points were not run.

## Status

Mended. The turn-on transient was the `vbp` line recovering from each clock edge, not the drivers themselves
(record "Output common mode"). With the three-finger `vbp` diode and five-unit Cs and Cls, 5.8u drivers left the
common mode 11.7 mV from VDD/2 at ff, 1.3 V, 70 C. The op-amp now takes 6.2u drivers with 31 kOhm nulling
resistors, and the limit on the width moved to the sinks' share of the source current at ff, 1.3 V, 70 C (failure
note "Phase margin at slow transistors and fast passives").
