"""Trim bench tests"""

import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import fit, trimbench
from measure.wave import MeasureError

BINARY = [0.5 * 2**k for k in range(6)]
ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def outputs_of(weights, centre=0.0, codes=trimbench.CODES):
    """Return {code: output mV} of an ideal DAC around centre."""
    return {code: centre + trimbench.contribution(code, weights) for code in codes}


def log_of(outputs, probe=True, gain=70.0):
    """Return ngspice log lines whose SO1 input voltages give outputs in mV."""
    lines = ["Circuit: * trim bench", "No. of Data Rows : 1"]
    for code, value in outputs.items():
        vid = value / 3 * 1e3
        lines.append(f"trim_point {code} {vid:.6f} {-70 * vid:.6f} 550000")
    if probe:
        vid = outputs[32] / 3 * 1e3
        lines.append(f"trim_point probe {vid + 100:.6f} {-70 * vid + 100 * gain:.6f} 549900")
    return "\n".join(lines) + "\n"


def closed_loop_log(outputs, gain=60.0, keyword=trimbench.POINT, probe=True):
    """Return log lines of SO1 closed at LOOP_BETA with gain, whose true outputs are outputs in mV."""
    loop = gain * trimbench.LOOP_BETA
    settled = {code: -value / trimbench.OUTPUT_GAIN * 1e3 * loop / (1 + loop) for code, value in outputs.items()}
    lines = [f"{keyword} {code} {vid:.9f} {-vid / trimbench.LOOP_BETA:.9f} 550000" for code, vid in settled.items()]
    if probe:
        vid = settled[trimbench.MIDDLE]
        lines.append(f"{keyword} probe {vid + 100:.9f} {-vid / trimbench.LOOP_BETA + 100 * gain:.9f} 549900")
    return "\n".join(lines) + "\n"


# parsing

def test_parse_reads_every_code_in_volts():
    points = trimbench.parse_points(log_of(outputs_of(BINARY, 1.5)))
    assert set(points) == set(trimbench.CODES) | {"probe"}
    assert points[0]["voc"] == pytest.approx(0.55)
    assert points[0]["vid"] == pytest.approx((1.5 - 15.75) / 3 * 1e-3)


def test_output_is_the_capacitor_ratio_times_the_input_voltage():
    ratio = (4.0625 + 4 + 4) / 4
    points = {5: {"vid": 1e-3, "vod": 0.0, "voc": 0.5}, 9: {"vid": -2e-4, "vod": 0.0, "voc": 0.5}}
    outputs = trimbench.output_mv(points)
    assert outputs[5] == pytest.approx(ratio)
    assert outputs[9] == pytest.approx(-0.2 * ratio)


def test_gain_from_the_probe():
    points = trimbench.parse_points(log_of(outputs_of(BINARY), gain=65.0))
    assert trimbench.open_loop_gain(points) == pytest.approx(65.0)


def test_missing_code_raises():
    outputs = outputs_of(BINARY)
    del outputs[16]
    with pytest.raises(MeasureError, match="code 16"):
        trimbench.parse_points(log_of(outputs))


def test_missing_probe_raises():
    with pytest.raises(MeasureError, match="probe"):
        trimbench.parse_points(log_of(outputs_of(BINARY), probe=False))


@pytest.mark.parametrize("bad", ["trim_point 4 nan 1.0 550000", "trim_point 4 1.0 550000",
                                 "trim_point 4 1.0 x 550000", "trim_point 64 1.0 1.0 550000",
                                 "trim_point four 1.0 1.0 550000", "trim_point 0 1.0 1.0 550000"])
def test_garbled_line_raises(bad):
    with pytest.raises(MeasureError):
        trimbench.parse_points(log_of(outputs_of(BINARY)) + bad + "\n")


def test_empty_value_raises():
    text = log_of(outputs_of(BINARY)).replace("trim_point 2 ", "trim_point 2 \n", 1)
    with pytest.raises(MeasureError):
        trimbench.parse_points(text)


