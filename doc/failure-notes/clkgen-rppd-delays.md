# Clock generator with rppd delays stops the filter transient

A clock generator of 44 MOS, in which each four-inverter delay line became an rppd resistor into a MIM capacitor
read by one small inverter, met every timing limit of the `clkgen` testbench at the 12 points and the four
crossings and cut a short filter transient's CPU by 19%. In the filter it stopped four of 30 trim transients (tt,
1.1 V, 27 C, seeds with only the capacitors' or only the op-amps' mismatch) with "Timestep too small ... trouble
with node iref", each 6 to 15 ns after a rising clock edge, at 4.5 us to 24.5 us.

The same decks ran to the end with the 90-MOS clock generator, and the failing deck also ran with ideal resistors
in place of the three delay resistors. A larger `iref` capacitor (45 um square from 32 um) only moved the stop by
one cycle. The cause inside the resistor's model was not found.

Fix: the 90-MOS clock generator stays. Its cost is in the CPU table of the README. Decks run by hand in copies of
the trim deck, not kept.
