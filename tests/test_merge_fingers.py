"""Finger merging"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import NetlistError, merge  # noqa: E402

NETLIST = """* test
.subckt cell a b c vss
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.13u pre_layout=0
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
    assert (before, after) == (4, 3)
    merged = params(devices(text)[0])
    assert float(merged["w"]) == pytest.approx(3e-6)
    assert merged["ng"] == "2"


def test_swapped_finger_adds_its_areas_to_the_matching_side():
    merged = params(devices(merge(NETLIST)[0])[0])
    # X1 runs b to a, so its as belongs with X0's ad
    assert float(merged["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert float(merged["as"]) == pytest.approx(3e-12 + 5e-12)
    assert float(merged["pd"]) == pytest.approx(2e-6 + 8e-6)


def test_other_length_or_net_stays_apart_and_others_are_kept():
    text = merge(NETLIST)[0]
    lines = devices(text)
    assert [tokens[0] for tokens in lines] == ["X0", "X2", "X3", "X4"]
    assert params(lines[2])["w"] == "4e-06"
    assert "C0 a b 1.5e-15" in text


def test_mos_without_width_fails():
    with pytest.raises(NetlistError):
        merge("X0 a g b vss sg13_lv_nmos l=1u\n")


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        merge("X0 a g b vss sg13_lv_nmos w=1x2u l=1u\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr
