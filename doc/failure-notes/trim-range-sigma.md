# Trim range short of four sigma of the untrimmed offset

On the extracted op-amp the trim range covers 3.78 sigma of the untrimmed output offset over 60 draws (`make
offset-sigma`, 5.39 mV sigma, 20.37 mV of range, trim bench at tt, 1.1 V, 27 C), against the goal of four. The
sign-off's own 20 draws give 4.91 mV and 4.16 sigma in the CI run, so the goal passes there. Before the trim DAC
gained its start-up aid, the same 20 seeds fell on other devices and gave 5.31 mV and 3.84 sigma. Sets of 20 draws
spread from 4.27 mV to 6.07 mV (`doc/mismatch.md`), so the goal in CI holds by the draws, not by design.

Cause: every op-amp's input offset reaches the output with a weight of about three. A 1 mV source in series with
each op-amp's input in turn moved the filter's settled output offset by 3.04 mV (SO1), 3.44 mV (SO2) and 3.02 mV
(SO3), in a 30-cycle trim transient at tt without mismatch. SO2 delays out1 at half gain (C3 against C4 twice its
size, for its feedback factor), so SO1 must hold out1 at twice the level that SO2's and SO3's offsets ask of out2,
which doubles their weights against the plan's -3, -2 and 1.5. The capacitor-only mismatch gives about 2 to 2.7 mV
and the op-amp-only mismatch about 2.4 mV in 10-draw runs (`doc/held-offset.md` gives 2.02 mV for the capacitors over
12 seeds). The trim cannot reach further, because its largest step is already 0.749 mV of the 0.8 mV allowed
(ss, 70 C, 1.3 V), where the rppd trim resistors sit 10% over typical, so the mean step at tt cannot grow.

Attempts, with SO3's differential phase margin in its own network at ff, 1.3 V, 0 C on the schematic, the
op-amp's least:

| Change | Phase margin | Op-amp input sigma, by the group run |
|---|---|---|
| none (pair 40u/1.5u, loads 3u/8u and 2.7u/8u in two fingers) | 65.2 deg | 741 uV |
| pair 60u/1.5u | 61.4 deg | about 704 uV |
| pair 80u/1.5u, drawn and extracted | 58.8 deg (56.5 deg on the extraction, against 62.1 deg) | about 681 uV |
| pair 40u/3u | 57.8 deg | about 681 uV |
| loads at twice the area and the same W/L (4.2u/11.2u and 3.78u/11.2u) | 54.7 deg (52.9 deg at ss, 1.3 V, 0 C) | about 661 uV |

The last column scales the pair's or the loads' terms of SO1's group run (`make offset-groups`, pair 365 uV, loads
346 uV and 324 uV of 741 uV) by the square root of the area.

The op-amp's margin has no room for the device area that the offset needs: the loads' gates sit on o1, and a larger
pair loads the input. No attempt stayed in the tree. The trim range goal stays in `signoff/pending`. Meeting it
needs about 10% less output sigma with the margin kept, for example a larger Miller capacitance paid for in
settling time, which SO2 (354 ns of 400 at ss, 0.95 V, 70 C) does not have, or a trim step that varies less over
corners.

Runs: `signoff sim signoff/rajah.toml trim --corner tt --at vdd=1.1 --at temp=27` (20 draws), `make offset-sigma`
(60 draws, `doc/mismatch.md`), loop runs of copies of `signoff/so_opamp.toml` pointed at changed netlists, and
decks run by hand for the weights and the group runs, not kept.
