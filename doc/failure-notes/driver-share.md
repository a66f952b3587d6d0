# Drivers took the whole source current at fast and hot

With 8u/1u drivers (eight fingers) the replica's drivers carried 55% of the source current at ss and 91 to 101%
at ff, 0.95 V to 1.3 V, 70 C (bias cell alone, DC, schematic). At ff, 1.3 V, 70 C `vbn` fell to 0 V, and the
20-cycle settle deck put the output common mode 120 to 275 mV below VDD/2.

Cause: the first-stage outputs, and so the drivers' gates, sit at the Vgs of long loads (L = 8 um), while the
drivers are short (L = 1 um). Their currents track poorly over corners, so the common-mode sinks were left with
nothing to control at ff and hot.

Fix: 4.4u/1u drivers (eight fingers of 0.55 um) carry 27 to 66% of the source current over the 12 points, and the
sinks carry the rest, which also speeds the common-mode loop.
