# The trim DAC bench read code 32 as 31 at one point

The crossings record of the repaired op-amp showed the trim DAC's mid-code step at -1.0 LSB at ff, 0.95 V, 70 C
(`trim_dac` bench, schematic), and moving the stand-in pair-source level from 0.55 V to 0.70 V did not change it.

Cause: the bench decodes each pin from the swept control voltage with `floor(v(code)/2^k)`. At that point the DC
sweep's value at code 32 sat a hair under 32, so every bit read code 31, and the trp currents at the two codes
matched to 2.4 pA. The DAC itself was not at fault: the filter's own `trim` bench, which sets the code as an exact
parameter, gave a mid-code DNL of -0.13 to +0.07 LSB in the 49 of its 56 runs that printed one in the
CI run of commit b9e7bd5 (the other 7 stopped in their filter transient).

Fix: the decode adds half a code before each floor. The bench then gives -0.0015 LSB at that point, a trp step of
18.45 to 18.60 nA over all 63 codes, and a constant trp + trn total (ngspice run of that point's deck by hand).
