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

All figures come from the CI run of commit 1a63baf (`.ci/run` in a fresh clone with an empty HOME), over tt, ss
and ff at 0.95 V and 1.3 V and 0 C and 70 C (12 points), unless the row names fewer. It is the first run with the
drawn op-amp. `signoff/so_opamp.toml` ended SIGNOFF PASS (DRC clean, LVS matched, `pm_diff` met at the 12 points on
the extraction, the planted layout fault caught). Every filter bench of `signoff/rajah.toml` simulated all three
op-amps from the extraction, with the bias cell, trim DAC, clock generator and capacitor arrays on their schematics,
so the View column says "extracted op-amp" for the filter's rows (signoff's own table calls them "on the schematic",
its word for a cell of kind models). That run ended SIGNOFF FAIL on the goal of a trim range of four untrimmed sigma,
which this commit lists in `signoff/pending` (below), and took 47.6 minutes (2855 s), over the 45 minutes that CI
should take. The schematic figures of the previous issue come from the CI run of commit 02fd6a3.

| Row | Specification's limit | Result | View | Status |
|---|---|---|---|---|
| `main_typical` | 5 kHz error 10% or less, tt | 1.00% | extracted op-amp | met |
| `main_corners` | 10% or less, every point | 0.90% to 1.29% | extracted op-amp | met |
| `f3db` | 9.2 kHz to 10.8 kHz | 10.04 kHz to 10.11 kHz | extracted op-amp | met |
| `gain` | -0.3 dB to 0.3 dB | +0.001 dB to +0.060 dB | extracted op-amp | met |
| `settling` | 400 ns or less | 247 ns to 363 ns | extracted op-amp | met |
| `cm_turn_on` | 30 mV or less, 100 ns after turn-on | 5.2 mV to 32.3 mV (ss, 0.95 V, 0 C) | extracted op-amp | missed, listed |
| `pm_diff` | 55 deg or more | 62.0 deg to 70.2 deg | extracted op-amp | met |
| `pm_diff` of `so_opamp` | 55 deg or more, SO3's network | 62.0 deg to 70.2 deg | extracted op-amp alone | met |
| `pm_cm` | 55 deg or more | 124.9 deg to 131.9 deg | extracted op-amp | met |
| `startup` | 30 mV or less from the tenth cycle | 6.0 mV to 29.2 mV | extracted op-amp | met |
| `supply_current` | 100 uA or less, tt, 1.0 V | 90.5 uA | extracted op-amp | met |
| `trim_step` | 0.8 mV or less, 3 samples a point | 0.60 mV to 0.799 mV | extracted op-amp | met |
| `offset_untrimmed` | reported | 5.35 mV sigma over 20 samples, tt | extracted op-amp | reported |
| `trim_range` | reported, goal 4 sigma | 20.4 mV mean over 20 samples, 3.81 sigma of the untrimmed offset | extracted op-amp | goal missed, listed |
| `offset_trimmed`, `offset_held` | 0.5 mV, 1 mV | not measured: the trim search runs on the model, not built yet | | listed |
| `thd`, `model_agreement` | -60 dB, 3% | not measured: the model is not built yet | | listed |
| `noise` (stretch) | 60 uVrms | 316 uVrms (an estimate from .noise and kT/C) | extracted op-amp | stretch, missed |

On the schematic (CI run of 02fd6a3) the same rows gave `cm_turn_on` 4.5 mV to 9.9 mV, `startup` 4.5 mV to 11.3 mV,
`settling` 239 ns to 341 ns and `pm_diff` 62.8 deg to 67.9 deg, with 3.96 mV of untrimmed sigma and a range of 5.07
sigma. On the extraction the output common mode at the phase ends sits 26 mV under VDD/2 at ss, 0.95 V, 0 C and 7
to 10 mV over it at ff, 1.3 V, 70 C, which puts `cm_turn_on` over its limit at ss, 0.95 V, 0 C. Three attempts are
recorded in the failure note "Turn-on delay stretched by the drawn wiring". A later hand run traced the level
to the loads, which the layout splits in two fingers while the bias cell's first-stage replica keeps one; giving
the replica two fingers brought `cm_turn_on` to 15.1 mV at that point, and that mend has not been through CI yet. The untrimmed sigma comes from other mismatch draws, because the extracted netlist names its
devices differently, so its rise is not yet separated from the spread of 20 samples. The drawn op-amp, its
floorplan, matching and extracted capacitance are in `doc/so_opamp-layout.md`.

