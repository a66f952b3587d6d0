# Four-finger vbp diode over the supply share

The `vbp` diode in four source fingers (7 uA) took the common-mode tail at ff, 1.3 V, 70 C from -23 to +22 mV at
100 ns after turn-on down to -1 to +7 mV (10-cycle filter run, schematic), but the supply bench then read
87.3 uA at tt, 1.0 V, over the 86 uA left beside the phase-margin work inside 90 uA.

Cause: the bias mirrors run about 16% over their fingers' nominal share at tt, so the three extra fingers cost
6.1 uA instead of 5.25 uA.

Fix: three fingers (5.25 uA nominal). The same run read -4 to +8 mV at 100 ns, and the supply bench 85.4 uA.
