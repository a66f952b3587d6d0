"""Sweep points and expectations"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sweeps import budget, records  # noqa: E402

MISMATCH_DOC = ROOT / "doc" / "mismatch.md"
MISMATCH_TITLE = "Mismatch sweeps"
MISMATCH_SECTIONS = ("Untrimmed offset", "Offset by device group", "Common mode by device group",
                     "Common mode under mismatch", "Loop under mismatch", "Settling at the trim code ends")
MISMATCH_INTRO = (
    "This record holds the longer sweeps of the filter's blocks, which run outside CI. The first five sections "
    "use the kit's mismatch models, which ngspice reads when the corner library is a `_mismatch` one, with fixed "
    "seeds. The last runs the settle bench at the ends of the trim code. You run each with its make target (`make"
    " offset-sigma`, `make offset-groups`, `make cm-groups`, `make cm-mismatch`, `make loop-mismatch`, `make "
    "settle-trim-codes`). A target rewrites only its own section, and each section names the command, the seeds "
    "and the view (schematic or extracted op-amp) that made it. The device-group sections come from the "
    "schematic, whose instance names they read."
)

LAYOUT_DOC = ROOT / "doc" / "layout-budget.md"
LAYOUT_TITLE = "Layout budget"
LAYOUT_SECTIONS = ("Phase margin against added capacitance",)
LAYOUT_INTRO = (
    "This record holds what the schematic leaves to the layout, from sweeps that run outside CI. You rebuild "
    "each section with its make target (`make margin-budget`), which names the command that made it."
)

LABELS = {
    "tt": "tt, 1.1 V, 27 C",
    "slow_cold": "ss, 0.95 V, 0 C",
    "fast_cold": "ff, 0.95 V, 0 C",
    "fast_hot_low": "ff, 0.95 V, 70 C",
    "fast_hot": "ff, 1.3 V, 70 C",
    "ss_passives_bcs": "ss MOS, bcs res and cap, 1.1 V, 27 C",
    "ff_passives_wcs": "ff MOS, wcs res and cap, 1.1 V, 27 C",
}

OFFSET_GROUPS_CORNER = "tt"
OFFSET_SIGMA_POINT = ("tt", 1.1, 27)
CM_GROUPS_CORNER = "slow_cold"
CM_COUPLING_POINT = ("fast_hot", 1.3, 70)
COMMON_MODE_DOC = ROOT / "doc" / "common-mode.md"
COMMON_MODE_TITLE = "Output common mode"
COMMON_MODE_INTRO = (
    "Each op-amp sets its output common mode with a switched-capacitor level shift on the gates of its "
    "common-mode sinks (`cmfb`). While the op-amp is off, its outputs sit at VDD and `cmfb` is held at `vbn`, "
    "the level at which the bias cell's output-stage replica sinks its share with its output at VDD/2. At "
    "turn-on the level-shift capacitors Cls, driven from `on`, lift `cmfb` while the sense capacitors Cs pull "
    "it down with the falling outputs. Charge conservation on `cmfb` then puts the common mode at "
    "VDD (1 - Cls/2Cs) + k (Vg - Vh), where Vg is the gate voltage the op-amp's own sinks need, Vh the held "
    "level and k the total capacitance on `cmfb` over 2Cs. Any capacitance from `cmfb` to a clock line adds "
    "to Cls, so the level moves by VDD/2Cs for each fF of it.\n\n"
    "Every clock edge turns one group of op-amps on and the other off, so two outputs move one way and four the "
    "other. The net step reaches `vbp` through the output sources' gate-drain capacitance, and each op-amp's "
    "common mode follows the source current until `vbp` recovers. The recovery time is the node's capacitance, "
    "mostly the six sources' gates, over the gm of its diode, so the `vbp` diode runs three source fingers. The "
    "common mode then reaches its level within about 100 ns of turn-on."
)
CM_POINTS = {"slow_cold": (0.95, 0), "fast_hot": (1.3, 70)}
LOOP_PILOT_CORNERS = ("tt", "slow_cold", "fast_cold", "fast_hot_low")

# settle corners with the supply, temperature and trim code pinned by --at
SETTLE_POINTS = (
    ("slow_cold", 0.95, 0),
    ("fast_hot", 1.3, 70),
)
SETTLE_CODES = (0, 63)

# crossing corners with the supply and temperature pinned by --at
CROSSING_POINTS = (
    ("slow_cold", 0.95, 0),
    ("fast_hot_low", 0.95, 70),
    ("ss_passives_bcs", 1.1, 27),
    ("ff_passives_wcs", 1.1, 27),
)
CROSSING_BENCHES = ("clkgen", "trim_dac", "bias_op", "loop")

SPEC = "specification"
CLOCK = "clock generator's design"
DAC = "trim DAC's design"
BIAS = "bias cell's design"

# (block, bench, figure, low, high, basis)
CROSSING_FIGURES = (
    ("clkgen", "clkgen", "dead12_ns", 3, None, CLOCK),
    ("clkgen", "clkgen", "dead21_ns", 3, None, CLOCK),
    ("clkgen", "clkgen", "width1_ns", 470, None, CLOCK),
    ("clkgen", "clkgen", "width2_ns", 470, None, CLOCK),
    ("clkgen", "clkgen", "early1_ns", 3, None, CLOCK),
    ("clkgen", "clkgen", "early2_ns", 3, None, CLOCK),
    ("clkgen", "clkgen", "ph2d_late_ns", 0, None, CLOCK + ", ph2d falls after ph1 rises"),
    ("trim_dac", "trim_dac", "dnl_mid_lsb", -0.1, 0.1, DAC),
    ("trim_dac", "trim_dac", "mirror_ratio", 0.8, 1.2, DAC + ", unit of 3 iref/160"),
    ("trim_dac", "trim_dac", "i0_na", None, 1.5, DAC + ", leakage under 0.1 unit"),
    ("bias", "bias_op", "vcmi_v", 0.1, 0.4, BIAS + ", pair headroom below VDD - 0.55 V"),
    ("bias", "bias_op", "vbn_v", 0.1, 0.45, BIAS + ", 0.28 V at tt"),
    ("bias", "bias_op", "replica_driver_pct", 45, 65, BIAS + ", sources at 5/3 of the drivers' current, 56% at tt"),
    # Branch currents within 20% of their figures at tt, 1.1 V, 27 C in the bias_op bench (schematic), which
    # sit about 16% over the fingers' nominal share of the 1 uA reference.
    ("bias", "bias_op", "i_vbt_ua", 0.93, 1.40, BIAS + ", 1.16 uA at tt"),
    ("bias", "bias_op", "i_vbt1_ua", 0.70, 1.05, BIAS + ", 0.88 uA at tt"),
    ("bias", "bias_op", "i_vcmi_ua", 1.42, 2.14, BIAS + ", 1.78 uA at tt"),
    ("bias", "bias_op", "i_replica1_ua", 1.89, 2.84, BIAS + ", 2.37 uA at tt"),
    ("bias", "bias_op", "i_itrim_ua", 0.98, 1.47, BIAS + ", 1.22 uA at tt"),
    ("bias", "bias_op", "vds_xmn4c_v", 0.15, None, BIAS + ", itrim cascode in saturation"),
    ("so_opamp", "loop", "pm_diff_deg", 55, None, SPEC),
    ("so_opamp", "loop", "pm_cm_deg", 55, None, SPEC),
    ("caps_so1", "loop", "pm_diff_so1_deg", 55, None, SPEC + ", SO1's own loop"),
    ("caps_so2", "loop", "pm_diff_so2_deg", 55, None, SPEC + ", SO2's own loop"),
    ("caps_so3", "loop", "pm_diff_so3_deg", 55, None, SPEC + ", SO3's own loop"),
)


def pinned_folder(corner, vdd, temp, code=None):
    """Return the run folder name that signoff sim gives a corner with --at vdd, temp and code."""
    swept = "" if code is None else f"_code_{float(code):.1f}"
    return f"{corner}{swept}_temp_{float(temp):.1f}_vdd_{vdd:g}"


def crossing_cases():
    cases = []
    for corner, vdd, temp in CROSSING_POINTS:
        folder = pinned_folder(corner, vdd, temp)
        for block, bench, name, low, high, basis in CROSSING_FIGURES:
            cases.append((block, bench, corner, folder, LABELS[corner], name, (low, high), basis))
    return cases


def settle_points():
    return [(corner, pinned_folder(corner, vdd, temp, code), LABELS[corner], code)
            for corner, vdd, temp in SETTLE_POINTS for code in SETTLE_CODES]


def loop_point(arguments):
    """Print the pilot's chosen corner for the main run."""
    chosen, spreads = records.choose_point(arguments.rundir, LOOP_PILOT_CORNERS)
    for corner, spread in spreads.items():
        records.progress(f"{corner}: widest DC gain sigma {spread:.2f} dB")
    print(chosen)


