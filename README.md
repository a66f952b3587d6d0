# rajah-filter

rajah-filter is the anti-alias low-pass of a coin-cell biopotential channel: a fully differential, second-order
switched-capacitor filter on IHP SG13G2 `sg13_lv` devices with its poles at 10 kHz, Q 0.707 and 0 dB of DC gain,
clocked at 1 MHz from a 0.95 V to 1.3 V supply between 0 and 70 C. It is built with switched op-amps: each op-amp
that drives a sampling capacitor is turned off in its sampling phase and its outputs rail to VDD, so no floating
mid-rail switch sits in the signal path. Every switch has one terminal near 0.2 V and an nMOS gate at VDD. A 6-bit
current trim on the first op-amp's input pair takes out the output offset; its bits are pins.

```
 inp/inn --Cin--+             +--C3--+              +--C6/Cc6--+
 (0.2 V CM)  [SO1 on ph1]--out1-+  [SO2 on ph2]--out2-+    [SO3 on ph2]--out3 --> outp/outn
           +-Cq-+  Cint1          +--C4--+              ph2d -Cc6  Cint3     (valid in ph2)
           +------------------------ Cf <--------------------------------------+
 clk --> clkgen --> ph1 ph2 ph1e ph2e ph2d     iref --> bias --> vbt vbt1 vbp vbn vcmi itrim --> trim_dac --> SO1
```

## Results

All figures come from the CI run of commit 01ac69b (`.ci/run` in a fresh clone with an empty HOME), over tt, ss
and ff at 0.95 V and 1.3 V and 0 C and 70 C (12 points), unless the row names fewer. `signoff/so_opamp.toml` ended
SIGNOFF PASS (DRC clean, LVS matched, `pm_diff` met at the 12 points on the extraction, the planted layout fault
caught). Every filter bench of `signoff/rajah.toml` simulated all three op-amps from the extraction, with the bias
cell, trim DAC, clock generator and capacitor arrays on their schematics, so the View column says "extracted
op-amp" for the filter's rows (signoff's own table calls them "on the schematic", its word for a cell of kind
models). That run ended SIGNOFF OPEN, with only the model's and the trim search's rows open, and took 17.7 minutes
(1059 s) on 8 cores.

| Row | Specification's limit | Result | View | Status |
|---|---|---|---|---|
| `main_typical` | 5 kHz error 10% or less, tt | 0.99% | extracted op-amp | met |
| `main_corners` | 10% or less, every point | 0.95% to 1.14% | extracted op-amp | met |
| `f3db` | 9.2 kHz to 10.8 kHz | 10.04 kHz to 10.10 kHz | extracted op-amp | met |
| `gain` | -0.3 dB to 0.3 dB | -0.002 dB to +0.041 dB | extracted op-amp | met |
| `settling` | 400 ns or less | 249 ns to 364 ns | extracted op-amp | met |
| `cm_turn_on` | 30 mV or less, 100 ns after turn-on | 7.1 mV to 16.7 mV | extracted op-amp | met |
| `pm_diff` | 55 deg or more | 62.1 deg to 70.4 deg | extracted op-amp | met |
| `pm_diff` of `so_opamp` | 55 deg or more, SO3's network | 62.1 deg to 70.4 deg | extracted op-amp alone | met |
| `pm_cm` | 55 deg or more | 121.5 deg to 131.2 deg | extracted op-amp | met |
| `startup` | 30 mV or less from the tenth cycle | 7.0 mV to 15.9 mV | extracted op-amp | met |
| `supply_current` | 100 uA or less, tt, 1.0 V | 97.8 uA | extracted op-amp | met |
| `trim_step` | 0.8 mV or less, 3 samples a point | 0.593 mV to 0.749 mV | extracted op-amp | met |
| `offset_untrimmed` | reported | 4.91 mV sigma over 20 samples, tt (5.39 mV over 60 other draws) | extracted op-amp | reported |
| `trim_range` | reported, goal 4 sigma | 20.42 mV mean over 20 samples, 4.16 sigma (3.78 over 60 other draws) | extracted op-amp | goal met on the sign-off's draws, margin listed |
| `offset_trimmed`, `offset_held` | 0.5 mV, 1 mV | not measured: the trim search runs on the model, not built yet | | listed |
| `thd`, `model_agreement` | -60 dB, 3% | not measured: the model is not built yet | | listed |
| `noise` (stretch) | 60 uVrms | 316 uVrms (an estimate from .noise and kT/C) | extracted op-amp | stretch, missed |