The trim bench also prints how far each sample's trim step moves from its value at 1.1 V (`step_supply_pct`,
reported only). In the CI run of 02fd6a3 (schematic) it stayed within -1.56% to +1.37% at the 12 points (3 samples each), and the mean
step (`lsb_supply_pct`) within -1.01% to +1.08%. Over 20 samples at the four supply and temperature ends of each
process corner the largest step moved by 1.57% at most and the mean step by 1.11% (`doc/held-offset.md`). The
`itrim` mirror is cascoded for this. Before, the step rose by about 11% from 0.95 V to 1.3 V (failure note "The trim
step rose 10% from 0.95 V to 1.3 V"). At each process corner's trim point (27 C, 1.1 V) the range over 20 samples
has a mean of 18.3 mV at ff and 21.8 mV at ss (`signoff sim signoff/rajah.toml trim --corner ff --at vdd=1.1 --at
temp=27`, and the same at ss, at commit 02fd6a3), 4.62 and 5.50 times the untrimmed sigma at tt. The smallest range
of a sample there is 17.3 mV (ff). In the ss run one sample's largest step is 0.818 mV, over the specification's 0.8
mV, where its mid-code step is 0.20 LSB long. The trim bench's mid-code DNL spans -0.137 to +0.204 LSB over the CI
run's 56 trim runs, and six of them go beyond the 0.1 LSB that the trim budget gives the DAC (listed under
`trim-dnl`).

The op-amp keeps its Miller charge across the off phase, so its outputs come down to VDD/2 on that charge at
turn-on. Each clock edge kicks `vbp` through the output sources. In a copy of the `settle` deck that saves `vbp`
(schematic of commit a22b50a at tt 1.1 V 27 C, ss 0.95 V 0 C and ff 1.3 V 70 C, run once, not kept), `vbp` came back
within 1 mV of its level 29 to 90 ns after SO2 and SO3 turn on (kicks of 81 to 119 mV) and 94 to 157 ns after SO1
turns on (kicks of 23 to 28 mV). The common mode is within 10 mV of VDD/2 100 ns after turn-on at every point in the
CI run of 02fd6a3 (schematic). The drivers are sized for the second pole under SO3's load, which leaves the phase margin 62.8 deg or more
at the 12 points for the layout to spend (`make margin-budget`, `doc/layout-budget.md`).

The sweeps outside CI ran on the schematic of the previous issue, with 3 um turn-on inverters and no layout
(records in `doc/`, each naming its command). The crossings (`make
crossings`, `doc/crossings.md`) meet every one of their 96 rows, SO3 keeping 55.6 deg at ss transistors with bcs
passives. None of 200 mismatch samples latched the loop at ss, 0.95 V, 0 C (`make loop-mismatch`), and the common
mode moves 1.55 mV for each fF of coupling from `cmfb` to `on` (`make cm-coupling`, `doc/common-mode.md`). Under
mismatch every `settle` and `startup` run of 20 seeds holds the common mode within 23.5 mV of VDD/2 at ss, 0.95 V, 0
C and 24.7 mV at ff, 1.3 V, 70 C (`make cm-mismatch`, `doc/mismatch.md`). Every op-amp keeps 55 deg with 164 fF more
on each side of o1, or 881 fF more on each output (SO3's figures, the smallest; `make margin-budget`,
`doc/layout-budget.md`).

