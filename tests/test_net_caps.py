"""Net capacitance tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("net_caps", ROOT / "tools/net_caps.py")
net_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(net_caps)

DECK = """* tiny extraction
.subckt cell a b
X0 a b 0 sg13_lv_nmos w=1u l=0.13u
C0 a b 10f
C1 a 0 5f
.ends cell
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def femto(value):
    return pytest.approx(value * 1e-15, rel=1e-9)


def test_totals_and_couplings(tmp_path):
    result = net_caps.net_caps(write(tmp_path, DECK), ["a", "b"])
    assert result["a"][0] == femto(15)
    assert result["b"][0] == femto(10)
    assert [other for other, _ in result["a"][1]] == ["b", "0"]
    assert result["b"][1] == [("a", femto(10))]


def test_parallel_capacitors_add(tmp_path):
    text = DECK.replace("C1 a 0 5f", "C1 b a 2.5f\nC2 a 0 5f")
    result = net_caps.net_caps(write(tmp_path, text), ["a"])
    assert result["a"][0] == femto(17.5)
    assert result["a"][1][0] == ("b", femto(12.5))


@pytest.mark.parametrize("value, farads", [
    ("2", 2.0),
    ("3a", 3e-18),
    ("1.5F", 1.5e-15),
    ("1.5fF", 1.5e-15),
    ("2p", 2e-12),
    ("0.1N", 1e-10),
    ("4u", 4e-6),
    ("7m", 7e-3),
    ("7MEG", 7e6),
    ("1.95802e-15", 1.95802e-15),
    (".5e-3p", 5e-16),
])
def test_suffixes(value, farads):
    assert net_caps.parse_value(value) == pytest.approx(farads, rel=1e-12)


def test_continuation_line(tmp_path):
    text = DECK.replace("C1 a 0 5f", "C1 a\n* split by the extractor\n+ 0 5f")
    result = net_caps.net_caps(write(tmp_path, text), ["a"])
    assert result["a"][0] == femto(15)


def test_missing_file(tmp_path):
    with pytest.raises(net_caps.NetlistError, match="no such netlist"):
        net_caps.net_caps(tmp_path / "absent.spice", ["a"])


def test_garbled_capacitor_line(tmp_path):
    text = DECK.replace("C1 a 0 5f", "C1 a 0 5xf")
    with pytest.raises(net_caps.NetlistError, match=r"cell.spice:5: .*C1 a 0 5xf"):
        net_caps.net_caps(write(tmp_path, text), ["a"])


def test_short_capacitor_line(tmp_path):
    text = DECK.replace("C1 a 0 5f", "C1 a 0")
    with pytest.raises(net_caps.NetlistError, match="cell.spice:5"):
        net_caps.net_caps(write(tmp_path, text), ["a"])


def test_no_capacitors(tmp_path):
    text = "".join(line + "\n" for line in DECK.splitlines() if not line.startswith("C"))
    with pytest.raises(net_caps.NetlistError, match="no capacitors"):
        net_caps.net_caps(write(tmp_path, text), ["a"])


def test_unknown_net(tmp_path):
    with pytest.raises(net_caps.NetlistError, match="outp"):
        net_caps.net_caps(write(tmp_path, DECK), ["a", "outp"])


def test_table(tmp_path):
    text = net_caps.table(net_caps.net_caps(write(tmp_path, DECK), ["a", "b"]))
    assert "| `a` | 15.00 | b 10.00, 0 5.00 |" in text
    assert "| `b` | 10.00 | a 10.00 |" in text
