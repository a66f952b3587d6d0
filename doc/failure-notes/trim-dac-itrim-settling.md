# Larger trim units slowed the trim current at power-up

Units of 5.5u/40u in place of 2u/16u (about seven times the area) brought the trim DAC's mid-code DNL from 0.083 to
0.032 LSB sigma over 20 samples at the ss and ff trim points, and every run within 0.082 LSB. The same DAC put
`startup` at 41.4 mV for SO1 at ss, 0.95 V, 0 C, against the 30 mV limit (4.5 mV before), and SO1's common mode
stayed 36 mV high until about 27 us (`signoff sim` of `trim` and `startup` on a copy of the configuration that read
the candidate netlist).

Cause: the units hang their gates on `itrim`, which the `XMu` diode charges from 0.375 uA. The gate capacitance grew
from 14 pF to 77 pF, so the DAC current reached 99% of its value 79 us after the supply started, against 15 us
before. SO1's first stage carries its tail plus the DAC's total, and its common mode moves about 25 mV for every
10% of missing DAC current. Even the 2u/16u units are at only 96% of their current at cycle 10.

Fix: the units are 1u/56u (56 um2), in moderate inversion, where the lower gm/I needs a quarter of the area for
the same match (0.032 LSB sigma, every run of 20 samples at the ss and ff trim points within 0.065 LSB). The `itrim`
diode is 16 fingers a quarter of the unit's length, fed 1.25 uA, so it adds little gate and gives the line a time
constant near 2 us. A start-up aid pulls `itrim` down through 100 kOhm while a 12-unit copy carries less than half
its current, because the line starts near VDD after power-up. The steering devices of bits 3 to 5 are wider and
shorter, so every unit sees the same drain voltage. `startup` then reads 4.47 mV for SO1 at ss, 0.95 V, 0 C, and
the supply at tt, 1.0 V rises from 96.7 uA to 97.8 uA.

Two trials on the way: a sense resistor in the diode's drain let the DAC current overshoot to 3.7 to 20 times its
final value at power-up, and an nMOS sink gated from `iref` in place of the 100 kOhm resistor left a node without a
DC path, which stopped one trim bench's operating point with a singular matrix.
