"""Bias replica against the op-amp"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import devices, finger_width, fingers, value  # noqa: E402

# bias-cell device, the op-amp device that it copies, and the fingers of the copy against the original
COPIES = [
    ("XMpt", "XMtail", "vbt diode, two tail fingers"),
    ("XMpt1", "XMtail", "vbt1 diode, two tail fingers"),
    ("XMpo", "XMtail", "first-stage replica, one side's half of the tail"),
    ("XMlso", "XMlsp", "first-stage replica, load switch"),
    ("XMldo", "XMldp", "first-stage replica, diode load"),
    ("XMlxo", "XMlxp", "first-stage replica, cross load"),
    ("XMn3", "XMdrp", "vbp, five driver fingers"),
    ("XMn3s", "XMswp", "vbp, source switch"),
    ("XMpp", "XMsrcp", "vbp diode, three source fingers"),
    ("XMpr", "XMsrcp", "output-stage replica, source"),
    ("XMdr", "XMdrp", "output-stage replica, driver"),
    ("XMkr", "XMkp", "output-stage replica, sink"),
    ("XMswr", "XMswp", "output-stage replica, source switch"),
]


def cell(name):
    return {device[0]: device for device in devices((ROOT / "spice" / f"{name}.sp").read_text())}


@pytest.mark.parametrize("copy, original, role", COPIES)
def test_replica_finger_matches_the_op_amp(copy, original, role):
    bias, opamp = cell("bias"), cell("so_opamp")
    copied, copied_from = bias[copy][3], opamp[original][3]
    print(f"{copy} copies {original} ({role}): {fingers(copied)} of {fingers(copied_from)} fingers")
    assert finger_width(copied) == pytest.approx(finger_width(copied_from)), role
    assert value(copied["l"]) == pytest.approx(value(copied_from["l"])), role
    assert bias[copy][2] == opamp[original][2], role


def test_a_single_finger_replica_load_would_be_caught():
    single = {"w": "3u", "l": "8u"}
    assert finger_width(single) != pytest.approx(finger_width(cell("so_opamp")["XMldp"][3]))
