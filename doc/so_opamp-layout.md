# so_opamp layout

The switched op-amp is drawn by `layout/so_opamp.py`, a `klayout.db` script that places the kit's PCells one at a
time and wires them. `make layout` writes `build/layout/so_opamp.gds`, which is never committed. The cell measures
159.7 um by 211.8 um (33 828 um2, the `so_opamp.area_um2` figure of `signoff run signoff/so_opamp.toml` in the CI run of
commit 01ac69b).

![so_opamp layout](so_opamp_layout.png)

The plot is drawn from the GDS by `tools/plot_layout.py`.

## Floorplan

The transistors sit in ten rows in the lower left, inside three tie rings:

| Rows, bottom to top | Well | Ring |
|---|---|---|
| source switches, sinks, drivers, loads (two rows), load switches with the hold switch and the nMOS half of the turn-on logic | substrate | p+ ring on `vss` |
| pMOS half of the turn-on logic, tail with its steering switches, output sources | NWell | n+ ring on `vdd` |
| input pair with its dummies | own NWell | n+ ring on `tsrc` |

The row of load switches and nMOS logic is drawn upside down, with its gates on top, so that the two halves of
each logic gate meet in the channel between the wells and the delay nodes never leave it.

Every transistor has its gate fingers joined by a poly bar on one side, its even diffusion strips by a Metal1 bar on the
other and its odd strips by a Metal2 bar across its middle. Each terminal rises on Metal3 into the routing channel next
to the row, where every net has its own Metal4 track. The tracks of a channel are ordered so that nets of the row
below take the lower tracks and nets of the row above the upper ones, so risers from the two rows never cross. A net
that spans more than one channel is joined by a vertical Metal5 spine right of the rows. The script refuses to write
a layout in which two risers of different nets come closer than the Metal3 spacing.

The nulling and trim resistors (rppd, folded in four and in two) and the MIM capacitor array sit above the rows, so
that their Metal4 stubs to the spines never share a height with a channel track. The array holds one row per
capacitor group, each row one Metal5 bottom plate under a TopMetal1 strap that joins the units' top plates. Its pins
are at the left end of each row. The tail-node capacitor (14 um by 14 um) is the top row.

## Area

The cell measures 33,828 um2, of which the transistors, resistors and MIM capacitors take about 8,000 um2. The
resistors and the capacitor array sit above the ten rows, so that their Metal4 stubs never share a height with a
channel track, and every net reaches them on a long Metal5 spine. That floorplan was chosen to keep the routing
simple and the quiet nets apart, not for area. It meets every row, and a compact floorplan is later work.

## Matching

| Devices | Arrangement |
|---|---|
| input pair (two 20u/1.5u halves a side) | common centroid A B B A in one row, with a 10u/1.5u dummy at each end whose terminals all sit on `tsrc` |
| loads (diode and cross pair, each split in two) | common centroid over two rows: ldp ldn lxp lxn above ldn ldp lxn lxp |
| drivers, sinks and output sources (two four-finger halves a side) | interdigitated p n n p in each row |
| Miller capacitors (nine units a side) | rows of three in the order p n n p p n |
| Cs and Cls | one row each for Cls, Csp and Csn, next to each other |

The Miller and Cs rows place the two sides' units side by side along the array's height, which cancels a gradient
across the array's width but leaves the sides' centroids one row apart along its height. The common-mode level
depends on Cls against Cs + Cs. The three rows carry the same TopMetal1 strap, but the strap does not keep the
ratio. Extracted, `cmfb` couples 5.0 fF to `on`, which adds to Cls, and 6.5 fF and 8.4 fF to the outputs, which add
to the two Cs, so Cls falls about 7.7 fF short of half of the two Cs together. At 1.1 V that lowers the turn-on
level by about 4 mV. The filter's benches simulate the extraction, so their common-mode figures include it.

## Extracted capacitance

