Design review
=============

The plan of rajah-filter was reviewed before design work by readers who had no part in it and had only the
requirements and the plan. They worked concrete cases through it by hand and reported faults they could show.
A second reading of the plan and the specification added three cases. The table keeps each serious finding, its fix
and the test or run that covers it. Runs that cannot happen yet (the real-number model, the drawn and extracted
op-amp) are named as such.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Cc6 hard-wired to SO3's virtual ground returns its charge every cycle, so C6 alone pulls the virtual
       ground VDD/2 below vcmi and a floating plate is kicked below VSS.
     - serious
     - Cc6 is switched exactly like C6 and driven by ``ph2d``, which falls after ph1 has risen.
     - ``response`` and ``settle`` at every corner point; ``startup`` prints each virtual ground's common mode at
       cycles 10 and 40.
   * - The trim DAC's current flows only through SO1's first stage, so its drivers carry more than the replica
       behind ``vbn`` assumes and its output common mode settles off VDD/2.
     - serious
     - SO1's tail runs on ``vbt1``, smaller by the DAC's total, so every first stage carries the same current.
     - ``settle`` prints ``cm_error_so1_mv`` at every corner point, and ``make settle-trim-codes`` runs it at
       codes 0 and 63 (``doc/mismatch.md``).
   * - The CMFB hold on ``onb`` released on the same edge as ``on`` and leaked 16 to 38% of the level shift into
       ``vbn``.
     - serious
     - ``hold`` runs on the early clock of the off phase (ph2e for SO1, ph1e for SO2 and SO3), and ``vbn`` is
       decoupled.
     - ``settle`` ``cm_error_mv`` at every corner point, including ss, 0 C, 0.95 V. It missed at first for
       another cause, the Miller capacitors' recharge at turn-on (R2 below).
   * - A Miller series nMOS had no overdrive at ss, 0 C, 0.95 V, so the compensation opened there.
     - serious
     - The Miller capacitor stays connected through an ``rppd`` nulling resistor with no switch.
     - ``loop`` at every corner point; ``settle`` at ss, 0 C, 0.95 V.
   * - Side-to-side mismatch of the balanced capacitors leaves an offset that scales with VDD and that the model
       cannot see.
     - serious
     - The trim command measures each sample's untrimmed offset and step on transistors; the balanced capacitors
       were enlarged.
     - ``trim`` (20 samples at tt) for the untrimmed offset; ``offset_held`` waits for the model (listed).
   * - A sign-only binary search leaves up to a whole step of residue.
     - serious
     - The search ends with a neighbour check and the step is 0.5 mV.
     - Not built yet: the trim search comes with the model (listed).
   * - A 30-cycle confirmation run sees only part of the transistor-to-model difference.
     - serious
     - Settled offsets are extrapolated with the filter's two known modes.
     - ``tests/test_measure_trim.py`` (a sequence with a known final value) and the ``trim`` bench's untrimmed
       offset.
   * - The offset budget counted only SO1; the output offset is -3 Vos1 - 2 Vos2 + Vos3.
     - serious
     - 0.8 mV per op-amp, a 0.5 mV step and a range of 4.4 sigma at tt.
     - The goal ``trim_range_in_sigma`` from the ``trim`` bench's 20 samples. The first circuit missed it (0.92
       sigma, R1 below); the repaired op-amp meets it.
   * - A cross-coupled load at 0.9 of the diode strength latches under 1.8 sigma of mismatch.
     - serious
     - The plan set the cross pair at 0.75 of the diode. The repaired op-amp keeps 0.9 (2.7u/8u against
       3u/8u) and gives the loads 24 and 22 um2 a side instead. No sample of the 200-sample loop run latched.
     - ``loop`` per corner, the 20-sample ``trim`` run, and ``make loop-mismatch`` over 200 samples
       (``doc/mismatch.md``).
   * - SO2 with 2-unit capacitors set a bandwidth that cost 83 to 113 uA.
     - serious
     - C3 = C4 = 6 units and an 80 uA supply budget.
     - ``settle`` on all three outputs and ``supply`` at tt and 1.0 V.
   * - The settle bench never reached full scale within 30 cycles and judged against the end-of-phase value.
     - serious
     - A reversal stimulus and the final value of a fitted exponential tail.
     - ``settle`` and ``tests/test_measure_fit.py``.
   * - If Cq kept its common-mode charge, SO1's virtual ground would sit above the pair's headroom and the damping
       would vanish.
     - serious
     - Every switched capacitor's plate goes to ``vcmi`` in its reset or sampling phase, Cq in ph2.
     - ``response`` at every corner point and ``startup``.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After a 0.5 V step, out1 and out2 peak at 0.32 V near cycle 18 and are back near 30 mV when judging starts,
       so the two integrators that rebuild their output from zero every phase are never judged at full scale.
     - serious
     - The settle bench steps to +0.5 V and reverses to -0.5 V at cycle 16. Each op-amp is judged in its own
       phases whose output reaches 0.4 V, and the bench fails when an op-amp has no such phase.
     - ``settle`` (``phases_so1`` to ``phases_so3`` are printed) and ``tests/test_measure_post.py``. The case held
       on transistors: with the reversal at cycle 16, out2 peaked at 0.397 V and the bench failed at tt, 0 C,
       0.95 V and 1.3 V, because SO2's finite gain keeps out2 2 to 3% under out1. The reversal moved to cycle 21.
   * - The held-offset budget gave the supply term 0.25 mV, which is less than one sigma of the capacitor-mismatch
       term going from 1.1 V to 1.3 V.
     - serious
     - The supply term is budgeted at three sigma. Its size on transistors decides whether the balanced
       capacitors grow.
     - ``tools/cap_drift.sh`` outside CI. The case held on transistors: the drift from 1.1 V to 1.3 V has a sigma
       of 0.29 mV over four samples, 0.86 mV at three sigma. Still open and listed (``held-offset-caps``);
       ``offset_held`` waits for the model (listed).
   * - One step figure per sample hides an oversized step at the 31 to 32 carry.
     - serious
     - ``step_mv`` is the largest of the 63 steps, computed from six bit weights measured on each sample by a DC run
       of the DAC with SO1.
     - ``trim`` bench and ``tests/test_measure_trim.py``.

