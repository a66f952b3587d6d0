# Crossings

Each block runs its shortest bench at the crossings that the ranges allow: slow and cold (ss, 0.95 V, 0 C), fast and hot at low supply (ff, 0.95 V, 70 C), and the passives against the transistors at 1.1 V and 27 C (ss MOS with bcs resistors and capacitors, ff MOS with wcs ones). The loop bench stands for the op-amps and the capacitor arrays, and `sweeps/bias_op.sp` (an operating point of the bias cell with the DAC on `itrim`) for the bias cell. Where the specification sets no limit, the expected range is the block's own design value from its schematic, with 20% either side for the bias currents and the DAC's unit.

| Block | Bench | Point | Figure | Result | Expected |
|---|---|---|---|---|---|
| clkgen | clkgen | ss, 0.95 V, 0 C | `dead12_ns` | 11.32, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `dead21_ns` | 10.71, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `width1_ns` | 489.1, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `width2_ns` | 488.8, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `early1_ns` | 9.671, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `early2_ns` | 9.668, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss, 0.95 V, 0 C | `ph2d_late_ns` | 7.467, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ss, 0.95 V, 0 C | `dnl_mid_lsb` | -0.01141, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ss, 0.95 V, 0 C | `mirror_ratio` | 1.085, met | 0.8 to 1.2 (trim DAC's design, unit of iref/64) |
| trim_dac | trim_dac | ss, 0.95 V, 0 C | `i0_na` | -0.0279, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ss, 0.95 V, 0 C | `vcmi_v` | 0.2275, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ss, 0.95 V, 0 C | `vbn_v` | 0.3986, met | 0.25 to 0.45 (bias cell's design, about 0.35 V) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vbt_ua` | 0.5314, missed | 0.8 to 1.2 (bias cell's design, 1 uA) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vbt1_ua` | 0.4011, missed | 0.7 to 1.05 (bias cell's design, 0.875 uA) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vbp_ua` | 1.868, met | 1.4 to 2.1 (bias cell's design, 1.75 uA) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vcmi_ua` | 2.15, met | 1.6 to 2.4 (bias cell's design, 2 uA) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_replica1_ua` | 2.134, missed | 3.2 to 4.8 (bias cell's design, 4 uA) |
| so_opamp | loop | ss, 0.95 V, 0 C | `pm_diff_deg` | 71.55, met | 55 or more (specification) |
| so_opamp | loop | ss, 0.95 V, 0 C | `pm_cm_deg` | 133.8, met | 55 or more (specification) |
| caps_so1 | loop | ss, 0.95 V, 0 C | `pm_diff_so1_deg` | 79.79, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ss, 0.95 V, 0 C | `pm_diff_so2_deg` | 85.74, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ss, 0.95 V, 0 C | `pm_diff_so3_deg` | 71.55, met | 55 or more (specification, SO3's own loop) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `dead12_ns` | 9.555, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `dead21_ns` | 9.136, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `width1_ns` | 490.9, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `width2_ns` | 490.4, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `early1_ns` | 8.621, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `early2_ns` | 8.447, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `ph2d_late_ns` | 6.12, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ff, 0.95 V, 70 C | `dnl_mid_lsb` | -0.9999, missed | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ff, 0.95 V, 70 C | `mirror_ratio` | 1.165, met | 0.8 to 1.2 (trim DAC's design, unit of iref/64) |
| trim_dac | trim_dac | ff, 0.95 V, 70 C | `i0_na` | -0.02271, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ff, 0.95 V, 70 C | `vcmi_v` | 0.2073, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ff, 0.95 V, 70 C | `vbn_v` | 0.2291, missed | 0.25 to 0.45 (bias cell's design, about 0.35 V) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vbt_ua` | 0.5808, missed | 0.8 to 1.2 (bias cell's design, 1 uA) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vbt1_ua` | 0.4381, missed | 0.7 to 1.05 (bias cell's design, 0.875 uA) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vbp_ua` | 2.04, met | 1.4 to 2.1 (bias cell's design, 1.75 uA) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vcmi_ua` | 2.365, met | 1.6 to 2.4 (bias cell's design, 2 uA) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_replica1_ua` | 2.359, missed | 3.2 to 4.8 (bias cell's design, 4 uA) |
| so_opamp | loop | ff, 0.95 V, 70 C | `pm_diff_deg` | 62.02, met | 55 or more (specification) |
| so_opamp | loop | ff, 0.95 V, 70 C | `pm_cm_deg` | 119.3, met | 55 or more (specification) |
| caps_so1 | loop | ff, 0.95 V, 70 C | `pm_diff_so1_deg` | 70.62, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ff, 0.95 V, 70 C | `pm_diff_so2_deg` | 81.04, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ff, 0.95 V, 70 C | `pm_diff_so3_deg` | 62.02, met | 55 or more (specification, SO3's own loop) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `dead12_ns` | 8.984, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `dead21_ns` | 8.588, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `width1_ns` | 491.3, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `width2_ns` | 491.1, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `early1_ns` | 7.993, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `early2_ns` | 7.986, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `ph2d_late_ns` | 5.833, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ss MOS, bcs res and cap, 1.1 V, 27 C | `dnl_mid_lsb` | -0.006518, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ss MOS, bcs res and cap, 1.1 V, 27 C | `mirror_ratio` | 1.152, met | 0.8 to 1.2 (trim DAC's design, unit of iref/64) |
| trim_dac | trim_dac | ss MOS, bcs res and cap, 1.1 V, 27 C | `i0_na` | -0.02775, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `vcmi_v` | 0.1994, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `vbn_v` | 0.3947, met | 0.25 to 0.45 (bias cell's design, about 0.35 V) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vbt_ua` | 0.5635, missed | 0.8 to 1.2 (bias cell's design, 1 uA) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vbt1_ua` | 0.4249, missed | 0.7 to 1.05 (bias cell's design, 0.875 uA) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vbp_ua` | 1.98, met | 1.4 to 2.1 (bias cell's design, 1.75 uA) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vcmi_ua` | 2.292, met | 1.6 to 2.4 (bias cell's design, 2 uA) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_replica1_ua` | 2.28, missed | 3.2 to 4.8 (bias cell's design, 4 uA) |
| so_opamp | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_deg` | 51.78, missed | 55 or more (specification) |
| so_opamp | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_cm_deg` | 126.7, met | 55 or more (specification) |
| caps_so1 | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_so1_deg` | 59.54, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_so2_deg` | 71.38, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_so3_deg` | 51.78, missed | 55 or more (specification, SO3's own loop) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `dead12_ns` | 7.141, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `dead21_ns` | 6.781, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `width1_ns` | 493.1, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `width2_ns` | 493, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `early1_ns` | 6.458, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `early2_ns` | 6.457, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `ph2d_late_ns` | 4.626, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ff MOS, wcs res and cap, 1.1 V, 27 C | `dnl_mid_lsb` | -0.0005795, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ff MOS, wcs res and cap, 1.1 V, 27 C | `mirror_ratio` | 1.225, missed | 0.8 to 1.2 (trim DAC's design, unit of iref/64) |
| trim_dac | trim_dac | ff MOS, wcs res and cap, 1.1 V, 27 C | `i0_na` | -0.0249, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `vcmi_v` | 0.261, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `vbn_v` | 0.2608, met | 0.25 to 0.45 (bias cell's design, about 0.35 V) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vbt_ua` | 0.601, missed | 0.8 to 1.2 (bias cell's design, 1 uA) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vbt1_ua` | 0.4529, missed | 0.7 to 1.05 (bias cell's design, 0.875 uA) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vbp_ua` | 2.11, missed | 1.4 to 2.1 (bias cell's design, 1.75 uA) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vcmi_ua` | 2.456, missed | 1.6 to 2.4 (bias cell's design, 2 uA) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_replica1_ua` | 2.453, missed | 3.2 to 4.8 (bias cell's design, 4 uA) |
| so_opamp | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_deg` | 67.99, met | 55 or more (specification) |
| so_opamp | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_cm_deg` | 122.3, met | 55 or more (specification) |
| caps_so1 | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_so1_deg` | 75.79, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_so2_deg` | 90.16, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_so3_deg` | 67.99, met | 55 or more (specification, SO3's own loop) |

19 of 88 rows missed.

This file is generated by `sweeps/plan.py` from the run of `for point in slow_cold:0.95:0 fast_hot_low:0.95:70 ss_passives_bcs:1.1:27 ff_passives_wcs:1.1:27; do set -- $(echo $point | tr : " "); signoff sim sweeps/sweeps.toml clkgen trim_dac bias_op loop --corner $1 --at vdd=$2 --at temp=$3 --schematic -j 4 --out build/sweeps/crossings/$1 || [ $? -eq 1 ] || exit 1; done` on the schematic. All figures come from the schematic (hand-written SPICE with estimated wire loads), not from a layout.