def test_reference_points_are_read_apart():
    text = closed_loop_log(outputs_of(BINARY)) + closed_loop_log(outputs_of(BINARY, 4.0), keyword="trim_reference")
    points = trimbench.parse_points(text)
    reference = trimbench.parse_points(text, keyword=trimbench.REFERENCE)
    assert reference[0]["vid"] != pytest.approx(points[0]["vid"])
    with pytest.raises(MeasureError, match="code 0"):
        trimbench.parse_points(closed_loop_log(outputs_of(BINARY)), keyword=trimbench.REFERENCE)


# finite-gain correction

def test_loop_correction_known_answer():
    corrected = trimbench.loop_corrected({0: 2.0, 1: -1.0}, 60.0)
    assert corrected[0] == pytest.approx(2.1, rel=1e-12)
    assert corrected[1] == pytest.approx(-1.05, rel=1e-12)


@pytest.mark.parametrize("gain", [60.0, 250.0])
def test_corrected_weights_are_the_open_loop_weights(gain):
    points = trimbench.parse_points(closed_loop_log(outputs_of(BINARY, 1.5), gain))
    assert trimbench.open_loop_gain(points) == pytest.approx(gain, rel=1e-6)
    raw = trimbench.weights(trimbench.output_mv(points))
    assert raw == pytest.approx([value / (1 + 3 / gain) for value in BINARY], rel=1e-6)
    corrected = trimbench.loop_corrected(trimbench.output_mv(points), trimbench.open_loop_gain(points))
    assert trimbench.weights(corrected) == pytest.approx(BINARY, rel=1e-6)


@pytest.mark.parametrize("gain", [-60.0, 0.0, float("nan"), None, "x"])
def test_bad_gain_raises(gain):
    with pytest.raises(MeasureError):
        trimbench.loop_corrected({0: 1.0}, gain)


# step against the trim supply

def test_supply_pct_known_answer_in_both_orders():
    assert trimbench.supply_pct(0.66, 0.6) == pytest.approx(10.0)
    assert trimbench.supply_pct(0.6, 0.66) == pytest.approx(-100 / 11)
    assert trimbench.supply_pct(0.6, 0.6) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("step, reference", [(0.6, 0.0), (0.6, -0.6), (-0.6, 0.6), (float("nan"), 0.6),
                                             (0.6, None)])
def test_bad_steps_raise(step, reference):
    with pytest.raises(MeasureError):
        trimbench.supply_pct(step, reference)


def measure_from_log(monkeypatch, tmp_path, text, vdd):
    bench = load_bench()
    monkeypatch.setattr(bench, "simulate", lambda *args: text)
    return bench.measure(tmp_path, "header.sp", "cells.sp", vdd, False)