Review of the first circuit
---------------------------

The first whole circuit was reviewed against its own CI run. Five serious cases (R1 to R5) and five smaller ones
(R6 to R10) were found. The table gives each case, what was changed, and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. The untrimmed offset was four times its budget (17.1 mV sigma at the output), because 9.9 kOhm of
       degeneration halved the pair's Gm and the small first-stage loads referred about 2.6 mV to the input.
     - serious
     - The degeneration is down to the 4.4 kOhm trim resistor. The pair is 60 um2 a side and the loads are a
       diode and a cross device of 24 and 22 um2 a side. The second stage's offset now divides by a first-stage
       gain near 20.
     - The goal ``trim_range_in_sigma`` from the ``trim`` bench's 20 samples (CI), and ``make offset-groups``,
       which mismatches one device group at a time (``doc/mismatch.md``).
   * - R2. Every turn-on recharged the Miller capacitors by VDD/2, so the output common mode missed 30 mV at
       100 ns.
     - serious
     - The Miller charge is kept across the off phase. Drain switches part the first-stage outputs from their
       loads while off, the tail and the trim current run into the loads, and the pair's sources float. The
       first stage turns on 10 to 40 ns after the output stage (``ond``). The tail is back at 4 uA.
     - ``settle`` ``cm_error_mv`` at the 12 points (CI). The design failures met on the way are in
       ``doc/failure-notes``.
   * - R3. The output common mode rested on a one-finger replica driver with 3.75 mV of Vt sigma, scaled 1.08
       for its drain voltage.
     - serious
     - The replica is built from the op-amp's own fingers (half of the output stage) and the first-stage
       replica from the real load devices. An amplifier sets ``vbn`` so that the replica's output sits at VDD/2,
       so no scaling for drain voltage is left.
     - ``settle`` ``cm_end_*_mv`` at the 12 points (CI). Under mismatch the replica did not yet hold the common
       mode (S1 below).
   * - R4. SO3's virtual-ground common mode recovered from about 0.7 V over about 14 cycles, so ``startup``
       missed for a second cause.
     - serious
     - A reset pin ``rst`` holds each virtual ground at ``vcmi`` in its own op-amp's on phase. The benches
       drive it from the filter supply through 10 kOhm and release it 2.7 cycles after the clock starts.
     - ``startup`` at the 12 points (CI), which prints each virtual ground's common mode at cycles 10 and 40.
   * - R5. CI took 85 minutes on 8 cores.
     - serious
     - The sign-off runs ``reltol=5e-4`` with gear in place of ``reltol=1e-4``. The settings tried and what
       each cost in accuracy are in ``doc/simulator-settings.md``. Trapezoidal integration was dropped because it
       put 0.4 V spikes into the outputs of the repaired op-amp, and ``reltol=1e-3`` because runs stopped with a
       time step too small.
     - The README's CPU table and the CI wall time of the named run.
   * - R6. The bench's next stage returned to the filter's own ``vcmi`` and sampled on ph2.
     - minor
     - The next stage has its own 0.2 V reference through 10 kOhm with its own decoupling, and samples on ph2e.
     - ``benches/fixture.sp``; the ``loop`` bench's SO3 load uses the same reference.
   * - R7. The outputs dipped to about 0.2 V on the falling edge of their phase, because the tail reached the
       first-stage outputs before the source switches opened.
     - minor
     - Off, the tail goes to the loads, not to the first-stage outputs, and these float.
     - ``settle`` judges the common mode up to 5 ns before each phase ends.
   * - R8. The settle band was a fixed 0.5 mV.
     - minor
     - The band is 0.1% of each judged phase's own final value, and the tail is fitted from 250 ns.
     - ``tests/test_measure_post.py``.
   * - R9. SO3's offset weight is (C6 + Cc6)/C6, not 1.
     - minor
     - With SO2 at half gain the weights are 3 for each op-amp. The noise estimate carries them.
     - ``measure/noise.py`` and its tests.
   * - R10. The ``trim_dac`` bench held the steering outputs at 0.6 V.
     - minor
     - The bench holds them at 0.70 V, the pair's source voltage at ss, 0.95 V, 0 C.
     - ``benches/trim_dac.sp``, run by hand at the crossings.