Beside the two listed misses above and the model's and trim search's rows, three items stay open in
`signoff/pending`. SO1's nominal common mode plus
three sigma of its level is 36.7 mV at ss, 0.95 V, 0 C and 31.0 mV at ff, 1.3 V, 70 C, over the 30 mV that the aim
of room for three sigma asks (failure note "Common mode spreads at fast and hot once the drivers take most of the
source current"). The capacitor-mismatch drift from 1.1 V to 1.3 V is 1.09 mV at three sigma over 12 seeds, over the
0.27 mV that the held-offset budget leaves it (`doc/held-offset.md`). The trim DAC's mid-code DNL reaches 0.204 LSB,
over the 0.1 LSB that the trim budget gives it, and with it one sample's step goes over 0.8 mV (above). The design
failures met so far are in `doc/failure-notes/`.

The schematic is hand-written SPICE with junction areas and estimated wire loads, simulated in ngspice 45 with the
kit's models. The op-amp is drawn (`layout/so_opamp.py`, `doc/so_opamp-layout.md`), and every filter bench simulates
its extraction in all three op-amps, while the bias cell, trim DAC, clock generator and capacitor arrays stay
schematic with their wire-load estimates. No figure comes from the real-number model, which does not exist yet.

![out3 at tt](doc/response_tt.png)

The plot shows the differential input (a 0.2 V, 5 kHz tone from 10.2 us with a 0.2 V step at 30.2 us) and out3
sampled at the end of each ph2, the only phase in which it is valid, from a `response` run at tt, 1.1 V, 27 C on the
schematic (the `tt` run of the CI run of commit 02fd6a3, drawn by `tools/plot_response.py`).

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy and pytest
(and matplotlib for `tools/plot_response.py` only),
and the sign-off tool `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN
means that everything that failed is on the pending list.

Run the filter's main job at typical (a step and a 5 kHz tone through the whole transistor filter):

    make response

Draw the op-amp into `build/layout/so_opamp.gds` (this needs a Python with the `klayout` module, taken from
`$PYTHON_EXE`), then extract it and merge each transistor's fingers for the filter's benches:

    make layout
    make extract

Run the unit tests and every sign-off check (`signoff/so_opamp.toml`, then `signoff/rajah.toml`), then print the
pending list:

    make test

`.ci/run` installs the Python packages (and `klayout` where `$PYTHON_EXE` lacks it) and runs `make test`.

The longer sweeps run outside CI, each with its own make target, and write their records into `doc/`:

| Target | Run | Record |
|---|---|---|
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
| `trim_dac` | `t0 t1 t2 t3 t4 t5 trp trn itrim vdd vss` | six steered binary currents of 3 iref/160 per unit |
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

Hold `rst` high at power-up. While it is high, each virtual ground is tied to `vcmi` in its own op-amp's on phase,
so the integrators start empty. Release it after the clock has run for two cycles or more.

Drive `iref` with 1 uA into the pin. The trim code is offset binary: codes 31 and 32 straddle zero, and a high
bit steers its current into the side of SO1's input pair that moves the output down.

## Testbenches

| Bench | Kind | Figures | Cycles |
|---|---|---|---|
| `response` | deck, step and 5 kHz tone, two-pole fit | `error5k_pct gain_db f3db_khz` | 132 |
| `settle` | deck, 0.5 V step reversed at cycle 21, 0.1% band of each phase's final value | `settle_ns cm_error_mv` | 76 |
| `startup` | deck, 2 us supply ramp, reset released at cycle 2.7 | `cm_error_mv`, virtual-ground common modes | 41 |
| `supply` | deck, half-scale 5 kHz tone | `idd_ua` | 50 |
| `loop` | command, double injection in the on state, one copy of each op-amp and four AC runs | `pm_diff_deg pm_cm_deg` | AC |
| `trim` | command, DC bit weights corrected for SO1's loop gain, also at 1.1 V, and filter transient | `untrimmed_mv step_mv range_mv step_supply_pct` | 45 at tt |
| `noise` | command, `.noise` per op-amp plus kT/C | `input_uvrms` (an estimate) | AC |
| `clkgen`, `trim_dac` | block decks, run by hand at the crossings | dead times, widths, bit weights | 4, DC |

Every deck drives `clk` through 1 kOhm with 2 ns edges, the inputs, `rst` and the trim pins through 10 kOhm, `iref`
from a source with 50 MOhm of output resistance, and loads `outp` and `outn` with 0.5 pF each. The next stage
samples on ph2e onto its own 0.2 V reference and is shorted in ph1. The decks start from a defined state
(`benches/start.sp`): clock low, reset high and the floating plates at `vcmi`.
Outputs are judged only in their own op-amp's on phase. The measurement code is in `measure/` with its tests in
`tests/`.

## Simulator cost

The sign-off runs `reltol=5e-4 abstol=1e-11 vntol=1e-5 method=gear` (`doc/simulator-settings.md`). In the CI run
of commit 02fd6a3, with eight runs at once on the eight cores, the runs took:

| Bench | Runs | Wall time a run | A simulated cycle |
|---|---|---|---|
| `response` | 13 | 392 s to 490 s | 3.0 s to 3.7 s |
| `settle` | 12 | 244 s to 302 s | 3.2 s to 4.0 s |
| `startup` | 12 | 118 s to 154 s | 2.9 s to 3.8 s |
| `supply` | 1 | 160 s | 3.2 s |
| `trim` | 56 | 2 s to 163 s | DC points and 20 transients |
| `loop`, `noise` | 13 | 4 s to 8 s | AC |

The times are read from each run folder's first and last file, so they include the post-processing. The whole CI
run took 30.4 minutes (`.ci/run` prints its wall time), inside the 45 minutes allowed and near the 30 aimed at.
The run of commit a704a14 on the same machine, with nothing else running, took 41.5 minutes, and each of its runs
took 25 to 40% longer (`response` 530 s to 680 s), so the margin to 45 minutes is small on a slower host.
