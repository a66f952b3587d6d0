"""Finger merging"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import NetlistError, compare, merge  # noqa: E402

NETLIST = """* test
.subckt cell a b c vss
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=1u l=0.13u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=1u pre_layout=0
X3 c g b vss sg13_lv_nmos ad=1p pd=2u
+ as=1p ps=2u w=4u l=0.13u pre_layout=0
X4 a b vss rppd w=1u l=10u
C0 a b 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def test_parallel_fingers_become_one_device():
    text, before, after = merge(NETLIST)
    assert (before, after) == (5, 4)
    merged = params(devices(text)[0])
    assert float(merged["w"]) == pytest.approx(2e-6)
    assert merged["ng"] == "2"


def test_wider_finger_on_the_same_nets_is_never_merged():
    # X5 joins X0 and X1 on every terminal, but its finger is 2 um against their 1 um
    lines = devices(merge(NETLIST)[0])
    wide = [tokens for tokens in lines if tokens[0] == "X5"]
    assert len(wide) == 1
    assert float(params(wide[0])["w"]) == pytest.approx(2e-6)
    assert params(wide[0])["ng"] == "1"


def test_swapped_finger_adds_its_areas_to_the_matching_side():
    merged = params(devices(merge(NETLIST)[0])[0])
    # X1 runs b to a, so its as belongs with X0's ad
    assert float(merged["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert float(merged["as"]) == pytest.approx(3e-12 + 5e-12)
    assert float(merged["pd"]) == pytest.approx(2e-6 + 8e-6)


def test_other_length_or_net_stays_apart_and_others_are_kept():
    text = merge(NETLIST)[0]
    lines = devices(text)
    assert [tokens[0] for tokens in lines] == ["X0", "X5", "X2", "X3", "X4"]
    assert params(lines[3])["w"] == "4e-06"
    assert "C0 a b 1.5e-15" in text


def test_mos_without_width_fails():
    with pytest.raises(NetlistError):
        merge("X0 a g b vss sg13_lv_nmos l=1u\n")


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        merge("X0 a g b vss sg13_lv_nmos w=1x2u l=1u\n")


DRAWN = """.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos w=1.5u l=8u
X1 s g d vss sg13_lv_nmos w=1.5u l=8u
X2 s s s vss sg13_lv_nmos w=1u l=8u
.ends
"""


def test_schematic_as_drawn_passes():
    merged = merge(DRAWN)[0]
    assert compare(merged, "XM d g s vss sg13_lv_nmos w=3u l=8u ng=2 as=1p ad=1p ps=7u pd=7u\n") == []


def test_one_wide_finger_against_two_drawn_is_caught():
    merged = merge(DRAWN)[0]
    problems = compare(merged, "XM d g s vss sg13_lv_nmos w=3u l=8u\n")
    assert len(problems) == 1
    assert "1.5 um" in problems[0] and "3 um" in problems[0]


def test_other_length_or_missing_device_is_caught():
    merged = merge(DRAWN)[0]
    assert len(compare(merged, "XM d g s vss sg13_lv_nmos w=3u l=4u ng=2\n")) == 1
    missing = compare(merged, "XM d g s vss sg13_lv_nmos w=3u l=8u ng=2\nXN d g d vss sg13_lv_nmos w=1u l=1u\n")
    assert len(missing) == 1 and "not drawn" in missing[0]


def test_fractional_finger_count_fails():
    with pytest.raises(NetlistError):
        merge("X0 a g b vss sg13_lv_nmos w=1u l=1u ng=1.5\n")


def run_tool(*paths):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    schematic = tmp_path / "cell.sp"
    schematic.write_text("XM d g s vss sg13_lv_nmos w=3u l=8u ng=2\n")
    result = run_tool(tmp_path / "none.spice", schematic, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_tool_stops_on_a_finger_mismatch(tmp_path):
    extracted, schematic, out = tmp_path / "cell.spice", tmp_path / "cell.sp", tmp_path / "out.spice"
    extracted.write_text(DRAWN)
    schematic.write_text("XM d g s vss sg13_lv_nmos w=3u l=8u\n")
    result = run_tool(extracted, schematic, out)
    assert result.returncode == 1
    assert "write the schematic as drawn" in result.stderr
    schematic.write_text("XM d g s vss sg13_lv_nmos w=3u l=8u ng=2\n")
    assert run_tool(extracted, schematic, out).returncode == 0