Review of the repaired op-amp
-----------------------------

The repaired op-amp was reviewed against its CI run, with mismatch draws and an inner point that the project's
runs do not use. Four serious cases (S1 to S4) and five smaller ones (S5 to S9) were found.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1. Under other mismatch draws ``settle`` read 13 to 40 mV and ``startup`` 10 to 39 mV of common-mode
       error at ss, 0.95 V, 0 C, against 30 mV. A slow tail after turn-on (17 to 30 mV at 100 ns at ff, 1.3 V,
       70 C) added to an 11 to 18 mV sigma of each op-amp's level.
     - serious
     - The tail was ``vbp`` recovering from each clock edge through the sources' gate-drain capacitance. Its
       diode now runs three source fingers; a copy of ``settle`` that saves ``vbp`` showed it back within 1 mV
       29 to 157 ns after an edge over tt, ss and ff (README, Results). The group run found the first-stage replica
       largest, and within it the load switch, which dropped about 80 mV at ss, 0.95 V, 0 C. Two-finger load
       switches in the replica and the op-amp, two-finger ``vbt`` and ``vbt1`` diodes, 12 um sinks. At ff,
       1.3 V, 70 C the wider drivers of S4 then left the replica's sink 13% of its source current, and the three
       op-amps moved together. ``vbp`` now comes from five driver fingers at the first-stage replica's level, so
       the sources carry 5/3 of the drivers' current at every corner and the sinks keep 41 to 46% of it, and the
       output-stage replica is half the op-amp's output stage.
     - ``make cm-groups`` and ``make cm-mismatch`` (20 seeds at ss, 0.95 V, 0 C and ff, 1.3 V, 70 C,
       ``doc/mismatch.md``); ``settle`` and ``startup`` at the 12 points (CI). Every run within 30 mV: 23.5 mV at
       worst at ss, 0.95 V, 0 C and 24.7 mV at ff, 1.3 V, 70 C (59.7 mV before the tracking bias). SO1's nominal
       plus three sigma of its level is 36.7 mV and 31.0 mV there, so that aim stays listed.
   * - S2. The common mode moved about 4 mV for each fF of coupling from ``cmfb`` to ``on``, and a 10 fF free
       square set its level.
     - serious
     - Cs and Cls grew from two to five units a side, and the trim capacitor is a fifth of a unit.
     - ``make cm-coupling`` (``doc/common-mode.md``): 1.55 mV/fF at ff, 1.3 V, 70 C, from 3.74. The drawn
       op-amp's coupling is checked on its extraction.
   * - S3. The trim step rose about 11% from 0.95 V to 1.3 V, so a held code would move a part needing 13 mV
       of correction by about 0.7 mV.
     - serious
     - The ``itrim`` mirror's drain followed VDD. A cascode now holds it, and the unit is 3 iref/160 so that the
       range keeps 4 sigma at ff.
     - ``trim`` prints ``step_supply_pct`` at every point (CI of 02fd6a3: -1.56% to +1.37%); the remainder is counted in
       ``doc/held-offset.md``.
   * - S4. SO3 had 51.9 deg at ss transistors with bcs passives, and the extraction will add capacitance on o1
       and the outputs.
     - serious
     - The drivers grew from 4.4u to 6.2u (eight fingers) for the second pole, and the nulling resistor moved
       to 31 kOhm. The sources' bias follows the drivers (S1), so the wider drivers no longer starve the sinks.
     - ``loop`` at the 12 points (CI of 02fd6a3: 62.8 deg or more); ``make crossings`` (``doc/crossings.md``,
       SO3 55.6 deg at ss MOS with bcs passives);
       ``make margin-budget`` (``doc/layout-budget.md``) for the margin lost per added capacitance.
   * - S5. The trim bench left the closed loop's 1/(1 + A beta) in each bit weight and read the step 1 to 3% low.
     - minor
     - Each weight is corrected with SO1's measured gain.
     - ``tests/test_trimbench.py``.
   * - S6. The loop bench's four injection copies drew their mismatch independently.
     - minor
     - One copy of each op-amp's setup takes every injection, switched by ``alter`` between four AC runs.
     - ``tests/test_loop.py`` and ``make loop-mismatch`` (``doc/mismatch.md``).
   * - S7. The documents gave the cross-coupled load as 0.75 of the diode, where the netlist has 0.9.
     - minor
     - The documents give 0.9.
     - ``doc/mismatch.md`` and the plan-review table above.
   * - S8. SO2's and SO3's trim inputs floated at the top level.
     - minor
     - Each takes the drains of six off pMOS, the load the DAC's steering devices put on SO1's.
     - ``spice/rajah.sp``; the ``loop`` bench loads them the same way.
   * - S9. Stale comments on the trim step and the bias currents.
     - minor
     - The comments give the measured step and the present mirror currents.
     - ``spice/so_opamp.sp`` and ``spice/bias.sp``.

