# Bias replicas

The bias cell copies parts of the op-amp to set its levels. The first-stage replica (`XMpo`, `XMlso`, `XMldo`,
`XMlxo`) gives `o1r`, the level at which the drivers' gates sit in use. The output-stage replica (`XMpr`, `XMdr`,
`XMkr`, `XMswr`) and its amplifier set `vbn`, the level that `cmfb` is held at while an op-amp is off. `vbp` comes
from five driver fingers at `o1r`. The output common mode of all three op-amps lands where their sinks need the
held level, so each replica device must carry the current per micron of the device it copies. That holds only for
equal finger width and length, because the kit's models see the finger width.

Every replica device keeps the finger width and length of the op-amp device it copies. Its number of fingers sets
its share of that device's current.

| Role | Bias device | Op-amp device | Replica finger | Op-amp finger | Fingers |
|---|---|---|---|---|---|
| vbt diode, two tail fingers | `XMpt` | `XMtail` | 2 um x 2 um | 2 um x 2 um | 2 of 8 |
| vbt1 diode, two tail fingers | `XMpt1` | `XMtail` | 2 um x 2 um | 2 um x 2 um | 2 of 8 |
| first-stage replica, one side's half of the tail | `XMpo` | `XMtail` | 2 um x 2 um | 2 um x 2 um | 4 of 8 |
| first-stage replica, load switch | `XMlso` | `XMlsp` | 2 um x 0.13 um | 2 um x 0.13 um | 2 of 2 |
| first-stage replica, diode load | `XMldo` | `XMldp` | 1.5 um x 8 um | 1.5 um x 8 um | 2 of 2 |
| first-stage replica, cross load | `XMlxo` | `XMlxp` | 1.35 um x 8 um | 1.35 um x 8 um | 2 of 2 |
| vbp, five driver fingers | `XMn3` | `XMdrp` | 0.775 um x 1 um | 0.775 um x 1 um | 5 of 8 |
| vbp, source switch | `XMn3s` | `XMswp` | 1.25 um x 0.13 um | 1.25 um x 0.13 um | 5 of 8 |
| vbp diode, three source fingers | `XMpp` | `XMsrcp` | 5 um x 1 um | 5 um x 1 um | 3 of 8 |
| output-stage replica, source | `XMpr` | `XMsrcp` | 5 um x 1 um | 5 um x 1 um | 4 of 8 |
| output-stage replica, driver | `XMdr` | `XMdrp` | 0.775 um x 1 um | 0.775 um x 1 um | 4 of 8 |
| output-stage replica, sink | `XMkr` | `XMkp` | 1.5 um x 1 um | 1.5 um x 1 um | 4 of 8 |
| output-stage replica, source switch | `XMswr` | `XMswp` | 1.25 um x 0.13 um | 1.25 um x 0.13 um | 4 of 8 |

The unit test `tests/test_replica.py` reads both netlists and fails when a row of this table no longer holds.
`make extract` stops when a drawn device's finger width, length or finger count differs from its schematic device
(`tools/merge_fingers.py`), so the schematic, and with it the replica, describes the devices as drawn.

The loads were the one exception until the replica took two fingers. The layout draws each load as two half-width
fingers for its common centroid, while the schematic and the replica had one full-width finger, and LVS, which sums
parallel widths, matched them. On the extraction SO1's common mode then sat 26 mV under VDD/2 at ss, 0.95 V, 0 C
(failure note "Turn-on delay stretched by the drawn wiring").
