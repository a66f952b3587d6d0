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

All figures come from the CI run of `signoff run signoff/rajah.toml` on commit 416e815 (schematic), over tt, ss and
ff at 0.95 V and 1.3 V and 0 C and 70 C (12 points), unless the row names fewer. The noise estimate failed in that run (the bench could not read the fractional
capacitor units); the figure shown comes from `signoff sim signoff/rajah.toml noise --corner tt` after the fix.

| Row | Specification's limit | Result on the schematic | Status |
|---|---|---|---|
| `main_typical` | 5 kHz error 10% or less, tt | 2.11% (gain -0.044 dB, f3db 9.83 kHz) | met |
| `main_corners` | 10% or less, every point | 1.26% to 4.88% | met |
| `f3db` | 9.2 kHz to 10.8 kHz | 9.50 kHz to 10.02 kHz | met |
| `gain` | -0.3 dB to 0.3 dB | -0.148 dB to +0.015 dB | met |
| `settling` | 400 ns or less | 151 ns to 253 ns | met |
| `cm_turn_on` | 30 mV or less, 100 ns after turn-on | 37 mV to 82 mV | missed, listed |
| `pm_diff` | 55 deg or more | 63.8 deg to 72.2 deg | met |
| `pm_cm` | 55 deg or more | 109.7 deg to 112.2 deg | met |
| `startup` | 30 mV or less from the tenth cycle | 42 mV to 120 mV | missed, listed |
| `supply_current` | 100 uA or less, tt, 1.0 V | 94.5 uA | met |
| `trim_step` | 0.8 mV or less, 3 samples a point | 0.26 mV to 0.63 mV | met |
| `offset_untrimmed` | reported | 17.1 mV sigma over 20 samples, tt | reported |
| `trim_range` | reported, goal 4 sigma | 15.7 mV mean, 0.92 sigma of the untrimmed offset | goal missed, listed |
| `offset_trimmed`, `offset_held` | 0.5 mV, 1 mV | not measured: the trim search runs on the model, not built yet | listed |
| `thd`, `model_agreement` | -60 dB, 3% | not measured: the model is not built yet | listed |
| `noise` (stretch) | 60 uVrms | 372 uVrms (an estimate from .noise and kT/C, `signoff sim` after the CI run) | stretch, missed |

The filter does its job at every point, with the op-amps' finite gain (about 55) taken into the capacitor
ratios. Three things are short of the specification. The output common mode needs about 200 ns, not 100 ns, to
come within 30 mV of VDD/2 after turn-on, because the first stage must recharge the Miller capacitors by VDD/2.
The op-amp's input offset is several times its budget, so the trim reaches only about one sigma of the untrimmed
offset. The capacitor-mismatch offset drifts 0.86 mV (three sigma) from 1.1 V to 1.3 V, which is more than the
held-offset budget leaves (`doc/held-offset.md`). Each is listed in `signoff/pending` with its cause, and the design
failures met so far are in `doc/failure-notes/`.

The schematic is hand-written SPICE with junction areas and estimated wire loads, simulated in ngspice 45 with the
kit's models. No figure comes from a drawn layout or from the real-number model, which do not exist yet.

![out3 at tt](doc/response_tt.png)

The plot shows the differential input (a 0.2 V, 5 kHz tone from 10.2 us with a 0.2 V step at 30.2 us) and out3
sampled at the end of each ph2, the only phase in which it is valid, from a `response` run at tt, 1.1 V, 27 C on the
schematic (`signoff sim signoff/rajah.toml response --corner tt`, drawn by `tools/plot_response.py`).

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy and pytest,
and the sign-off tool `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN
means that everything that failed is on the pending list.

Run the filter's main job at typical (a step and a 5 kHz tone through the whole transistor filter):

    make response

Run the unit tests and every sign-off check, then print the pending list:

    make test

`.ci/run` installs the Python packages and runs `make test`.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| `rajah` (top) | `inp inn outp outn clk iref rst t0 t1 t2 t3 t4 t5 vdd vss` | 38 nMOS switches, cell instances, wire loads |
| `so_opamp` | `inp inn outp outn on onb hold trp trn vbt vbp vbn vdd vss` | two-stage switched op-amp with charge-sharing CMFB |
| `trim_dac` | `t0 t1 t2 t3 t4 t5 trp trn itrim vdd vss` | six steered binary currents of iref/64 per unit |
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
a quarter-size replica of the output stage at VDD/2.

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
| `loop` | command, double injection in the on state | `pm_diff_deg pm_cm_deg` | AC |
| `trim` | command, DC bit weights and filter transient | `untrimmed_mv step_mv range_mv` | 60 at tt |
| `noise` | command, `.noise` per op-amp plus kT/C | `input_uvrms` (an estimate) | AC |
| `clkgen`, `trim_dac` | block decks, run by hand at the crossings | dead times, widths, bit weights | 4, DC |

Every deck drives `clk` through 1 kOhm with 2 ns edges, the inputs, `rst` and the trim pins through 10 kOhm, `iref`
from a source with 50 MOhm of output resistance, and loads `outp` and `outn` with 0.5 pF each. The next stage
samples on ph2e onto its own 0.2 V reference and is shorted in ph1. The decks start from a defined state
(`benches/start.sp`): clock low, reset high and the floating plates at `vcmi`.
Outputs are judged only in their own op-amp's on phase. The measurement code is in `measure/` with its tests in
`tests/`.

## Simulator cost

A transient bench costs 6.0 s (response deck, 10 ns steps) to 6.5 s (settle deck, 5 ns steps) of CPU per simulated
clock cycle at tt, 1.1 V, 27 C, measured on 11-cycle runs with one ngspice thread each and seven runs on the eight
cores. In the CI run, with eight runs at once, it was 8.6 to 11.2 s per cycle for `response` (13 runs of 132
cycles), 8.9 to 12.7 s for `settle` (12 runs of 76) and 8.7 to 11.3 s for `startup` (12 runs of 43). The clock
generator's edges set the number of time steps, and device evaluation takes most of the time (23.4 s of
25.9 s in a 3-cycle run at tt, 1.3 V, 70 C).

The whole CI run (`.ci/run` in a fresh clone, empty HOME) took 85 minutes on this machine (8 cores), against the 30-minute aim. `response` dominates, with
about 1,700 of the 4,100 simulated cycles, followed by the `trim` bench's 20 untrimmed-offset transients and
`settle`.