The schematic now describes the op-amp as drawn. The layout splits each first-stage load in two half-width fingers
for its common centroid, and the schematic and the bias cell's first-stage replica give them the same two fingers,
so the replica sets the level that the op-amp's sinks need. `cm_turn_on` at ss, 0.95 V, 0 C went from 32.3 mV to
7.5 mV on the extraction. The replica's devices and the op-amp's are compared finger by finger in
`doc/replica.md`, and `make extract` stops when a drawn device's fingers differ from the schematic's. The
extraction also carries an estimate of the pair well's junction on `tsrc` (94.6 fF), which the kit's extraction
leaves out; the `so_opamp.wiring_fF` figure (772.7 fF) includes it. The drawn op-amp, its floorplan, matching and
extracted capacitance are in `doc/so_opamp-layout.md`.

The trim DAC's units are 1u/56u in moderate inversion, with a faster `itrim` reference and a start-up aid. Its
mid-code DNL spans -0.065 to +0.039 LSB over the CI run's 56 trim runs (0.1 LSB allowed), and 0.032 LSB sigma over
20 samples at each of the ss and ff trim points (27 C, 1.1 V), where the largest step is 0.739 mV and 0.627 mV
(`signoff sim signoff/rajah.toml trim --corner ss,ff --at vdd=1.1 --at temp=27 --samples 20`). The step moves by
-0.91% to +0.99% from its value at 1.1 V at the 12 points (`step_supply_pct`, 3 samples each), and the mean step by
-0.91% to +0.96% (`lsb_supply_pct`).

The trim range meets its goal of four untrimmed sigma on the 20 draws of the sign-off (4.16), but only by their
spread. Over 60 other draws on the extraction the untrimmed sigma is 5.39 mV and the range covers 3.78 sigma
(`make offset-sigma`, `doc/mismatch.md`), and sets of 20 of those draws give 4.27 mV to 6.07 mV. Each op-amp's input
offset reaches the output with a weight of about three (3.04, 3.44 and 3.02 for SO1 to SO3), because SO2 delays at
half gain, and the largest trim step is already 0.749 mV of the 0.8 mV allowed. A wider input pair or larger loads
cost SO3 4 to 12 deg of its 62 deg of phase margin for 5 to 11% less op-amp offset, so none stayed (failure note
"Trim range short of four sigma of the untrimmed offset"). The shortfall is listed as `trim-range-margin` in
`signoff/pending`.

The sweeps outside CI ran on the extraction of this commit's circuit (records in `doc/`, each naming its command).
The crossings meet every one of their 96 rows, SO3 keeping 55.9 deg at ss transistors with bcs passives (`make
crossings`, `doc/crossings.md`). None of 200 mismatch samples latched the loop at ss, 0.95 V, 0 C, and SO3's
least differential margin there is 66.2 deg (`make loop-mismatch`). Under mismatch (`make cm-mismatch`, 20 seeds),
37 of the 40 `settle` and `startup` runs at ss, 0.95 V, 0 C and 36 of 40 at ff, 1.3 V, 70 C hold the common mode
within 30 mV of VDD/2, and the worst draw reads 33.5 mV (settle, SO1), where the schematic kept every one within 24.7
mV. SO1's nominal common mode plus three sigma of its phase-end level is 37.1 mV at ss, 0.95 V, 0 C and 37.4 mV at
ff, 1.3 V, 70 C. Both stay listed under `cm-mismatch`. The device-group sweeps and the margin budget (`make
offset-groups`, `make cm-groups`, `make cm-coupling`, `make margin-budget`) edit the schematic's netlists and were
not rerun here.

Beside those two items and the model's and trim search's rows, one item stays open in `signoff/pending`: the
capacitor-mismatch drift from 1.1 V to 1.3 V is 1.09 mV at three sigma over 12 seeds on the schematic, over the
0.27 mV that the held-offset budget leaves it (`doc/held-offset.md`). The design failures met so far are in
`doc/failure-notes/`.

The op-amp keeps its Miller charge across the off phase, so its outputs come down to VDD/2 on that charge at
turn-on, and the level-shift capacitor's charge sharing on `cmfb` sets the common mode. The schematic is hand-written
SPICE with junction areas and estimated wire loads, simulated in ngspice 45 with the kit's models. The op-amp is
drawn (`layout/so_opamp.py`), and every filter bench simulates its extraction in all three op-amps. No figure comes
from the real-number model, which does not exist yet.

![out3 at tt](doc/response_tt.png)