Magic extracts capacitance only (`parasitics = "c"`). The table gives the total parasitic capacitance on each net of
the extracted op-amp of commit 1a63baf (Magic's netlist, `make extract`; the drawing has not changed since), summed by
`tools/net_caps.py`. The
schematic carries no wire load inside the op-amp, so its estimate for these nets is zero. The filter's top level keeps
its own estimates for the undrawn nets between the blocks (30 fF on each op-amp output and 15 fF on each virtual
ground, `spice/rajah.sp`), because those wires run between the op-amps and the capacitor arrays, which are not drawn.

| Net | Extracted (fF) | Largest couplings (fF) | Budget to 55 deg (SO3) |
|---|---:|---|---|
| `o1p` | 35.7 | vss 11.1, o1n 6.9, sn 2.3 | 164 fF on each side of o1 |
| `o1n` | 38.1 | vss 9.4, o1p 6.9, outp 5.9 | 164 fF on each side of o1 |
| `outp` | 88.5 | outn 24.0, vss 22.7, mzp 9.5 | 881 fF on each output |
| `outn` | 85.9 | outp 24.0, vss 24.0, mzn 9.4 | 881 fF on each output |
| `cmfb` | 56.7 | vss 21.2, outn 8.4, outp 6.5 | |
| `on` | 45.8 | vss 17.4, late 9.0, onb 7.8 | |
| `d1`, `d2`, `late` | 16.7, 23.2, 23.3 | between themselves 10.1 and 9.5 | |

The budget comes from `make margin-budget` (`doc/layout-budget.md`), which adds capacitance on the schematic. The
whole wiring of the cell is 678 fF (`so_opamp.wiring_fF`).

## What moved between the schematic and the extraction

Magic writes every finger as its own transistor, which doubled the filter's simulation time. `make extract` merges
the fingers of each transistor into one device with its `ng` and summed junction areas (`tools/merge_fingers.py`),
as the schematic has them, and both configurations simulate that netlist (`extracted` in `signoff/so_opamp.toml` and
`signoff/rajah.toml`, which signoff matches against the schematic). On the first layout the merged netlist gave SO3
59.42 deg at ss, 1.3 V, 0 C against 58.99 deg from Magic's own.

SO3's differential phase margin in its own feedback network spans 62.11 deg (ff, 1.3 V, 0 C) to 70.45 deg on the
extraction (`loop` bench of `signoff/so_opamp.toml`, CI run of 01ac69b), against 62.76 deg to 67.93 deg on the
schematic of the previous issue (CI run of 02fd6a3). The first
draft had lost 5.4 deg, because o1p and o1n ran on adjacent tracks and spines next to outp (failure note
"First-stage outputs on adjacent tracks").

The turn-on delay moved most. The wiring on the delay inverters' nodes tripled the time from `on` to `ond` at ss,
0.95 V, 0 C, which put the common mode over its limit there. The inverters are now 1.5 um long instead of 3 um,
and `ond` rises 20.9 ns after `on` at ss, 0.95 V, 0 C and 9.7 ns at ff, 1.3 V, 70 C on the extraction (failure note
"Turn-on delay stretched by the drawn wiring").

The loads moved the common mode. The layout draws each load as two half-width fingers, and the schematic and the
bias cell's replica now give them the same two fingers (`doc/replica.md`), because the half-width fingers need
another gate voltage for the same current and the replica must set the level that the op-amp's sinks need. LVS
sums parallel widths and cannot see this, so `make extract` compares each drawn device's finger width, length and
count with the schematic's and stops on a difference.

The kit's Magic deck extracts no well junction, so `make extract` adds one capacitor for the pair's own well on
`tsrc` (960 um2 and 137 um of edge, whose size the layout script writes beside the GDS). `tools/well_cap.py` takes
its value from the kit's NWell-to-substrate junction at 0.75 V of reverse bias, the pair's source level in the on
phase at tt: 94.6 fF, an estimate that the `so_opamp.wiring_fF` figure includes.