@pytest.mark.parametrize("scale, expected", [(1.1, 10.0), (0.95, -5.0)])
def test_bench_prints_the_step_against_the_trim_supply(monkeypatch, tmp_path, scale, expected):
    weights = [scale * value for value in BINARY]
    text = (closed_loop_log(outputs_of(weights, 2.0), gain=60.0)
            + closed_loop_log(outputs_of(BINARY, -1.0), gain=90.0, keyword=trimbench.REFERENCE))
    figures = measure_from_log(monkeypatch, tmp_path, text, 0.95)
    assert figures["step_supply_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["lsb_supply_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["step_mv"] == pytest.approx(0.5 * scale, rel=1e-6)
    assert figures["gain_so1"] == pytest.approx(60.0, rel=1e-6)


def test_msb_alone_moves_the_step_more_than_the_lsb(monkeypatch, tmp_path):
    weights = list(BINARY)
    weights[5] *= 1.02
    text = (closed_loop_log(outputs_of(weights), gain=60.0)
            + closed_loop_log(outputs_of(BINARY), gain=60.0, keyword=trimbench.REFERENCE))
    figures = measure_from_log(monkeypatch, tmp_path, text, 1.3)
    assert figures["step_supply_pct"] == pytest.approx(100 * (0.82 / 0.5 - 1), rel=1e-6)
    assert figures["lsb_supply_pct"] == pytest.approx(100 * 0.32 / 31.5, rel=1e-6)


def test_bench_without_reference_points_fails(monkeypatch, tmp_path):
    text = closed_loop_log(outputs_of(BINARY))
    with pytest.raises(MeasureError, match="code 0"):
        measure_from_log(monkeypatch, tmp_path, text, 1.3)


def test_bench_at_the_trim_supply_prints_zero(monkeypatch, tmp_path):
    figures = measure_from_log(monkeypatch, tmp_path, closed_loop_log(outputs_of(BINARY)), 1.1)
    assert figures["step_supply_pct"] == 0.0
    assert figures["lsb_supply_pct"] == 0.0
    assert figures["step_mv"] == pytest.approx(0.5, rel=1e-6)


# arithmetic

@pytest.mark.parametrize("centre", [0.0, 7.5, -12.0])
def test_known_weights_give_step_and_range(centre):
    outputs = outputs_of(BINARY, centre)
    assert trimbench.weights(outputs) == pytest.approx(BINARY)
    results = trimbench.figures(outputs)
    assert results["step_mv"] == pytest.approx(0.5)
    assert results["range_mv"] == pytest.approx(15.75)
    assert results["lsb_mv"] == pytest.approx(0.5)
    assert results["dnl_mid_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert results["superposition_mv"] == pytest.approx(0.0, abs=1e-12)
    assert results["centre_mv"] == pytest.approx(centre)


@pytest.mark.parametrize("sign", [1, -1])
def test_doubled_msb_shows_at_the_middle_step(sign):
    weights = [sign * value for value in BINARY]
    weights[5] *= 2
    results = trimbench.figures(outputs_of(weights, 3.0))
    assert results["step_mv"] == pytest.approx(16.5)
    assert results["range_mv"] == pytest.approx(0.5 * (15.5 + 32))
    mean = sign * (15.5 + 32) / 63
    assert results["lsb_mv"] == pytest.approx(mean)
    assert results["dnl_mid_lsb"] == pytest.approx(sign * 16.5 / mean - 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_low_msb_also_sets_the_step(sign):
    weights = [sign * value for value in BINARY]
    weights[5] *= 0.9
    results = trimbench.figures(outputs_of(weights))
    assert results["step_mv"] == pytest.approx(1.1)
    assert results["dnl_mid_lsb"] < -2


def test_superposition_error_is_signed():
    outputs = outputs_of(BINARY)
    outputs[31] += 0.04
    assert trimbench.figures(outputs)["superposition_mv"] == pytest.approx(0.04)
    outputs[31] -= 0.1
    assert trimbench.figures(outputs)["superposition_mv"] == pytest.approx(-0.06)


def test_filter_offset_sets_the_centre():
    results = trimbench.figures(outputs_of(BINARY, 1.0), untrimmed_mv=-4.0)
    assert results["range_mv"] == pytest.approx(15.75)
    assert results["centre_mv"] == pytest.approx(1.0)


def test_untrimmed_offset_removes_the_middle_code():
    assert trimbench.contribution(32, BINARY) == pytest.approx(0.25)
    assert trimbench.contribution(31, BINARY) == pytest.approx(-0.25)
    assert trimbench.untrimmed(2.0, 32, BINARY) == pytest.approx(1.75)
    assert trimbench.untrimmed(2.0, 0, BINARY) == pytest.approx(17.75)


def test_bad_outputs_raise():
    outputs = outputs_of(BINARY)
    outputs[4] = float("nan")
    with pytest.raises(MeasureError):
        trimbench.figures(outputs)
    outputs = outputs_of(BINARY)
    del outputs[31]
    with pytest.raises(MeasureError, match="31"):
        trimbench.figures(outputs)
    with pytest.raises(MeasureError):
        trimbench.figures(outputs_of(BINARY), untrimmed_mv=float("nan"))


# settled offset of the filter

def filter_waves(final, amplitude=5e-3 - 2e-3j, cycles=60, clock_start=1e-6, vdd=1.1):
    """Return a record whose out3 steps each cycle to final + Re(A p^n) and whose ph2 is the clock low."""
    poles = fit.ideal().poles()
    upper = poles[np.argmax(poles.imag)]
    n = np.arange(cycles)
    y = final + np.real(amplitude * upper**n)
    t = np.arange(0, clock_start + (cycles + 0.6) * 1e-6, 5e-9)
    phase = (t - clock_start) % 1e-6
    ph2 = np.where((t >= clock_start + 0.5e-6) & (phase > 0.505e-6) & (phase < 0.995e-6), vdd, 0.0)
    cycle = np.clip(np.floor((t - clock_start - 0.5e-6) / 1e-6).astype(int), 0, cycles - 1)
    difference = y[cycle]
    return {"time": t, "v(outp)": 0.55 + difference / 2, "v(outn)": 0.55 - difference / 2, "v(xdut.ph2)": ph2}, y


@pytest.mark.parametrize("final", [2.4e-3, -0.7e-3])
def test_settled_offset_of_the_filter(final):
    data, y = filter_waves(final)
    samples = trimbench.out3_samples(data, 1.1, 1e-6, 59)
    assert samples == pytest.approx(y, abs=1e-12)
    assert trimbench.settled_mv(samples, 10) == pytest.approx(final * 1e3, abs=1e-6)


def test_short_record_raises():
    data, _ = filter_waves(1e-3, cycles=40)
    with pytest.raises(MeasureError, match="cycle 59"):
        trimbench.out3_samples(data, 1.1, 1e-6, 59)


# simulator failures

class Finished:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


@pytest.mark.parametrize("returncode, log", [
    (1, "Circuit: * trim bench\n"),
    (0, "Circuit: * trim bench\nWarning: singular matrix:  check node inp\n"),
    (0, "Circuit: * trim bench\nError: no convergence in op\n"),
])
def test_failed_ngspice_run_raises(tmp_path, monkeypatch, returncode, log):
    bench = load_bench()
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Finished(returncode, log))
    with pytest.raises(MeasureError):
        bench.simulate(tmp_path, "trim_dc", "* trim bench\n.end\n")
    assert (tmp_path / "trim_dc.log").read_text() == log


def test_deck_visits_every_code():
    deck = load_bench().dc_deck("header.sp", "cells.sp", 1.1)
    labels = [line.split()[2] for line in deck.splitlines() if line.startswith('echo "trim_point')]
    assert labels == [str(code) for code in trimbench.CODES] + ["probe"]
    assert deck.count("\nop\n") == len(labels)
    assert ".option reltol=1e-4 rshunt=1e11" in deck
    assert "trim_reference" not in deck


def test_deck_repeats_every_code_at_the_trim_supply():
    deck = load_bench().dc_deck("header.sp", "cells.sp", 0.95)
    lines = deck.splitlines()
    echoes = [line.split()[1:3] for line in lines if line.startswith('echo "')]
    labels = [str(code) for code in trimbench.CODES] + ["probe"]
    assert echoes == [['"trim_point', label] for label in labels] + [['"trim_reference', label] for label in labels]

    # the second set runs at 1.1 V with the probe back at zero
    start = lines.index("alter vdd dc = 1.1")
    assert "alter vref dc = 1.1" in lines[start:start + 3]
    assert "alter vprobe dc = 0" in lines[start:start + 3]
    assert "alter vt5 dc = 1.1" in lines[start:]
    assert "alter vt5 dc = 0.95" in lines[:start]
    assert "alter vt5 dc = 1.1" not in lines[:start]


def test_untrimmed_point_is_tt_only():
    bench = load_bench()
    assert bench.at_untrimmed_point("tt", 1.1, 27.0)
    assert not bench.at_untrimmed_point("ss", 1.1, 27.0)
    assert not bench.at_untrimmed_point("tt", 0.95, 27.0)
    assert not bench.at_untrimmed_point("tt", 1.1, 70.0)
