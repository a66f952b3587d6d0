"""Offset drift tests"""

import math

import numpy as np
import pytest

from measure import offset_drift, trimbench, wave
from measure.wave import MeasureError


def write_run(path, final_mv, vdd=1.1, stop=52e-6):
    """Write an offset bench record whose out3 settles to final_mv through the ideal filter's modes."""
    t = np.arange(0, stop, 5e-9)
    clock = np.where(((t - 1e-6) % 1e-6 >= 0.5e-6) & (t >= 1e-6), vdd, 0.0)
    poles = trimbench.filter_poles()
    cycle = np.floor((t - 1e-6) / 1e-6)
    ringing = np.real(0.8 * poles[0] ** np.clip(cycle, 0, None))
    y = 1e-3 * final_mv * (1 - ringing)
    wave.write(path, {"time": t, "v(outp)": 0.55 + y / 2, "v(outn)": 0.55 - y / 2, "v(xdut.ph2)": clock})


def test_settled_value_of_a_known_record(tmp_path):
    path = tmp_path / "offset.txt"
    write_run(path, 2.5)
    assert offset_drift.settled(path, 1.1) == pytest.approx(2.5, abs=0.01)


def test_negative_offset_keeps_its_sign(tmp_path):
    path = tmp_path / "offset.txt"
    write_run(path, -1.2)
    assert offset_drift.settled(path, 1.1) == pytest.approx(-1.2, abs=0.01)


def test_drift_is_high_supply_minus_low(tmp_path):
    drift, sigma, drift_sigma = offset_drift.summary({"a": {"1.1": 1.0, "1.3": 1.5}, "b": {"1.1": -2.0, "1.3": -2.2}})
    assert drift == {"a": pytest.approx(0.5), "b": pytest.approx(-0.2)}
    assert drift_sigma == pytest.approx(np.std([0.5, -0.2], ddof=1))
    assert sigma["1.1"] == pytest.approx(np.std([1.0, -2.0], ddof=1))


def test_drift_in_the_other_order():
    first = offset_drift.summary({"a": {"1.1": 1.0, "1.3": 1.5}, "b": {"1.1": -2.0, "1.3": -2.2}})
    second = offset_drift.summary({"b": {"1.1": -2.0, "1.3": -2.2}, "a": {"1.1": 1.0, "1.3": 1.5}})
    assert first[2] == pytest.approx(second[2])


def test_one_seed_is_not_a_sigma():
    with pytest.raises(MeasureError):
        offset_drift.summary({"a": {"1.1": 1.0, "1.3": 1.5}})


def test_missing_supply_fails():
    with pytest.raises(MeasureError):
        offset_drift.summary({"a": {"1.1": 1.0}, "b": {"1.1": 1.0, "1.3": 1.1}})


def test_nan_offset_fails():
    with pytest.raises(MeasureError):
        offset_drift.summary({"a": {"1.1": math.nan, "1.3": 1.0}, "b": {"1.1": 1.0, "1.3": 1.1}})


def test_short_record_fails(tmp_path):
    path = tmp_path / "offset.txt"
    write_run(path, 1.0, stop=30e-6)
    with pytest.raises(MeasureError):
        offset_drift.settled(path, 1.1)


def test_missing_run_fails(tmp_path):
    assert offset_drift.main([str(tmp_path), "1", "2"]) == 1


def test_summary_round_trip(tmp_path):
    offsets = {"3": {"1.1": -2.922, "1.3": -3.429}, "1": {"1.1": -0.544, "1.3": -0.532}}
    drift, _, _ = offset_drift.summary(offsets)
    offset_drift.write_summary(tmp_path / "summary.csv", offsets, drift)
    assert offset_drift.read_summary(tmp_path / "summary.csv") == {
        "3": {"1.1": pytest.approx(-2.922), "1.3": pytest.approx(-3.429)},
        "1": {"1.1": pytest.approx(-0.544), "1.3": pytest.approx(-0.532)},
    }


def test_summary_with_a_wrong_drift_fails(tmp_path):
    path = tmp_path / "summary.csv"
    path.write_text("seed,offset_1v1_mv,offset_1v3_mv,drift_mv\n1,1.0,1.5,-0.5\n")
    with pytest.raises(MeasureError):
        offset_drift.read_summary(path)


def test_garbled_summary_fails(tmp_path):
    path = tmp_path / "summary.csv"
    path.write_text("seed,offset_1v1_mv,offset_1v3_mv,drift_mv\n1,1.0,x,0.5\n")
    with pytest.raises(MeasureError):
        offset_drift.read_summary(path)
    path.write_text("seed,offset\n1,1.0\n")
    with pytest.raises(MeasureError):
        offset_drift.read_summary(path)
