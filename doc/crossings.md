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
| trim_dac | trim_dac | ss, 0.95 V, 0 C | `dnl_mid_lsb` | 0.001374, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ss, 0.95 V, 0 C | `mirror_ratio` | 0.991, met | 0.8 to 1.2 (trim DAC's design, unit of 3 iref/160) |
| trim_dac | trim_dac | ss, 0.95 V, 0 C | `i0_na` | -0.02783, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ss, 0.95 V, 0 C | `vcmi_v` | 0.2271, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ss, 0.95 V, 0 C | `vbn_v` | 0.3303, met | 0.1 to 0.45 (bias cell's design, 0.28 V at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `replica_driver_pct` | 59.31, met | 45 to 65 (bias cell's design, sources at 5/3 of the drivers' current, 56% at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vbt_ua` | 1.063, met | 0.93 to 1.4 (bias cell's design, 1.16 uA at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vbt1_ua` | 0.8021, met | 0.7 to 1.05 (bias cell's design, 0.88 uA at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_vcmi_ua` | 1.613, met | 1.42 to 2.14 (bias cell's design, 1.78 uA at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_replica1_ua` | 2.134, met | 1.89 to 2.84 (bias cell's design, 2.37 uA at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `i_itrim_ua` | 1.196, met | 0.98 to 1.47 (bias cell's design, 1.22 uA at tt) |
| bias | bias_op | ss, 0.95 V, 0 C | `vds_xmn4c_v` | 0.1958, met | 0.15 or more (bias cell's design, itrim cascode in saturation) |
| so_opamp | loop | ss, 0.95 V, 0 C | `pm_diff_deg` | 70.45, met | 55 or more (specification) |
| so_opamp | loop | ss, 0.95 V, 0 C | `pm_cm_deg` | 129.3, met | 55 or more (specification) |
| caps_so1 | loop | ss, 0.95 V, 0 C | `pm_diff_so1_deg` | 78.49, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ss, 0.95 V, 0 C | `pm_diff_so2_deg` | 84.63, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ss, 0.95 V, 0 C | `pm_diff_so3_deg` | 70.45, met | 55 or more (specification, SO3's own loop) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `dead12_ns` | 9.568, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `dead21_ns` | 9.127, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `width1_ns` | 490.8, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `width2_ns` | 490.5, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `early1_ns` | 8.615, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `early2_ns` | 8.58, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff, 0.95 V, 70 C | `ph2d_late_ns` | 8.279, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ff, 0.95 V, 70 C | `dnl_mid_lsb` | 0.005549, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ff, 0.95 V, 70 C | `mirror_ratio` | 1.015, met | 0.8 to 1.2 (trim DAC's design, unit of 3 iref/160) |
| trim_dac | trim_dac | ff, 0.95 V, 70 C | `i0_na` | -0.01908, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ff, 0.95 V, 70 C | `vcmi_v` | 0.207, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ff, 0.95 V, 70 C | `vbn_v` | 0.2229, met | 0.1 to 0.45 (bias cell's design, 0.28 V at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `replica_driver_pct` | 56.6, met | 45 to 65 (bias cell's design, sources at 5/3 of the drivers' current, 56% at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vbt_ua` | 1.162, met | 0.93 to 1.4 (bias cell's design, 1.16 uA at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vbt1_ua` | 0.8761, met | 0.7 to 1.05 (bias cell's design, 0.88 uA at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_vcmi_ua` | 1.774, met | 1.42 to 2.14 (bias cell's design, 1.78 uA at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_replica1_ua` | 2.358, met | 1.89 to 2.84 (bias cell's design, 2.37 uA at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `i_itrim_ua` | 1.225, met | 0.98 to 1.47 (bias cell's design, 1.22 uA at tt) |
| bias | bias_op | ff, 0.95 V, 70 C | `vds_xmn4c_v` | 0.3953, met | 0.15 or more (bias cell's design, itrim cascode in saturation) |
| so_opamp | loop | ff, 0.95 V, 70 C | `pm_diff_deg` | 63.95, met | 55 or more (specification) |
| so_opamp | loop | ff, 0.95 V, 70 C | `pm_cm_deg` | 131.2, met | 55 or more (specification) |
| caps_so1 | loop | ff, 0.95 V, 70 C | `pm_diff_so1_deg` | 71.86, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ff, 0.95 V, 70 C | `pm_diff_so2_deg` | 81.56, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ff, 0.95 V, 70 C | `pm_diff_so3_deg` | 63.95, met | 55 or more (specification, SO3's own loop) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `dead12_ns` | 9.004, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `dead21_ns` | 8.577, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `width1_ns` | 491.3, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `width2_ns` | 491.1, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `early1_ns` | 7.993, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `early2_ns` | 8.009, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ss MOS, bcs res and cap, 1.1 V, 27 C | `ph2d_late_ns` | 7.678, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ss MOS, bcs res and cap, 1.1 V, 27 C | `dnl_mid_lsb` | 0.00184, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ss MOS, bcs res and cap, 1.1 V, 27 C | `mirror_ratio` | 1.001, met | 0.8 to 1.2 (trim DAC's design, unit of 3 iref/160) |
| trim_dac | trim_dac | ss MOS, bcs res and cap, 1.1 V, 27 C | `i0_na` | -0.02758, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `vcmi_v` | 0.199, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `vbn_v` | 0.3141, met | 0.1 to 0.45 (bias cell's design, 0.28 V at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `replica_driver_pct` | 56.73, met | 45 to 65 (bias cell's design, sources at 5/3 of the drivers' current, 56% at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vbt_ua` | 1.127, met | 0.93 to 1.4 (bias cell's design, 1.16 uA at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vbt1_ua` | 0.8499, met | 0.7 to 1.05 (bias cell's design, 0.88 uA at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_vcmi_ua` | 1.719, met | 1.42 to 2.14 (bias cell's design, 1.78 uA at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_replica1_ua` | 2.279, met | 1.89 to 2.84 (bias cell's design, 2.37 uA at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `i_itrim_ua` | 1.205, met | 0.98 to 1.47 (bias cell's design, 1.22 uA at tt) |
| bias | bias_op | ss MOS, bcs res and cap, 1.1 V, 27 C | `vds_xmn4c_v` | 0.3625, met | 0.15 or more (bias cell's design, itrim cascode in saturation) |
| so_opamp | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_deg` | 55.89, met | 55 or more (specification) |
| so_opamp | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_cm_deg` | 124.1, met | 55 or more (specification) |
| caps_so1 | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_so1_deg` | 63.3, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_so2_deg` | 74.21, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ss MOS, bcs res and cap, 1.1 V, 27 C | `pm_diff_so3_deg` | 55.89, met | 55 or more (specification, SO3's own loop) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `dead12_ns` | 7.174, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `dead21_ns` | 6.805, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `width1_ns` | 493.1, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `width2_ns` | 492.9, met | 470 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `early1_ns` | 6.394, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `early2_ns` | 6.363, met | 3 or more (clock generator's design) |
| clkgen | clkgen | ff MOS, wcs res and cap, 1.1 V, 27 C | `ph2d_late_ns` | 6.166, met | 0 or more (clock generator's design, ph2d falls after ph1 rises) |
| trim_dac | trim_dac | ff MOS, wcs res and cap, 1.1 V, 27 C | `dnl_mid_lsb` | 0.005066, met | -0.1 to 0.1 (trim DAC's design) |
| trim_dac | trim_dac | ff MOS, wcs res and cap, 1.1 V, 27 C | `mirror_ratio` | 1.03, met | 0.8 to 1.2 (trim DAC's design, unit of 3 iref/160) |
| trim_dac | trim_dac | ff MOS, wcs res and cap, 1.1 V, 27 C | `i0_na` | -0.02276, met | 1.5 or less (trim DAC's design, leakage under 0.1 unit) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `vcmi_v` | 0.2606, met | 0.1 to 0.4 (bias cell's design, pair headroom below VDD - 0.55 V) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `vbn_v` | 0.2497, met | 0.1 to 0.45 (bias cell's design, 0.28 V at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `replica_driver_pct` | 55.37, met | 45 to 65 (bias cell's design, sources at 5/3 of the drivers' current, 56% at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vbt_ua` | 1.202, met | 0.93 to 1.4 (bias cell's design, 1.16 uA at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vbt1_ua` | 0.9059, met | 0.7 to 1.05 (bias cell's design, 0.88 uA at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_vcmi_ua` | 1.842, met | 1.42 to 2.14 (bias cell's design, 1.78 uA at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_replica1_ua` | 2.452, met | 1.89 to 2.84 (bias cell's design, 2.37 uA at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `i_itrim_ua` | 1.24, met | 0.98 to 1.47 (bias cell's design, 1.22 uA at tt) |
| bias | bias_op | ff MOS, wcs res and cap, 1.1 V, 27 C | `vds_xmn4c_v` | 0.493, met | 0.15 or more (bias cell's design, itrim cascode in saturation) |
| so_opamp | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_deg` | 69.17, met | 55 or more (specification) |
| so_opamp | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_cm_deg` | 120.8, met | 55 or more (specification) |
| caps_so1 | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_so1_deg` | 76.21, met | 55 or more (specification, SO1's own loop) |
| caps_so2 | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_so2_deg` | 90.51, met | 55 or more (specification, SO2's own loop) |
| caps_so3 | loop | ff MOS, wcs res and cap, 1.1 V, 27 C | `pm_diff_so3_deg` | 69.17, met | 55 or more (specification, SO3's own loop) |

Every one of the 96 rows is met.

This file is generated by `sweeps/plan.py` from the run of `for point in slow_cold:0.95:0 fast_hot_low:0.95:70 ss_passives_bcs:1.1:27 ff_passives_wcs:1.1:27; do set -- $(echo $point | tr : " "); signoff sim sweeps/sweeps.toml clkgen trim_dac bias_op loop --corner $1 --at vdd=$2 --at temp=$3 -j 1 --out build/sweeps/crossings/$1 || [ $? -eq 1 ] || exit 1; done`. The op-amps are simulated from the extracted layout (Magic's netlist with each transistor's fingers merged, `make extract`), and the bias cell, trim DAC, clock generator and capacitor arrays from their schematics with estimated wire loads.
