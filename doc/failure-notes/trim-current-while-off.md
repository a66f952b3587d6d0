# SO1's trim current reached the floating first-stage outputs

After the tail was steered into the loads while off, the 20-cycle settle deck at ss, 0.95 V, 70 C (schematic) still
gave SO1 a common-mode error of 200 to 330 mV 100 ns after turn-on, where SO2 and SO3 stayed under 25 mV.

Cause: the trim DAC feeds about 1 uA into SO1's pair sources in every phase. With the tail steered away and the
pair's sources floating, that current ran through the pair into the floating first-stage outputs and charged them
by about 0.5 pC per off phase. Tying the pair's sources to the loads instead let the pair conduct in reverse from
the outputs (0.7 V) into its sources (0.38 V) with its gates between.

Fix: the trim current goes to the pair's sources through switches while on and to the loads while off, like the
tail, and the pair's sources float while off.