Review of the layout
--------------------

The drawn op-amp was read for what could break the pair's matching or the switched op-amp's turn-on once it is
extracted. Each case names the run that shows it on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1. Capacitance on the first-stage outputs. o1p and o1n carry the drivers' gates, the pair's drains and the
       nulling resistors, and any coupling from one to the other or to the opposite output costs phase margin.
     - serious
     - Every channel leaves an empty track on both sides of o1p and o1n, and their spines sit apart from each other
       and from the outputs. The extraction gives 35.7 fF on o1p and 38.1 fF on o1n, of which 6.9 fF joins them
       and 5.9 fF joins o1n to outp (the first draft had 29.9 fF and 14.3 fF).
     - ``loop`` of ``signoff/so_opamp.toml`` at 12 points on the extraction (SO3 61.98 deg or more, against 62.76
       deg on the schematic), and ``loop`` of ``signoff/rajah.toml`` on the extracted op-amp in the filter.
       Failure note "First-stage outputs on adjacent tracks".
   * - L2. The Miller capacitors' bottom plates. The Metal5 bottom plate of a MIM has far more capacitance to the
       substrate than its top plate, and on mzp or mzn it would load the node between the nulling resistor and
       the capacitor.
     - serious
     - The bottom plates sit on outp and outn, which the output stage drives, and the top plates on mzp and mzn.
       The outputs carry 88.5 fF and 85.9 fF of wiring, against the 881 fF each that ``make margin-budget`` leaves
       SO3 down to 55 deg.
     - ``loop`` of both configurations on the extraction; ``tools/net_caps.py`` on the extracted netlist.
   * - L3. Coupling of ``cmfb`` to ``on``. Each fF from ``cmfb`` to ``on`` moves the output common mode by
       1.55 mV at ff, 1.3 V, 70 C (``make cm-coupling``), and at turn-on ``on`` steps by VDD.
     - serious
     - The ``cmfb`` and ``on`` spines sit apart, with empty tracks beside ``cmfb``. The extraction gives 5.0 fF from
       ``cmfb`` to ``on``, most of it the Cls row's TopMetal1 strap over its own bottom plate, against 6.5 fF and
       8.4 fF from ``cmfb`` to the outputs. The straps therefore do not keep Cls against the two Cs: Cls falls about
       7.7 fF short, a few mV of level at 1.3 V, which the extraction carries into every filter bench (T5 below).
     - ``settle`` and ``startup`` of ``signoff/rajah.toml`` at every corner on the extraction (``cm_turn_on``,
       ``startup``).
   * - L4. The input pair's offset. A gradient across the pair, or edge effects on its outer fingers, adds offset
       that the trim must absorb.
     - serious
     - Each side is two 20u/1.5u halves in one row, A B B A, with a 10u/1.5u dummy at each end on ``tsrc``, inside
       its own well and tie ring.
     - LVS of ``signoff/so_opamp.toml`` (the dummies are dropped as shorted devices). The layout's own gradient is
       not simulated, because the kit's mismatch models do not carry position.
   * - L5. A pair finger wired to the wrong side. The common-centroid rows repeat the same device with swapped nets,
       so a copied entry could join a B finger's drain to o1p.
     - serious
     - LVS compares the extraction with ``spice/so_opamp.sp``.
     - The planted fault ``pair_finger_wrong_net`` of ``signoff/so_opamp.toml`` fails LVS.
   * - L6. The cell is large (159.7 um by 211.8 um) because the resistors and capacitors sit above the rows, so
       that their stubs never share a height with a channel track.
     - minor
     - None yet. The long spines carry much of the cell's 678 fF of wiring.
     - ``so_opamp.area_um2`` and ``so_opamp.wiring_fF`` of ``signoff run signoff/so_opamp.toml``.
   * - L7. The turn-on delay. The first stage stays off until ``ond`` rises, and the inverters that delay it are
       weak on purpose, so the wiring on their nodes sets the delay.
     - serious
     - The nMOS half of the logic sits upside down under the pMOS half, which keeps d1, d2 and late at 17 to 23 fF,
       and the inverters are 1.5 um long instead of 3 um. ``ond`` rises 20.9 ns after ``on`` at ss, 0.95 V, 0 C and
       9.7 ns at ff, 1.3 V, 70 C on the extraction (43 and 22 ns with 3 um devices). ``cm_turn_on`` is still
       missed at ss, 0.95 V, 0 C (32.3 mV) until the replica takes the loads' two fingers (T1 below).
     - ``settle`` and ``startup`` of ``signoff/rajah.toml`` on the extraction. Failure note "Turn-on delay
       stretched by the drawn wiring".

