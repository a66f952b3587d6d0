# Crossings

Each block runs its shortest bench at the crossings that the ranges allow: slow and cold (ss, 0.95 V, 0 C), fast and hot at low supply (ff, 0.95 V, 70 C), and the passives against the transistors at 1.1 V and 27 C (ss MOS with bcs resistors and capacitors, ff MOS with wcs ones). The loop bench stands for the op-amps and the capacitor arrays, and `sweeps/bias_op.sp` (an operating point of the bias cell with the DAC on `itrim`) for the bias cell. Where the specification sets no limit, the expected range is the block's own design value from its schematic, with 20% either side for the bias currents and the DAC's unit.

| Block | Bench | Point | Figure | Result | Expected |
|---|---|---|---|---|---|
| clkgen | clkgen | ss, 0.95 V, 0 C | `dead12_ns` | 11.27, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `dead21_ns` | 10.73, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `width1_ns` | 489.2, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `width2_ns` | 488.8, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `early1_ns` | 9.739, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `early2_ns` | 9.687, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `ph2d_late_ns` | 9.693, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ss, 0.95 V, 0 C | `dnl_mid_lsb` | -0.01142, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ss, 0.95 V, 0 C | `mirror_ratio` | 1.085, met | 0.8 to 1.2 (trim DAC's design, unit of iref/64) |
| trim_dac | trim_dac | ss, 0.95 V, 0 C | `i0_na` | -0.0279, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ss, 0.95 V, 0 C | `vcmi_v` | 0.2275, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ss, 0.95 V, 0 C | `vbn_v` | 0.3986, met | 0.25 to 0.45 (bias cell's design, about 0.35 V) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vbt_ua` | 0.5314, met | 0.47 to 0.7 (bias cell's design, 0.58 uA at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vbt1_ua` | 0.4011, met | 0.35 to 0.53 (bias cell's design, 0.44 uA at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vbp_ua` | 1.868, met | 1.64 to 2.45 (bias cell's design, 2.04 uA at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vcmi_ua` | 2.15, met | 1.9 to 2.85 (bias cell's design, 2.37 uA at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_replica1_ua` | 2.134, met | 1.89 to 2.84 (bias cell's design, 2.36 uA at tt) |
| so_opamp | loop | ss, 0.95 V, 0 C | `pm_diff_deg` | 71.63, met | 55 or more (specification) |
| so_opamp | loop | ss, 0.95 V, 0 C | `pm_cm_deg` | 134.7, met | 55 or more (specification) |
| caps_so1 | loop | ss, 0.95 V, 0 C | `pm_diff_so1_deg` | 79.91, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ss, 0.95 V, 0 C | `pm_diff_so2_deg` | 85.78, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ss, 0.95 V, 0 C | `pm_diff_so3_deg` | 71.63, met | 55 or more (specification, SO3's own loop) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `dead12_ns` | 9.568, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `dead21_ns` | 9.127, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `width1_ns` | 490.8, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `width2_ns` | 490.5, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `early1_ns` | 8.615, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `early2_ns` | 8.58, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `ph2d_late_ns` | 8.279, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ff, 0.95 V, 70 C | `dnl_mid_lsb` | -0.001524, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ff, 0.95 V, 70 C | `mirror_ratio` | 1.184, met | 0.8 to 1.2 (trim DAC's design, unit of iref/64) |
| trim_dac | trim_dac | ff, 0.95 V, 70 C | `i0_na` | -0.02271, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ff, 0.95 V, 70 C | `vcmi_v` | 0.2073, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ff, 0.95 V, 70 C | `vbn_v` | 0.2291, missed | 0.25 to 0.45 (bias cell's design, about 0.35 V) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vbt_ua` | 0.5808, met | 0.47 to 0.7 (bias cell's design, 0.58 uA at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vbt1_ua` | 0.4381, met | 0.35 to 0.53 (bias cell's design, 0.44 uA at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vbp_ua` | 2.04, met | 1.64 to 2.45 (bias cell's design, 2.04 uA at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vcmi_ua` | 2.365, met | 1.9 to 2.85 (bias cell's design, 2.37 uA at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_replica1_ua` | 2.359, met | 1.89 to 2.84 (bias cell's design, 2.36 uA at tt) |
| so_opamp | loop | ff, 0.95 V, 70 C | `pm_diff_deg` | 62.15, met | 55 or more (specification) |
| so_opamp | loop | ff, 0.95 V, 70 C | `pm_cm_deg` | 120.3, met | 55 or more (specification) |
| caps_so1 | loop | ff, 0.95 V, 70 C | `pm_diff_so1_deg` | 70.77, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ff, 0.95 V, 70 C | `pm_diff_so2_deg` | 81.1, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ff, 0.95 V, 70 C | `pm_diff_so3_deg` | 62.15, met | 55 or more (specification, SO3's own loop) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `dead12_ns` | 9.004, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `dead21_ns` | 8.577, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `width1_ns` | 491.3, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `width2_ns` | 491.1, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `early1_ns` | 7.993, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `early2_ns` | 8.009, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `ph2d_late_ns` | 7.678, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ss MOS, bcs res and cap, 1.1 V, 27 C | `dnl_mid_lsb` | -0.006521, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ss MOS, bcs res and cap, 1.1 V, 27 C | `mirror_ratio` | 1.152, met | 0.8 to 1.2 (trim DAC's design, unit of iref/64) |
| trim_dac | trim_dac | ss MOS, bcs res and cap, 1.1 V, 27 C | `i0_na` | -0.02775, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `vcmi_v` | 0.1994, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `vbn_v` | 0.3947, met | 0.25 to 0.45 (bias cell's design, about 0.35 V) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vbt_ua` | 0.5635, met | 0.47 to 0.7 (bias cell's design, 0.58 uA at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vbt1_ua` | 0.4249, met | 0.35 to 0.53 (bias cell's design, 0.44 uA at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vbp_ua` | 1.98, met | 1.64 to 2.45 (bias cell's design, 2.04 uA at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vcmi_ua` | 2.292, met | 1.9 to 2.85 (bias cell's design, 2.37 uA at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_replica1_ua` | 2.28, met | 1.89 to 2.84 (bias cell's design, 2.36 uA at tt) |
| so_opamp | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_deg` | 51.91, missed | 55 or more (specification) |
| so_opamp | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_cm_deg` | 125.2, met | 55 or more (specification) |
| caps_so1 | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_so1_deg` | 59.69, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_so2_deg` | 71.49, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_so3_deg` | 51.91, missed | 55 or more (specification, SO3's own loop) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `dead12_ns` | 7.174, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `dead21_ns` | 6.805, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `width1_ns` | 493.1, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `width2_ns` | 492.9, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `early1_ns` | 6.394, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `early2_ns` | 6.363, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `ph2d_late_ns` | 6.166, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ff MOS, wcs res and cap, 1.1 V, 27 C | `dnl_mid_lsb` | -0.0005777, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ff MOS, wcs res and cap, 1.1 V, 27 C | `mirror_ratio` | 1.225, missed | 0.8 to 1.2 (trim DAC's design, unit of iref/64) |
| trim_dac | trim_dac | ff MOS, wcs res and cap, 1.1 V, 27 C | `i0_na` | -0.0249, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `vcmi_v` | 0.261, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `vbn_v` | 0.2608, met | 0.25 to 0.45 (bias cell's design, about 0.35 V) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vbt_ua` | 0.601, met | 0.47 to 0.7 (bias cell's design, 0.58 uA at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vbt1_ua` | 0.4529, met | 0.35 to 0.53 (bias cell's design, 0.44 uA at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vbp_ua` | 2.11, met | 1.64 to 2.45 (bias cell's design, 2.04 uA at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vcmi_ua` | 2.456, met | 1.9 to 2.85 (bias cell's design, 2.37 uA at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_replica1_ua` | 2.453, met | 1.89 to 2.84 (bias cell's design, 2.36 uA at tt) |
| so_opamp | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_deg` | 68.27, met | 55 or more (specification) |
| so_opamp | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_cm_deg` | 124, met | 55 or more (specification) |
| caps_so1 | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_so1_deg` | 76.19, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_so2_deg` | 90.22, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_so3_deg` | 68.27, met | 55 or more (specification, SO3's own loop) |

4 of 88 rows missed.

This file is generated by `sweeps/plan.py` from the run of `for point in slow_cold:0.95:0 fast_hot_low:0.95:70 ss_passives_bcs:1.1:27 ff_passives_wcs:1.1:27; do set -- $(echo $point | tr : " "); signoff sim sweeps/sweeps.toml clkgen trim_dac bias_op loop --corner $1 --at vdd=$2 --at temp=$3 --schematic -j 2 --out build/sweeps/crossings/$1 || [ $? -eq 1 ] || exit 1; done` on the schematic. All figures come from the schematic (hand-written SPICE with estimated wire loads), not from a layout.
