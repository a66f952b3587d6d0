"""Waveform reader tests"""

import numpy as np
import pytest

from measure import wave
from measure.wave import MeasureError

HEADER = " time            v(in)           v(xdut.n1)     \n"


def write_text(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return str(path)


def good_text():
    rows = "".join(f" {k * 1e-9:.8e}  {k * 0.1:.8e}  {-k * 0.2:.8e} \n" for k in range(5))
    return HEADER + rows


def test_reads_named_columns(tmp_path):
    data = wave.read(write_text(tmp_path, good_text()), ["v(xdut.n1)"])
    assert set(data) == {"time", "v(xdut.n1)"}
    assert np.allclose(data["time"], np.arange(5) * 1e-9)
    assert np.allclose(data["v(xdut.n1)"], -0.2 * np.arange(5))


def test_names_are_not_case_sensitive(tmp_path):
    data = wave.read(write_text(tmp_path, good_text()), ["V(IN)"])
    assert np.allclose(data["v(in)"], 0.1 * np.arange(5))


def test_write_then_read(tmp_path):
    path = str(tmp_path / "pair.txt")
    wave.write(path, {"time": [0.0, 1e-9, 2e-9], "v(outp)": [0.55, 0.6, 0.65]})
    assert np.allclose(wave.read(path, ["v(outp)"])["v(outp)"], [0.55, 0.6, 0.65])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "too short"),
        (HEADER + " 0 1 2\n", "too short"),
        (" v(in) time v(xdut.n1)\n 0 0 0\n 1 1 1\n 2 2 2\n", "not time"),
        (" time v(in) v(in)\n 0 0 0\n 1 1 1\n 2 2 2\n", "repeated"),
        (HEADER + " 0 0 0\n 1e-9 1\n 2e-9 2 2\n", "fields"),
        (HEADER + " 0 0 0\n 1e-9 nan 1\n 2e-9 2 2\n", "not finite"),
        (HEADER + " 0 0 0\n 1e-9 x 1\n 2e-9 2 2\n", "could not convert"),
        (HEADER + " 0 0 0\n 2e-9 1 1\n 1e-9 2 2\n", "goes back"),
        (HEADER + " 1e-9 0 0\n 1e-9 1 1\n 1e-9 2 2\n", "fewer than two distinct"),
    ],
)
def test_garbled_file_raises(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        wave.read(write_text(tmp_path, text), ["v(in)"])


def test_repeated_time_keeps_the_last_row(tmp_path):
    columns = wave.read(write_text(tmp_path, HEADER + " 0 0 0\n 1e-9 1 1\n 1e-9 2 5\n 2e-9 3 3\n"), ["v(in)"])
    assert list(columns["time"]) == [0, 1e-9, 2e-9]
    assert list(columns["v(in)"]) == [0, 2, 3]


def test_missing_column_raises(tmp_path):
    with pytest.raises(MeasureError, match="missing columns v\\(outp\\)"):
        wave.read(write_text(tmp_path, good_text()), ["v(in)", "v(outp)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wave.read(str(tmp_path / "absent.txt"), ["v(in)"])


def test_finite_rejects_bad_numbers():
    assert wave.finite("1.1", "vdd") == 1.1
    for value in (None, "", "abc", "nan", float("inf")):
        with pytest.raises(MeasureError):
            wave.finite(value, "vdd")


def signoff_environment(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "0.95",
            "SIGNOFF_TEMP": "70", "SIGNOFF_CORNER": "ss", "SIGNOFF_SEED": "3"}


def test_run_reads_the_signoff_environment(tmp_path):
    run = wave.Run(signoff_environment(tmp_path), temperature=True)
    assert run.directory == tmp_path.resolve()
    assert run.netlist.name == "cells.spice" and run.header.name == "header.spice"
    assert run.vdd == 0.95 and run.temp == 70.0
    assert (run.corner, run.seed) == ("ss", "3")


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_run_without_a_variable_raises(tmp_path, name):
    environ = signoff_environment(tmp_path)
    del environ[name]
    with pytest.raises(MeasureError, match=name):
        wave.Run(environ)


def test_run_with_a_garbled_temperature_raises(tmp_path):
    environ = signoff_environment(tmp_path)
    environ["SIGNOFF_TEMP"] = "hot"
    assert wave.Run(environ).temp is None
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        wave.Run(environ, temperature=True)


def test_open_run_returns_the_run(tmp_path):
    said = []
    run = wave.open_run(signoff_environment(tmp_path), True, said.append)
    assert run.vdd == 0.95 and run.temp == 70.0 and said == []


def test_open_run_without_a_variable_tells_why(tmp_path):
    environ = signoff_environment(tmp_path)
    del environ["SIGNOFF_NETLIST"]
    said = []
    assert wave.open_run(environ, False, said.append) is None
    assert len(said) == 1 and "SIGNOFF_NETLIST" in said[0]


# A divider of 1 kOhm over 3 kOhm from 2 V: its middle sits at 1.5 V.
DIVIDER = """divider with a known answer
V1 top 0 2
R1 top mid 1k
R2 mid 0 3k
.control
op
print v(mid)
.endc
.end
"""


def test_ngspice_returns_the_log_of_a_good_run(tmp_path):
    (tmp_path / "good.sp").write_text(DIVIDER)
    text = wave.ngspice(tmp_path, "good.sp", "good.log")
    value = [line for line in text.splitlines() if line.strip().startswith("v(mid)")]
    assert len(value) == 1 and abs(float(value[0].split("=")[1]) - 1.5) < 1e-9
    assert (tmp_path / "good.log").read_text() == text


def test_ngspice_fails_on_a_reported_error(tmp_path):
    (tmp_path / "bad.sp").write_text(DIVIDER.replace("R2 mid 0 3k", "R2 mid 0 3k\nQ1 a b c nosuchmodel"))
    with pytest.raises(MeasureError, match="ngspice"):
        wave.ngspice(tmp_path, "bad.sp", "bad.log")
    assert (tmp_path / "bad.log").exists()


def test_ngspice_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(MeasureError, match="ngspice"):
        wave.ngspice(tmp_path, "absent.sp", "absent.log")


def test_ngspice_fails_on_a_missing_folder(tmp_path):
    with pytest.raises(MeasureError, match="ngspice could not run"):
        wave.ngspice(tmp_path / "absent", "good.sp", "good.log")