def margin_points(arguments):
    """Print each distinct worst point of the op-amps as corner:vdd:temp."""
    worst = budget.worst_points(arguments.rundir)
    for amplifier, (corner, vdd, temp, margin) in worst.items():
        records.progress(f"{amplifier}: {margin:.2f} deg at {budget.point_label(corner, vdd, temp)}")
    print(" ".join(dict.fromkeys(budget.point_key(*point[:3]) for point in worst.values())))


def write(arguments):
    target = arguments.target
    if target == "loop-point":
        loop_point(arguments)
        return
    if target == "margin-points":
        margin_points(arguments)
        return
    if target == "margin-loads":
        if arguments.netlists is None:
            raise records.MeasureError("margin-loads needs --netlists")
        print(" ".join(budget.write_netlists(arguments.netlists, arguments.rundir)))
        return
    if target == "offset-sigma":
        corner, vdd, temp = OFFSET_SIGMA_POINT
        body = records.offset_sigma(arguments.rundir, pinned_folder(corner, vdd, temp), LABELS[corner],
                                    arguments.command)
        records.write_section(arguments.doc or MISMATCH_DOC, MISMATCH_TITLE, "Untrimmed offset", body,
                               MISMATCH_INTRO, MISMATCH_SECTIONS)
    elif target == "offset-groups":
        body = records.offset_groups(arguments.rundir, OFFSET_GROUPS_CORNER, arguments.command)
        records.write_section(arguments.doc or MISMATCH_DOC, MISMATCH_TITLE, "Offset by device group", body,
                               MISMATCH_INTRO, MISMATCH_SECTIONS)
    elif target == "cm-groups":
        body = records.cm_groups(arguments.rundir, CM_GROUPS_CORNER, LABELS[CM_GROUPS_CORNER], arguments.command)
        records.write_section(arguments.doc or MISMATCH_DOC, MISMATCH_TITLE, "Common mode by device group", body,
                               MISMATCH_INTRO, MISMATCH_SECTIONS)
    elif target == "cm-coupling":
        corner, vdd, temp = CM_COUPLING_POINT
        body = records.cm_coupling(arguments.rundir, pinned_folder(corner, vdd, temp), LABELS[corner],
                                   arguments.command)
        records.write_section(arguments.doc or COMMON_MODE_DOC, COMMON_MODE_TITLE, "Coupling from cmfb to on",
                               body, COMMON_MODE_INTRO)
    elif target == "cm-mismatch":
        unknown = [corner for corner in arguments.corners if corner not in CM_POINTS]
        if unknown or not arguments.corners:
            raise records.MeasureError(f"cm-mismatch runs at {', '.join(CM_POINTS)}, not {' '.join(unknown)}")
        points = [(corner, pinned_folder(corner, *CM_POINTS[corner]), LABELS[corner]) for corner in arguments.corners]
        body = records.cm_mismatch(arguments.rundir, points, arguments.command)
        records.write_section(arguments.doc or MISMATCH_DOC, MISMATCH_TITLE, "Common mode under mismatch", body,
                               MISMATCH_INTRO, MISMATCH_SECTIONS)
    elif target == "loop-mismatch":
        if arguments.pilot is None or arguments.seconds is None:
            raise records.MeasureError("loop-mismatch needs --pilot and --seconds")
        corner = records.choose_point(arguments.pilot, LOOP_PILOT_CORNERS)[0]
        body = records.loop_mismatch(arguments.pilot, LOOP_PILOT_CORNERS, arguments.rundir, corner, LABELS,
                                     arguments.seconds, arguments.command)
        records.write_section(arguments.doc or MISMATCH_DOC, MISMATCH_TITLE, "Loop under mismatch", body,
                               MISMATCH_INTRO, MISMATCH_SECTIONS)
    elif target == "held-offset-caps":
        path = arguments.doc or ROOT / "doc" / "held-offset.md"
        path.write_text(records.held_offset(arguments.rundir, arguments.command))
        records.progress(f"wrote {path}")
    elif target == "settle-trim-codes":
        body = records.settle_codes(arguments.rundir, settle_points(), arguments.command)
        records.write_section(arguments.doc or MISMATCH_DOC, MISMATCH_TITLE, "Settling at the trim code ends",
                               body, MISMATCH_INTRO, MISMATCH_SECTIONS)
    elif target == "margin-budget":
        if arguments.corner_runs is None:
            raise records.MeasureError("margin-budget needs --corner-runs")
        body = budget.record(arguments.corner_runs, arguments.rundir, arguments.command)
        records.write_section(arguments.doc or LAYOUT_DOC, LAYOUT_TITLE, LAYOUT_SECTIONS[0], body, LAYOUT_INTRO,
                               LAYOUT_SECTIONS)
    elif target == "crossings":
        path = arguments.doc or ROOT / "doc" / "crossings.md"
        path.write_text(records.crossings(arguments.rundir, crossing_cases(), arguments.command))
        records.progress(f"wrote {path}")


TARGETS = ("offset-sigma", "offset-groups", "cm-groups", "cm-coupling", "cm-mismatch", "loop-point", "loop-mismatch", "held-offset-caps",
           "settle-trim-codes", "crossings", "margin-points", "margin-loads", "margin-budget")
ONLY_PRINT = ("loop-point", "margin-points", "margin-loads")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a sweep's record in doc/")
    parser.add_argument("target", choices=TARGETS)
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--command", default="")
    parser.add_argument("--doc", type=Path)
    parser.add_argument("--pilot", type=Path)
    parser.add_argument("--seconds", type=float)
    parser.add_argument("--netlists", type=Path)
    parser.add_argument("--corner-runs", type=Path)
    parser.add_argument("--corners", nargs="+", default=list(CM_POINTS))
    arguments = parser.parse_args(argv)
    if arguments.target not in ONLY_PRINT and not arguments.command:
        parser.error("--command is required")
    try:
        write(arguments)
    except (records.MeasureError, OSError) as error:
        records.progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
