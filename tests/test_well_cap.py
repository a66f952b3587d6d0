"""Well junction estimate"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from well_cap import WellError, add_wells, junction, read_wells  # noqa: E402

NETLIST = ".subckt cell tsrc vss\nX0 a b c d sg13_lv_pmos w=1u l=1u\n.ends cell\n"


def test_zero_bias_is_the_kit_density():
    # 1000 um2 and 100 um at 0 V: 70.13 aF/um2 and 471.3 aF/um
    assert junction(1000, 100, 0.0) == pytest.approx(70.13e-15 + 47.13e-15, rel=1e-6)


def test_reverse_bias_lowers_the_capacitance():
    # at 0.3357 V the area term falls by 2^0.3874
    area_only = junction(1000, 1e-9, 0.3357)
    assert area_only == pytest.approx(70.13e-15 / 2 ** 0.3874, rel=1e-4)
    assert junction(1000, 100, 1.0) < junction(1000, 100, 0.5) < junction(1000, 100, 0.0)


def test_capacitor_goes_inside_the_subcircuit():
    text = add_wells(NETLIST, [("tsrc", 960.0, 137.0)], 0.75)
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("Cwell_tsrc"))
    assert lines[index + 1] == ".ends cell"
    value = float(lines[index].split()[3].rstrip("f"))
    assert value == pytest.approx(junction(960, 137, 0.75) * 1e15, abs=0.01)
    assert 50 < value < 200


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(WellError):
        add_wells("X0 a b c d sg13_lv_pmos\n", [("tsrc", 1.0, 4.0)], 0.5)
    with pytest.raises(WellError):
        junction(-1, 10, 0.5)
    garbled = tmp_path / "cell.wells"
    garbled.write_text("tsrc 960 wide\n")
    with pytest.raises(WellError):
        read_wells(garbled)
    garbled.write_text("")
    with pytest.raises(WellError):
        read_wells(garbled)


def test_tool_fails_on_a_missing_file(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "well_cap.py"), str(tmp_path / "none.wells"),
                             str(netlist), "0.75"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert netlist.read_text() == NETLIST
