# Turn-on delay stretched by the drawn wiring

On the first extraction with a compact turn-on logic, `settle` at ss, 0.95 V, 0 C read 38.2 mV of common-mode error
100 ns after turn-on and `startup` 34.9 mV, both over the specification's 30 mV, and SO1's common mode sat 26.6 mV
under VDD/2 at the phase ends (`signoff sim signoff/rajah.toml settle --corner ss --at vdd=0.95 --at temp=0`, and
the same for `startup`). At ff, 1.3 V, 70 C `startup` read 10.9 mV. The schematic gave 9.2 mV and 11.3 mV there.

Cause: the delay that holds the first stage off after turn-on comes from three inverters of 0.3u/3u devices, whose
nodes carried only gate and junction capacitance in the schematic. The layout adds 17 to 23 fF of wiring on d1, d2
and late (and 57 to 78 fF in the first draft, whose nMOS and pMOS halves sat in rows far apart). A transient of
the op-amp alone (on driven by a 1 ns edge, ond read at half supply) gave ond 14.0 ns after on at ss, 0.95 V,
0 C on the schematic and 42.7 ns on the extraction, and 9.0 ns and 22.0 ns at ff, 1.3 V, 70 C. While the first
stage is off, the outputs fall on the Miller charge alone, and the longer float moved the common mode at ss.

Attempts:

1. The nMOS half of the logic was turned upside down and placed under the pMOS half, so that d1, d2 and late stay
   in one channel. The nodes fell from 57 to 78 fF to 17 to 23 fF, but the delay stayed 43 ns at ss.
2. The fifth of a Cls unit was removed, in a copy of the tree. The common mode rose by about 16 mV, which met the
   limit at ss (21.6 mV in `settle`, 18.1 mV in `startup`) and broke it at ff (34.6 mV in `startup`). The common
   mode's shift therefore depends on the corner, and the Cls unit stayed.

3. The six inverter devices became 1.5 um long, in the schematic and in the layout. On the extraction ond now
   rises 20.9 ns after on at ss, 0.95 V, 0 C and 9.7 ns at ff, 1.3 V, 70 C, about the schematic's spread.
   `startup` then reads 29.2 mV at ss, 0.95 V, 0 C (21.4 mV and 23.3 mV at the other ss points run, 10.9 mV at ff,
   1.3 V, 70 C), and `settle` 32.3 mV at ss, 0.95 V, 0 C and 11.0 mV at ff, 1.3 V, 70 C.

The shorter inverters stay, because they restore the turn-on timing that the circuit was designed for. The
common-mode row is still missed at ss, 0.95 V, 0 C. The phase-end level there sits 26.1 mV under VDD/2 for SO1 and
about 17 mV for SO2 and SO3, where the schematic gave -3.7 mV and +1.8 mV, while at ff, 1.3 V, 70 C it sits 7 to
10 mV over VDD/2. A level set by charge sharing on `cmfb` should not move with the process corner, so something in
the extraction moves the level that the sinks need, or the charge that reaches `cmfb`, with the corner. That cause
is not found yet, and the row stays in `signoff/pending`.

## Cause found after the CI run of 1a63baf

The `settle` deck of ss, 0.95 V, 0 C was rerun by hand with changed copies of its cell netlist (each run once, not
kept; SO1's phase-end common mode from VDD/2 in parentheses):

| Op-amp netlist | Replica loads in `bias` | SO1 at the phase ends |
|---|---|---|
| schematic | one finger, as now | -3.6 mV |
| schematic with `pre_layout=0` on every MOS | one finger | -7.2 mV |
| extraction with every parasitic capacitor removed | one finger | -32.6 mV |
| schematic with each load in two fingers (`ng=2`), as drawn | one finger | -29.3 mV |
| schematic with each load in two fingers | two fingers | -3.8 mV |
| extraction | two fingers | -7.8 mV (`cm_turn_on` 15.1 mV, from 32.3 mV) |

The wiring is therefore not the cause. The layout splits each load in two halves for its common centroid, and the
half-width fingers carry a different current per micron from the single 3u and 2.7u fingers of the first-stage
replica in the bias cell, so the replica no longer sets the level that the op-amp's sinks need. The mend is to
give the replica's loads (`XMldo`, `XMlxo`) the same two fingers as the drawn loads. It is not in the tree yet,
because it moves every figure of the filter and needs its own CI run.

## Fix

The loads are written with two fingers in `spice/so_opamp.sp`, and the replica's `XMldo` and `XMlxo` take the same
two fingers (`doc/replica.md`). In the CI run of commit 01ac69b `cm_turn_on` reads 7.5 mV at ss, 0.95 V, 0 C
(32.3 mV before) and 16.7 mV at worst (ff, 1.3 V, 70 C), and `startup` 10.5 mV there and 15.9 mV at worst. The
drivers' gates now sit where the narrower load fingers put them, so the output stages carry more current, and the
supply at tt, 1.0 V rose from 90.5 uA to 96.7 uA before the trim DAC's change (97.8 uA after it).