The plot shows the differential input (a 0.2 V, 5 kHz tone from 0.7 us with a 0.2 V step at 18.7 us) and out3
sampled at the end of each ph2, the only phase in which it is valid, from the `response` run at tt, 1.1 V, 27 C of
the CI run of commit 0b04285 on the extracted op-amp (drawn by `tools/plot_response.py`). The filter starts from
its state in use, so out3 follows the input from the first cycle.

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy and pytest
(and matplotlib for `tools/plot_response.py` only),
and the sign-off tool `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN
means that everything that failed is on the pending list.

Run the filter's main job at typical (a step and a 5 kHz tone through the whole transistor filter):

    make response

The first `make response` in a fresh clone draws the op-amp into `build/layout/so_opamp.gds`, extracts it and
merges each transistor's fingers into `build/layout/so_opamp.merged.spice`, which every filter bench simulates. That
takes a few seconds and needs a Python with the `klayout` module, taken from `$PYTHON_EXE`. The filter run itself
takes about three and a half minutes of one core. You can build the layout and the extraction alone with:

    make layout
    make extract

Run the unit tests and every sign-off check (`signoff/so_opamp.toml`, then `signoff/rajah.toml`), then print the
pending list:

    make test

`.ci/run` installs the Python packages (and `klayout` where `$PYTHON_EXE` lacks it) and runs `make test`.

The longer sweeps run outside CI, each with its own make target, and write their records into `doc/`:

| Target | Run | Record |
|---|---|---|
| `make offset-sigma` | the trim bench's untrimmed offset and range over 60 draws at tt, 1.1 V, 27 C on the extraction | `doc/mismatch.md` |
| `make offset-groups` | SO1's DC offset, 20 seeds, one device group mismatched at a time | `doc/mismatch.md` |
| `make cm-groups` | each op-amp's common mode at 100 ns and at the phase end, one device group mismatched at a time, ss 0.95 V 0 C | `doc/mismatch.md` |
| `make cm-mismatch` | `settle` and `startup` over 20 seeds at ss 0.95 V 0 C and ff 1.3 V 70 C, each op-amp's common-mode error | `doc/mismatch.md` |
| `make cm-coupling` | the common mode's shift per fF from `cmfb` to `on`, from a netlist copy with an added capacitor | `doc/common-mode.md` |
| `make loop-mismatch` | the `loop` bench over 200 samples at the point of least latch margin | `doc/mismatch.md` |
| `make settle-trim-codes` | the `settle` bench at codes 0 and 63 | `doc/mismatch.md` |
| `make held-offset-caps` | capacitor-mismatch offset at 1.1 V and 1.3 V, 12 seeds | `doc/held-offset.md` |
| `make crossings` | each block's shortest bench at the crossings | `doc/crossings.md` |
| `make margin-budget` | phase margin lost per capacitance added on o1 and on the outputs, at each op-amp's worst point | `doc/layout-budget.md` |

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| `rajah` (top) | `inp inn outp outn clk iref rst t0 t1 t2 t3 t4 t5 vdd vss` | 38 nMOS switches, idle trim-input loads of SO2 and SO3, cell instances, wire loads |
| `so_opamp` | `inp inn outp outn on onb hold trp trn vbt vbp vbn vdd vss` | two-stage switched op-amp with charge-sharing CMFB; drawn (`layout/so_opamp.py`) and simulated from its extraction |
| `trim_dac` | `t0 t1 t2 t3 t4 t5 trp trn itrim vdd vss` | six steered binary currents of 3 iref/160 per unit, 1u/56u unit fingers |
| `clkgen` | `clk ph1 ph1b ph1e ph2 ph2b ph2e ph2d vdd vss` | non-overlapping phases, early phases, drivers |
| `bias` | `iref vbt vbt1 vbp vbn vcmi itrim vdd vss` | mirrors, op-amp replica and its amplifier for `vbn`, `vcmi` |
| `caps_so1`, `caps_so2`, `caps_so3` | plates by name | 7 um x 7 um `cap_cmim` units (`tools/caps.py`) |

The op-amp is on while its phase is high (SO1 in ph1, SO2 and SO3 in ph2). Off, a switch opens the output stage's
common source and its pMOS sources pull both outputs to VDD. Switches in the first-stage loads' drains open at the
same time, and the tail and trim currents run into the loads, so the first-stage outputs float and ride VDD/2 up
with the outputs through the Miller capacitors. At turn-on the output stage starts first and brings the outputs
back on that stored charge, and the first stage follows 10 to 40 ns later. The level-shift capacitor injects
Cls VDD into `cmfb`, and charge sharing with the two sense capacitors brings the output common mode down to VDD/2.
`cmfb` is held at `vbn` by the early clock of the off phase. The bias cell sets `vbn` with an amplifier that holds
a half-size replica of the output stage at VDD/2, whose driver's gate comes from a replica of the first stage
built from the op-amp's own load devices and load switch. The output sources' `vbp` comes from five driver fingers
at that first-stage replica's level, so the sources carry 5/3 of the drivers' current at every corner and the sinks
keep 41 to 46% of it.

Hold `rst` high at power-up. While it is high, each virtual ground is tied to `vcmi` in its own op-amp's on phase.
SO1 has no feedback while `rst` is high, so it integrates its own offset and the trim current, and the filter
starts from a state that depends on the code and on how long `rst` is held. Release it after the clock has run for
two cycles or more, and let the output settle with the filter's own time constant after release before you read it.

Drive `iref` with 1 uA into the pin. The trim code is offset binary: codes 31 and 32 straddle zero, and a high
bit steers its current into the side of SO1's input pair that moves the output down.

## Testbenches

| Bench | Kind | Figures | Cycles |
|---|---|---|---|
| `response` | deck, 5 kHz tone and a step at cycle 18, two-pole fit from cycle 3 | `error5k_pct gain_db f3db_khz` | 67 |
| `settle` | deck, settled at -0.5 V, input to -0.25 V and to +0.25 V at cycle 5, 0.1% band of each phase's final value, from cycle 3 | `settle_ns cm_error_mv` | 25 |
| `startup` | deck, 2 us supply ramp from 0 V, reset released at cycle 2.7, judged from cycle 10 | `cm_error_mv`, virtual-ground common modes | 21 |
| `supply` | deck, half-scale 5 kHz tone, cycles 5 to 35 | `idd_ua` | 35 |
| `loop` | command, double injection in the on state, one copy of each op-amp and four AC runs | `pm_diff_deg pm_cm_deg` | AC |
| `trim` | command, DC bit weights corrected for SO1's loop gain, also at 1.1 V, and filter transient | `untrimmed_mv step_mv range_mv step_supply_pct` | 30 at tt |
| `noise` | command, `.noise` per op-amp plus kT/C | `input_uvrms` (an estimate) | AC |
| `clkgen`, `trim_dac` | block decks, run by hand at the crossings | dead times, widths, bit weights | 4, DC |

Every deck drives `clk` through 1 kOhm with 2 ns edges, the inputs, `rst` and the trim pins through 10 kOhm, `iref`
from a source with 50 MOhm of output resistance, and loads `outp` and `outn` with 0.5 pF each. The next stage
samples on ph2e onto its own 0.2 V reference and is shorted in ph1. `settle`, `response`, `supply` and the
trim transient start from design values (`benches/state.sp`): clock low with reset low, SO2 and SO3 on with their
outputs, virtual grounds and `cmfb` at their levels in use, and SO1 off with out1 of the last ph1 on its floating
virtual grounds. No cycle is spent on reset, so each deck runs only the cycles its figure needs. `startup` keeps its
power-up from 0 V with reset held for 2.7 cycles.
Outputs are judged only in their own op-amp's on phase. The measurement code is in `measure/` with its tests in
`tests/`.

## Simulator cost

The sign-off runs `reltol=5e-4 abstol=1e-11 vntol=1e-5 method=gear` (`doc/simulator-settings.md`), one ngspice
thread a run, eight runs at once. In the CI run of commit 01ac69b the runs took:

| Bench | Runs | Time a run | Total (CPU-seconds) |
|---|---|---|---|
| `response` | 13 | 224 s to 282 s | 3,306 |
| `settle` | 12 | 91 s to 125 s | 1,295 |
| `startup` | 12 | 67 s to 88 s | 959 |
| `supply` | 1 | 111 s | 111 |
| `trim` | 56 | 3 s to 117 s (20 transients of 99 s to 117 s) | 2,307 |
| `loop`, `noise` | 13 | 4 s to 10 s | 83 |
| `loop` of `so_opamp` | 12 | 1 s to 3 s | 22 |
| all | 119 | | 8,082 |

Each run uses one thread, so its time, read from its run folder's first and last file, stands for its CPU-seconds,
post-processing included. The same benches took about 17,260 CPU-seconds in the CI run of 56b0547, before they
started from design values. The budget of the model bench and the trim confirmations that come next is in
`doc/cpu-budget.md`.
