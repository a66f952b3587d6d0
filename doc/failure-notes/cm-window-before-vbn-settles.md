# Common mode read before vbn had settled

With Cs and Cls grown from two to five units a side, the 7-cycle filter run at ss, 0.95 V, 0 C (schematic)
read SO2 and SO3 about 46 mV high over cycles 4 to 6, where the same run at ff, 1.3 V, 70 C read 16 mV.

Cause: before the first hold, the `cmfb` nodes of SO2 and SO3 sit well below `vbn`. The first holds share their
charge with `vbn`, which fell to -0.07 V, and the replica amplifier, with 0.5 uA of tail, lifts it by about
0.1 V a cycle against 1.2 pF on each held `cmfb`. `vbn` reached its level only in cycle 5, so cycles 4 to 6
still carried the start.

Fix: the group and coupling runs read cycles 7 to 9. The settle and startup benches judge from cycle 10, which
still leaves them four cycles of margin at ss, 0.95 V, 0 C.