Review of the drawn op-amp
--------------------------

The drawn op-amp was read at the clean-clone run of its first landing, with cases that the configuration never
runs (other mismatch draws on the extraction). Each finding names the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1. The schematic was not what is drawn. The layout draws each load as two half-width fingers, the
       schematic and the bias cell's replica as one, and LVS sums parallel widths. The replica then no longer
       set the level the sinks need: ``cm_turn_on`` read 32.3 mV at ss, 0.95 V, 0 C on the extraction.
     - serious
     - The loads are written with two fingers in ``spice/so_opamp.sp`` and in the replica, every replica device
       keeps its op-amp device's finger (``doc/replica.md``), and ``make extract`` stops when a drawn device's
       finger width, length or count differs from the schematic's. ``cm_turn_on`` reads 7.5 mV there.
     - ``tests/test_replica.py``, ``tests/test_merge_fingers.py``, and ``settle`` and ``startup`` of
       ``signoff/rajah.toml`` at the 12 points on the extraction. Failure note "Turn-on delay stretched by the
       drawn wiring".
   * - T2. The common mode under mismatch missed on the extraction (``settle`` 32.7 to 51.9 mV in four draws at
       ss, 0.95 V, 0 C), and its pending row quoted the schematic.
     - serious
     - The T1 mend. ``make cm-mismatch`` reruns on the extraction.
     - ``make cm-mismatch`` (``doc/mismatch.md``) and the ``cm-mismatch`` row of ``signoff/pending``.
   * - T3. The trim had no margin: the largest step was 0.7986 mV against 0.8 mV, the mid-code DNL reached
       0.204 LSB, and the range covered 3.81 sigma of the untrimmed offset.
     - serious
     - The DAC's units are 1u/56u in moderate inversion with a faster ``itrim`` reference and a start-up aid: the
       mid-code DNL is 0.032 LSB sigma and the largest step 0.749 mV at the 12 points. The untrimmed sigma is
       5.39 mV over 60 draws, and the range of 20.4 mV covers 3.78 sigma there (4.16 on the sign-off's 20 draws). Wider pairs and larger loads
       cost SO3 4 to 12 deg of phase margin for 5 to 11% less op-amp offset, so none stayed, and the goal stays
       listed.
     - ``trim`` at the 12 points and the goal ``trim_range_in_sigma``, ``make offset-sigma`` (``doc/mismatch.md``).
       Failure notes "Larger trim units slowed the trim current at power-up" and "Trim range short of four sigma
       of the untrimmed offset".
   * - T4. CI had no room for the model and the trim confirmations: 17,260 CPU-seconds in the present benches.
     - serious
     - ``settle``, ``response``, ``supply`` and the trim transient start from design values
       (``benches/state.sp``) and run only the cycles their figures need, and ``startup`` ends at cycle 20. A
       44-MOS clock generator was built and dropped, because its rppd delays stopped filter transients.
     - The README's CPU table and ``doc/cpu-budget.md``. Failure notes "Four lost cycles after a start from design
       values" and "Clock generator with rppd delays stops the filter transient".
   * - T5. The layout note said that the TopMetal1 straps keep Cls against the two Cs. Extracted, ``cmfb`` couples
       5.0 fF to ``on`` and 6.5 fF and 8.4 fF to the outputs.
     - minor
     - The layout note and L3 give the extracted couplings. The extraction carries the effect into every bench.
     - ``doc/so_opamp-layout.md``.
   * - T6. The kit's Magic deck extracts no well junction, so the pair's own well on ``tsrc`` was in neither
       netlist.
     - minor
     - ``make extract`` adds an estimate from the kit's NWell-to-substrate diode model (``tools/well_cap.py``,
       94.6 fF at 0.75 V for 960 um2 and 137 um of edge).
     - ``tests/test_well_cap.py``; every filter bench simulates the merged extraction with it.
   * - T7. The finger merge merged devices of unequal width into equal fingers, and its test asserted it.
     - minor
     - The merge keys on finger width, and the test asserts that a wider finger on the same nets stays apart.
     - ``tests/test_merge_fingers.py``.
   * - T8. The cell is 33,828 um2 for about 8,000 um2 of devices, because the capacitor array sits above the rows.
     - minor
     - None. A compact floorplan is later work, and the layout note records the area and the reason.
     - ``so_opamp.area_um2`` of ``signoff run signoff/so_opamp.toml``.
