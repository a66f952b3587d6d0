# First-stage sinks kicked their bias line and left the common mode on a current difference

The first repair of the op-amp gave each first-stage branch a long sink (2u/24u, two fingers) on a new bias line
`vbl`, carrying 1.7 of the branch's 2.3 uA, so that the diode and cross devices carried only the rest at low gm.
All loads sat on one source switch that opened while off. In a 20-cycle settle deck at tt, 1.1 V, 27 C
(schematic) `vbl` moved by 0.1 V at every edge and the replica's `o1r` by up to 0.27 V, and the output common
mode drifted 110 mV from VDD/2 within each phase.

Cause: the switched source moved by about 0.58 V while off and coupled into `vbl` through the sinks' 1 pF of gate
capacitance. The first-stage common mode also rested on the 0.6 uA left between the tail and the sinks, and the
drivers, in weak inversion, turned any error there into several uA at the outputs.

Fix: the diode and cross devices carry the whole branch (3u/8u and 2.7u/8u, 46 um2 a side) behind drain switches,
and no device's source moves while off.
