"""Sweep script tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import offset_drift, trimbench, wave
from measure.wave import MeasureError
from sweeps import budget, cm_coupling, cm_groups, plan, records

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.1


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


groups = load("offset_groups", "sweeps/offset_groups.py")

OPAMP = """.subckt so_opamp inp inn outp outn on onb hold trp trn vbt vbp vbn vdd vss
XMtail tail vbt vdd vdd sg13_lv_pmos w=32u l=2u ng=16
XMton tsrc onb tail vdd sg13_lv_pmos w=4u l=0.13u
XRdp tsrc trp vss rppd w=1u l=15u
XMpair1 o1p inp srcp tsrc sg13_lv_pmos w=12u l=1.5u
XMpair2 o1n inn srcn tsrc sg13_lv_pmos w=12u l=1.5u
XMld1 o1p o1p vss vss sg13_lv_nmos w=2u l=2u
XMlx1 o1p o1n vss vss sg13_lv_nmos w=1.5u l=2u
XMsrcp outp vbp vdd vdd sg13_lv_pmos w=40u l=1u
XMdrp outp o1p csp vss sg13_lv_nmos
+ w=4u l=1u ng=4
XMkp outp cmfb csp vss sg13_lv_nmos w=6u l=2u ng=8
XCcp0 mzp outp cap_cmim w=7u l=7u
XWo1 o1p vss cparasitic c=10f
.ends so_opamp
"""
BIAS = """.subckt bias iref vbt vbt1 vbp vbn vcmi itrim vdd vss
XMn0 iref iref vss vss sg13_lv_nmos w=4u l=4u ng=8
XRc vcmi vss vss rppd w=0.5u l=190u
.ends bias
"""
DAC = """.subckt trim_dac t0 t1 t2 t3 t4 t5 trp trn itrim vdd vss
XU0 src0 itrim vdd vdd sg13_lv_pmos w=2u l=16u
.ends trim_dac
"""
NETLIST = OPAMP + BIAS + DAC


# Device groups

def test_groups_take_the_longest_prefix():
    found = groups.classify(groups.devices(NETLIST))
    assert found["XMtail"] == {("so_opamp", "XMtail")}
    assert found["XM"] == {("so_opamp", "XMton")}
    assert found["XMk"] == {("so_opamp", "XMkp")}
    assert found["XMdr"] == {("so_opamp", "XMdrp")}
    assert found["Xbias"] == {("bias", "XMn0"), ("bias", "XRc")}
    assert found["Xtrim"] == {("trim_dac", "XU0")}


def test_parasitic_loads_are_no_devices():
    assert "XWo1" not in groups.devices(NETLIST)["so_opamp"]


def test_device_in_no_group_fails():
    with pytest.raises(MeasureError, match="XQ1"):
        groups.classify(groups.devices(NETLIST.replace("XMton ", "XQ1 ")))


def test_group_without_device_fails():
    with pytest.raises(MeasureError, match="XMsrc"):
        groups.classify(groups.devices(NETLIST.replace("XMsrcp ", "XMsp ")))


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="trim_dac"):
        groups.classify(groups.devices(OPAMP + BIAS))


def test_only_the_kept_group_keeps_its_mismatch():
    found = groups.classify(groups.devices(NETLIST))
    text = groups.mismatched_only(NETLIST, found["XMpair"])
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "mm_ok" not in lines["XMpair1"] and "mm_ok" not in lines["XMpair2"]
    assert lines["XMld1"].endswith("mm_ok=0")
    assert lines["XMdrp"].endswith("ng=4 mm_ok=0")
    assert lines["XRc"].endswith("mm_ok=0")
    assert "mm_ok" not in lines["XWo1"]


def test_device_that_sets_mm_ok_already_fails():
    with pytest.raises(MeasureError):
        groups.mismatched_only(NETLIST.replace("w=2u l=2u\n", "w=2u l=2u mm_ok=1\n"), set())


def test_fixture_loses_its_mismatch_but_not_the_title():
    deck = "* title\nXR1p outp inn 0 rppd w=0.5u l=1540u\n.subckt x a\nXRi a 0 0 rppd\n.ends x\n.control\nop\n.endc\n"
    lines = groups.quiet_fixture(deck).splitlines()
    assert lines[0] == "* title"
    assert lines[1].endswith("mm_ok=0")
    assert "mm_ok" not in lines[3]


def test_deck_without_fixture_fails():
    with pytest.raises(MeasureError):
        groups.quiet_fixture("* title\nVdd vdd 0 1\n")


def trim_log(vid_uv, probe_vid_uv=None):
    lines = []
    for code in trimbench.CODES:
        lines.append(f"trim_point {code} {vid_uv} 1000 550000")
    probe = vid_uv + 10 if probe_vid_uv is None else probe_vid_uv
    lines.append(f"trim_point probe {probe} {1000 + 400} 550000")
    return "\n".join(lines)


def test_offsets_of_a_known_log():
    input_uv, output_mv, gain = groups.offsets(trim_log(-100))
    assert input_uv == pytest.approx(100)
    assert output_mv == pytest.approx(-0.1 * (4.0625 + 4 + 4) / 4)
    assert gain == pytest.approx(40)


def test_garbled_trim_log_fails():
    with pytest.raises(MeasureError):
        groups.offsets(trim_log(-100).replace("trim_point 32 -100", "trim_point 32 x"))


# Figures, statistics and sections

def test_figures_are_parsed_and_repeats_must_agree():
    text = "settle_ns = 151.2\nt1r = 2.5e-06 targ=2.5e-06\nnote = text\nsettle_ns = 151.2\n"
    assert records.parse_figures(text) == {"settle_ns": 151.2}
    with pytest.raises(MeasureError):
        records.parse_figures("a = 1\na = 2\n")
    with pytest.raises(MeasureError):
        records.parse_figures("a = nan\n")


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="cm_end_so2_mv"):
        records.need({"cm_end_so1_mv": 1.0}, ["cm_end_so1_mv", "cm_end_so2_mv"], "run")


def test_statistics_and_worst_in_both_orders():
    mean, sigma, worst = records.statistics([2.0, -3.0])
    assert mean == pytest.approx(-0.5)
    assert sigma == pytest.approx(np.std([2.0, -3.0], ddof=1))
    assert worst == -3.0
    assert records.statistics([-3.0, 2.0])[2] == -3.0
    assert records.statistics([3.0, -2.0])[2] == 3.0


def test_one_sample_is_no_sigma():
    with pytest.raises(MeasureError):
        records.statistics([1.0])


def test_section_is_replaced_in_place():
    text = "# Title\n\n## First\n\nold one\n\n## Second\n\nkeep\n"
    updated = records.replace_section(text, "Title", "First", "new one")
    assert updated == "# Title\n\n## First\n\nnew one\n\n## Second\n\nkeep\n"
    last = records.replace_section(updated, "Title", "Second", "changed")
    assert last.endswith("## Second\n\nchanged\n") and "new one" in last


def test_new_section_goes_at_the_end_of_a_new_file():
    assert records.replace_section("", "Title", "First", "body") == "# Title\n\n## First\n\nbody\n"


def test_sample_folders_sorted_by_seed(tmp_path):
    for seed in (430002, 430001):
        (tmp_path / "spec" / "loop" / f"tt_sample_{seed}").mkdir(parents=True)
    assert list(records.sample_folders(tmp_path, "loop", "tt")) == [430001, 430002]
    with pytest.raises(MeasureError):
        records.sample_folders(tmp_path, "loop", "slow_cold")


# Loop latch and pilot

def loop_sample(so1, so2=25.0, so3=32.0):
    return {"gain": {"so1": so1, "so2": so2, "so3": so3}, "figures": None}


def test_sign_change_and_collapse_are_latches():
    samples = {1: loop_sample(31.0), 2: loop_sample(-30.0), 3: loop_sample(32.0), 4: loop_sample(15.0),
               5: loop_sample(31.5)}
    found = records.latched(samples)
    assert set(found) == {2, 4}
    assert "sign" in found[2]


def test_no_latch_in_a_tight_spread():
    assert records.latched({1: loop_sample(31.0), 2: loop_sample(30.0), 3: loop_sample(32.0)}) == {}


def test_pilot_picks_the_widest_spread_in_either_order(monkeypatch):
    spreads = {"tt": 0.5, "slow_cold": 1.5}
    monkeypatch.setattr(records, "pilot_spread", lambda folder, corner: spreads[corner])
    assert records.choose_point(Path("x"), ["tt", "slow_cold"])[0] == "slow_cold"
    assert records.choose_point(Path("x"), ["slow_cold", "tt"])[0] == "slow_cold"
    spreads.update(tt=2.0)
    assert records.choose_point(Path("x"), ["slow_cold", "tt"])[0] == "tt"


# Clock phases

def square(t, high_from, high_to):
    """Return a phase that is high from high_from to high_to ns into each 1 us cycle, with 2 ns edges."""
    phase = ((t - 1e-6) % 1e-6) * 1e9
    rise = np.clip((phase - high_from) / 2, 0, 1)
    fall = np.clip((high_to - phase) / 2, 0, 1)
    level = np.minimum(rise, fall) * VDD
    return np.where(t >= 1e-6, level, 0.0)


# Records from run folders

def write_log(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_crossing_rows_meet_miss_and_fail_to_run(tmp_path):
    write_log(tmp_path / "slow_cold" / "spec" / "clkgen" / "slow_cold_temp_0.0_vdd_0.95", "run.log",
              "dead12_ns = 4.1\nwidth1_ns = 460\n")
    folder = "slow_cold_temp_0.0_vdd_0.95"
    cases = [
        ("clkgen", "clkgen", "slow_cold", folder, "ss", "dead12_ns", (3, None), "design"),
        ("clkgen", "clkgen", "slow_cold", folder, "ss", "width1_ns", (470, None), "design"),
        ("bias", "bias_op", "slow_cold", folder, "ss", "vcmi_v", (0.1, 0.4), "design"),
    ]
    text = records.crossings(tmp_path, cases, "make crossings")
    assert "4.1, met" in text
    assert "460, missed" in text
    assert "failed to run" in text
    assert "2 of 3 rows missed" in text


def test_settle_record_needs_every_figure(tmp_path):
    folder = tmp_path / "slow_cold" / "spec" / "settle" / "slow_cold_code_0.0_temp_0.0_vdd_0.95"
    write_log(folder, "post.log", "settle_ns = 200\ncm_error_mv = 40\ncm_end_so1_mv = 3\ncm_end_so2_mv = 1\n")
    points = [("slow_cold", "slow_cold_code_0.0_temp_0.0_vdd_0.95", "ss", 0)]
    with pytest.raises(MeasureError, match="cm_end_so3_mv"):
        records.settle_codes(tmp_path, points, "make settle-trim-codes")
    (folder / "post.log").write_text((folder / "post.log").read_text() + "cm_end_so3_mv = -2\n")
    assert "| ss | 0 | 200.0 | 40.00 | +3.00 | +1.00 | -2.00 |" in records.settle_codes(tmp_path, points, "make")


def test_held_offset_record_from_a_summary(tmp_path):
    offsets = {"1": {"1.1": 1.0, "1.3": 1.5}, "2": {"1.1": -2.0, "1.3": -2.2}}
    drift, _, _ = offset_drift.summary(offsets)
    offset_drift.write_summary(tmp_path / "summary.csv", offsets, drift)
    text = records.held_offset(tmp_path, "make held-offset-caps")
    three_sigma = 3 * np.std([0.5, -0.2], ddof=1)
    assert f"three sigma is {three_sigma:.2f} mV" in text
    assert "| 2 | -2.000 | -2.200 | -0.200 |" in text
    assert "make held-offset-caps" in text


def test_run_folders_follow_the_pinned_point():
    assert plan.pinned_folder("slow_cold", 0.95, 0) == "slow_cold_temp_0.0_vdd_0.95"
    assert plan.pinned_folder("fast_hot", 1.3, 70, 63) == "fast_hot_code_63.0_temp_70.0_vdd_1.3"
    assert [point[3] for point in plan.settle_points()] == [0, 63, 0, 63]
    cases = plan.crossing_cases()
    assert len(cases) == len(plan.CROSSING_POINTS) * len(plan.CROSSING_FIGURES)


def test_sweeps_configuration_tracks_the_sign_off_one():
    import tomllib

    sweeps = tomllib.loads((ROOT / "sweeps" / "sweeps.toml").read_text())
    signoff = tomllib.loads((ROOT / "signoff" / "rajah.toml").read_text())
    assert sweeps["library"]["cells"] == signoff["library"]["cells"]
    assert sweeps["spice"] == signoff["spice"]
    loop = {bench["name"]: bench for bench in signoff["bench"]}["loop"]
    assert {bench["name"]: bench for bench in sweeps["bench"]}["loop"] == loop


def test_new_section_keeps_the_document_order():
    order = ("First", "Second", "Third")
    text = "# Title\n\n## Third\n\nlast\n"
    text = records.replace_section(text, "Title", "First", "one", order=order)
    text = records.replace_section(text, "Title", "Second", "two", order=order)
    assert [line for line in text.splitlines() if line.startswith("## ")] == ["## First", "## Second", "## Third"]


def test_settle_codes_with_identical_figures_fail(tmp_path):
    figures = "settle_ns = 200\ncm_error_mv = 40\ncm_end_so1_mv = 3\ncm_end_so2_mv = 1\ncm_end_so3_mv = -2\n"
    points = []
    for code in (0, 63):
        name = f"slow_cold_code_{code:.1f}_temp_0.0_vdd_0.95"
        write_log(tmp_path / "slow_cold" / "spec" / "settle" / name, "post.log", figures)
        points.append(("slow_cold", name, "ss", code))
    with pytest.raises(MeasureError, match="no effect"):
        records.settle_codes(tmp_path, points, "make")


# Margin budget

def loop_log(folder, margins):
    folder.mkdir(parents=True)
    lines = [f"pm_diff_{amplifier}_deg = {margin}" for amplifier, margin in zip(records.AMPLIFIERS, margins)]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_loads_go_into_the_opamp_only():
    text = NETLIST.replace("XWo1 o1p vss cparasitic c=10f\n", "")
    loaded = budget.add_loads(text, "o1_20f")
    added = [line for line in loaded.splitlines() if line.startswith("XWbudget")]
    print("\n".join(added))
    assert added == ["XWbudgeto1p o1p vss cparasitic c=20f", "XWbudgeto1n o1n vss cparasitic c=20f"]
    assert loaded.index("XWbudgeto1n") < loaded.index(".ends so_opamp") < loaded.index(".subckt bias")
    outputs = budget.add_loads(text, "out_50f")
    assert "XWbudgetoutp outp vss cparasitic c=50f" in outputs and "o1p vss cparasitic" not in outputs
    assert budget.add_loads(text, "none") == text


def test_loads_on_a_wrong_netlist_fail():
    with pytest.raises(MeasureError):
        budget.add_loads(NETLIST.replace("o1p", "x1p").replace("o1n", "x1n"), "o1_10f")
    with pytest.raises(MeasureError):
        budget.add_loads(BIAS, "out_50f")
    with pytest.raises(MeasureError):
        budget.add_loads(NETLIST + OPAMP, "out_50f")


def test_worst_points_in_either_order(tmp_path):
    for order, name in (((61.0, 64.0), "first"), ((64.0, 61.0), "second")):
        base = tmp_path / name
        loop_log(base / "ss" / "spec" / "loop" / "ss_temp_0_vdd_1.3", (70.0, order[0], 80.0))
        loop_log(base / "ff" / "spec" / "loop" / "ff_temp_70_vdd_0.95", (69.0, order[1], 81.0))
        worst = budget.worst_points(base)
        print(name, worst)
        assert worst["so1"] == ("ff", 0.95, 70.0, 69.0)
        assert worst["so3"] == ("ss", 1.3, 0.0, 80.0)
        assert worst["so2"][3] == 61.0
        assert worst["so2"][0] == ("ss" if name == "first" else "ff")


def test_worst_points_need_every_figure_and_a_point(tmp_path):
    loop_log(tmp_path / "ss" / "spec" / "loop" / "ss_temp_0_vdd_1.3", (70.0, 61.0))
    with pytest.raises(MeasureError, match="pm_diff_so3_deg"):
        budget.worst_points(tmp_path)
    with pytest.raises(MeasureError, match="no loop run"):
        budget.worst_points(tmp_path / "empty")
    with pytest.raises(MeasureError):
        budget.parse_point("ss_sample_440001")


def budget_runs(tmp_path, base=60.0, o1=(59.5, 58.9), out=(59.0, 58.1)):
    corners = tmp_path / "corners"
    loop_log(corners / "ss" / "spec" / "loop" / "ss_temp_0_vdd_1.3", (base + 5, base + 10, base))
    loop_log(corners / "ff" / "spec" / "loop" / "ff_temp_0_vdd_1.3", (base + 6, base + 11, base + 1))
    loads = tmp_path / "loads"
    values = {"none": 0.0, "o1_10f": base - o1[0], "o1_20f": base - o1[1], "out_50f": base - out[0],
              "out_100f": base - out[1]}
    for load, lost in values.items():
        loop_log(budget.run_folder(loads, load, "ss", 1.3, 0.0), (base + 5 - lost, base + 10 - lost, base - lost))
    return corners, loads


def test_budget_of_known_losses(tmp_path):
    corners, loads = budget_runs(tmp_path)
    body = budget.record(corners, loads, "make margin-budget")
    print(body)
    assert "| SO3 | ss, 1.3 V, 0 C | 60.00 | 0.50 | 0.55 | 1.00 | 0.95 |" in body
    assert "SO3 keeps 55 deg with about 91 fF on each side of o1 alone, or 250 fF on each output alone." in body
    assert "make margin-budget" in body


def test_budget_without_a_loss_or_a_run_fails(tmp_path):
    corners, loads = budget_runs(tmp_path / "flat", o1=(60.0, 60.0))
    with pytest.raises(MeasureError, match="did not lower"):
        budget.record(corners, loads, "make margin-budget")
    corners, loads = budget_runs(tmp_path / "gone")
    (budget.run_folder(loads, "out_100f", "ss", 1.3, 0.0) / "command.log").unlink()
    with pytest.raises(MeasureError):
        budget.record(corners, loads, "make margin-budget")


def test_netlist_copies_carry_their_loads(tmp_path):
    source = tmp_path / "spice"
    source.mkdir()
    (source / "so_opamp.sp").write_text(OPAMP)
    (source / "bias.sp").write_text(BIAS)
    loads = budget.write_netlists(source, tmp_path / "netlists")
    assert loads == list(budget.LOADS)
    assert (tmp_path / "netlists" / "none" / "so_opamp.sp").read_text() == OPAMP
    assert (tmp_path / "netlists" / "out_100f" / "bias.sp").read_text() == BIAS
    assert "c=100f" in (tmp_path / "netlists" / "out_100f" / "so_opamp.sp").read_text()
    (source / "so_opamp.sp").unlink()
    with pytest.raises(MeasureError):
        budget.write_netlists(source, tmp_path / "again")


# Common mode by device group
FULL_BIAS = (".subckt bias iref vbt vbt1 vbp vbn vcmi itrim vdd vss\n"
             + "".join(f"{name} a b c d sg13_lv_nmos w=1u l=1u\n"
                       for name in ("XMn0", "XMn1", "XMpt", "XMn2", "XMpt1", "XMn3", "XMn3s", "XMpp", "XMn4", "XMn4c", "XMu", "XMcb", "XMct", "XMcd",
                                    "XMpc", "XMpo", "XMlso", "XMldo", "XMlxo", "XMpr", "XMdr", "XMkr", "XMswr",
                                    "XMhu", "XMat"))
             + "XRc vcmi vss vss rppd w=0.5u l=190u\nXCvbn vbn vss cap_cmim w=20u l=20u\n.ends bias\n")
FULL_NETLIST = OPAMP + FULL_BIAS + DAC


def test_bias_cell_splits_by_mirror():
    found = cm_groups.classify(groups.devices(FULL_NETLIST))
    assert found["bias_vbt1_mirror"][1] == {("bias", "XMn2"), ("bias", "XMpt1")}
    assert found["bias_vbt_mirror"][1] == {("bias", "XMn1"), ("bias", "XMpt")}
    assert found["bias_vbp_from_driver_fingers"][1] == {("bias", "XMn3"), ("bias", "XMn3s"), ("bias", "XMpp")}
    assert found["bias_itrim_mirror"][1] == {("bias", name) for name in ("XMn4", "XMn4c", "XMu", "XMcb", "XMct", "XMcd")}
    assert found["XMk"][1] == {("so_opamp", "XMkp")}
    assert found["Xtrim"][1] == {("trim_dac", "XU0")}
    assert not any(("bias", "XCvbn") in members for _, members in found.values())


def test_bias_device_in_no_group_fails():
    with pytest.raises(MeasureError, match="XQstray"):
        cm_groups.classify(groups.devices(FULL_NETLIST.replace("XMat a", "XQstray a")))


def test_bias_group_without_device_fails():
    with pytest.raises(MeasureError, match="vbp from driver fingers"):
        cm_groups.classify(groups.devices(FULL_NETLIST.replace("XMn3 a", "XMn0b a").replace("XMn3s a", "XMn0d a").replace("XMpp a", "XMn0c a")))


def two_level_record(path, early, late):
    """Write a run whose op-amps sit at VDD/2 + early for 300 ns after turn-on and at VDD/2 + late after."""
    t = np.arange(0, 11.4e-6, 1e-9)
    ph1 = square(t, 6, 500)
    ph2 = square(t, 506, 996)
    columns = {"time": t, "v(xdut.ph1)": ph1, "v(xdut.ph2)": ph2}
    for amplifier, phase, start in (("so1", ph1, 6), ("so2", ph2, 506), ("so3", ph2, 506)):
        into = ((t - 1e-6) % 1e-6) * 1e9 - start
        level = np.where(into < 300, early[amplifier], late[amplifier])
        common = np.where(phase > 0.99 * VDD, VDD / 2 + level, VDD)
        index = records.AMPLIFIERS.index(amplifier)
        columns[["v(xdut.out1p)", "v(xdut.out2p)", "v(outp)"][index]] = common + 0.02
        columns[["v(xdut.out1n)", "v(xdut.out2n)", "v(outn)"][index]] = common - 0.02
    wave.write(path, columns)


def test_cm_groups_reads_both_windows(tmp_path):
    path = tmp_path / "cm_groups.txt"
    two_level_record(path, {"so1": 0.020, "so2": -0.010, "so3": 0.0}, {"so1": 0.002, "so2": 0.005, "so3": -0.004})
    levels = cm_groups.measure(wave.read(path, cm_groups.COLUMNS), VDD)
    assert levels["so1", "100ns"] == pytest.approx(20.0, abs=0.05)
    assert levels["so1", "end"] == pytest.approx(2.0, abs=0.05)
    assert levels["so2", "100ns"] == pytest.approx(-10.0, abs=0.05)
    assert levels["so2", "end"] == pytest.approx(5.0, abs=0.05)
    assert levels["so3", "end"] == pytest.approx(-4.0, abs=0.05)


def test_cm_groups_short_run_fails(tmp_path):
    path = tmp_path / "cm_groups.txt"
    two_level_record(path, {"so1": 0.0, "so2": 0.0, "so3": 0.0}, {"so1": 0.0, "so2": 0.0, "so3": 0.0})
    data = wave.read(path, cm_groups.COLUMNS)
    short = {name: values[data["time"] < 9.5e-6] for name, values in data.items()}
    with pytest.raises(MeasureError):
        cm_groups.measure(short, VDD)


def cm_group_figures(shift, wide, narrow):
    """Return a command log where group wide moves SO1 by shift mV and group narrow every op-amp by a quarter."""
    lines = []
    for key in cm_groups.classify(groups.devices(FULL_NETLIST)):
        for window in cm_groups.WINDOWS:
            for amplifier in records.AMPLIFIERS:
                value = 1.0
                if key == wide and amplifier == "so1":
                    value += shift
                if key == narrow:
                    value -= 0.25 * shift
                lines.append(f"cm_{window}_{key}_{amplifier}_mv = {value}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("wide, narrow", [("XMk", "bias_vbt1_mirror"), ("bias_vbt1_mirror", "XMk")])
def test_cm_groups_record_ranks_the_widest_first(tmp_path, wide, narrow):
    for seed, shift in ((450001, 4.0), (450002, 2.0)):
        folder = tmp_path / "spec" / "cm_groups" / f"slow_cold_sample_{seed}"
        write_log(folder, "command.log", cm_group_figures(shift, wide, narrow))
        (folder / "cells.spice").write_text(FULL_NETLIST)
    text = records.cm_groups(tmp_path, "slow_cold", "ss, 0.95 V, 0 C", "make cm-groups")
    rows = [line for line in text.splitlines() if line.startswith("| `")]
    assert rows[0].startswith(f"| `{wide}` |")
    assert rows[0].endswith("| 3.16 | 3.16 | 0.00 | 0.00 | 0.00 | 0.00 |")
    assert rows[1].startswith(f"| `{narrow}` |")
    assert rows[1].endswith("| 0.79 | 0.79 | 0.79 | 0.79 | 0.79 | 0.79 |")
    assert "| without mismatch | +1.00 | +1.00 |" in text
    assert "seeds 450001 to 450002 (2 of them)" in text


def test_switches_split_by_job():
    found = cm_groups.classify(groups.devices(FULL_NETLIST.replace("XMton", "XMhold")))
    assert found["XM_hold_switch"][1] == {("so_opamp", "XMhold")}
    assert "XM" not in found
    assert found["none"][1] == set()


def test_cm_groups_record_needs_every_figure(tmp_path):
    folder = tmp_path / "spec" / "cm_groups" / "slow_cold_sample_450001"
    write_log(folder, "command.log", cm_group_figures(4.0, "XMk", "XMpair").replace("cm_end_XMk_so3_mv", "cm_end_XMk_so3"))
    (folder / "cells.spice").write_text(FULL_NETLIST)
    with pytest.raises(MeasureError, match="cm_end_XMk_so3_mv"):
        records.cm_groups(tmp_path, "slow_cold", "ss", "make cm-groups")


# Coupling from cmfb to on

def test_coupling_goes_inside_the_op_amp_only():
    text = cm_coupling.coupled(OPAMP + BIAS + "XMcmfb cmfb on x y sg13_lv_nmos\n", 5)
    lines = text.splitlines()
    added = lines.index("XWcouple cmfb on cparasitic c=5f")
    assert lines[added + 1] == ".ends so_opamp"
    assert text.count("XWcouple") == 1


def test_coupling_needs_one_op_amp_with_cmfb():
    with pytest.raises(MeasureError, match="cmfb"):
        cm_coupling.coupled(OPAMP.replace("cmfb", "gate"))
    with pytest.raises(MeasureError, match="2 definitions"):
        cm_coupling.coupled(OPAMP + OPAMP)
    with pytest.raises(MeasureError, match="no .ends"):
        cm_coupling.coupled(OPAMP.replace(".ends so_opamp", ""))


def test_coupling_shift_per_ff_keeps_its_sign():
    base = {("so1", "end"): 1.0, ("so2", "end"): -2.0}
    loaded = {("so1", "end"): -19.0, ("so2", "end"): 8.0}
    assert cm_coupling.shifts(base, loaded, 10) == {("so1", "end"): -2.0, ("so2", "end"): 1.0}
    with pytest.raises(MeasureError):
        cm_coupling.shifts(base, {("so1", "end"): 0.0}, 10)
    with pytest.raises(MeasureError):
        cm_coupling.shifts(base, loaded, 0)


def test_coupling_record_takes_the_largest_shift_in_either_order(tmp_path):
    for first, second in ((-2.5, 1.0), (1.0, -2.5)):
        folder = tmp_path / "spec" / "cm_coupling" / "fast_hot_temp_70.0_vdd_1.3"
        values = {"so1": first, "so2": second, "so3": 0.5}
        text = "".join(f"cm_{window}_{amplifier}_mv = 1\nshift_{window}_{amplifier}_mv_per_ff = {values[amplifier]}\n"
                       for amplifier in records.AMPLIFIERS for window in cm_groups.WINDOWS)
        write_log(folder, "command.log", text)
        record = records.cm_coupling(tmp_path, "fast_hot_temp_70.0_vdd_1.3", "ff, 1.3 V, 70 C", "make cm-coupling")
        assert "The largest shift is 2.50 mV/fF." in record
    (folder / "command.log").write_text(text.replace("shift_end_so3_mv_per_ff = 0.5\n", ""))
    with pytest.raises(MeasureError, match="shift_end_so3_mv_per_ff"):
        records.cm_coupling(tmp_path, "fast_hot_temp_70.0_vdd_1.3", "ff", "make")


# Common mode under mismatch

POINT = "slow_cold_temp_0.0_vdd_0.95"


def cm_mismatch_run(rundir, settle_errors, startup_errors):
    """Write settle and startup logs of the nominal run (seed 0) and the seeds at slow_cold; errors are
    {seed: SO2's figure} for settle and {seed: SO3's figure} for startup."""
    for seed in [0, *settle_errors]:
        folder = POINT if seed == 0 else f"{POINT}_sample_{seed}"
        settle = "".join(f"cm_error_{amplifier}_mv = {settle_errors.get(seed, 3.0) if amplifier == 'so2' else 5.0}\n"
                         f"cm_end_{amplifier}_mv = {2 * (seed % 10) - 3.5}\n" for amplifier in records.AMPLIFIERS)
        write_log(rundir / "settle" / "slow_cold" / "spec" / "settle" / folder, "post.log", settle + "settle_ns = 300\n")
        startup = "".join(f"cm_error_{amplifier}_mv = {startup_errors.get(seed, 2.0) if amplifier == 'so3' else 4.0}\n"
                          for amplifier in records.AMPLIFIERS)
        write_log(rundir / "startup" / "slow_cold" / "spec" / "startup" / folder, "post.log", startup)


@pytest.mark.parametrize("first, second", [(12.0, 31.5), (31.5, 12.0)])
def test_cm_mismatch_names_the_worst_draw(tmp_path, first, second):
    cm_mismatch_run(tmp_path, {420001: first, 420002: second}, {420001: 8.0, 420002: 6.0})
    text = records.cm_mismatch(tmp_path, [("slow_cold", POINT, "ss, 0.95 V, 0 C")], "make cm-mismatch")
    seed = 420001 if first > second else 420002
    assert f"The worst draw is seed {seed} at ss, 0.95 V, 0 C, where settle read 31.50 mV on SO2." in text
    assert "1 of 4 runs went over the limit." in text
    assert "| SO2 | ss, 0.95 V, 0 C | 2 | 3.00 | 21.75 | 13.79 | 31.50 | 1.41 | -1.50 | 4.00 | 4.00 | 1 |" in text
    assert "| SO3 | ss, 0.95 V, 0 C | 2 | 5.00 | 5.00 | 0.00 | 5.00 | 1.41 | -1.50 | 2.00 | 8.00 | 0 |" in text


def test_cm_mismatch_needs_both_benches_and_every_figure(tmp_path):
    cm_mismatch_run(tmp_path, {420001: 10.0, 420002: 11.0}, {420001: 8.0, 420002: 6.0})
    point = [("slow_cold", POINT, "ss")]
    with pytest.raises(MeasureError, match="fast_hot"):
        records.cm_mismatch(tmp_path, point + [("fast_hot", "fast_hot_temp_70.0_vdd_1.3", "ff")], "make")
    folder = tmp_path / "startup" / "slow_cold" / "spec" / "startup" / f"{POINT}_sample_420002"
    (folder / "post.log").write_text((folder / "post.log").read_text().replace("cm_error_so3_mv", "cm_err_so3"))
    with pytest.raises(MeasureError, match="cm_error_so3_mv"):
        records.cm_mismatch(tmp_path, point, "make")
    (folder / "post.log").unlink()
    folder.rmdir()
    with pytest.raises(MeasureError, match="different seeds"):
        records.cm_mismatch(tmp_path, point, "make")
    fresh = tmp_path / "fresh"
    cm_mismatch_run(fresh, {420001: 10.0, 420002: 11.0}, {420001: 8.0, 420002: 6.0})
    (fresh / "settle" / "slow_cold" / "spec" / "settle" / POINT / "post.log").unlink()
    with pytest.raises(MeasureError, match="no log"):
        records.cm_mismatch(fresh, point, "make")


def test_cm_mismatch_refuses_an_unknown_corner(tmp_path):
    assert plan.main(["cm-mismatch", str(tmp_path), "--corners", "tt", "--command", "make"]) == 1


def test_group_deck_runs_past_the_last_measured_phase():
    deck = cm_groups.deck("header.spice", "cells.spice", "rajah.spice", "Vfix a 0 0", "* start", 0.95)
    stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
    assert stop > cm_groups.CLOCK_START + (cm_groups.LAST_CYCLE + 1) * 1e-6
    assert deck.splitlines()[0].startswith("*")
    assert ".include cells.spice" in deck and "Vdd vdd 0 0.95" in deck
    assert "wrdata cm_groups.txt " + " ".join(cm_groups.COLUMNS) in deck
