"""Bench post-processing tests on synthetic runs"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import fit, wave
from measure.post import response, settle, startup

VDD = 1.1
PERIOD = 1e-6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# Edges of the synthetic clock, from each rising clock edge: ph2 falls at 2 ns, ph1 is high from
# 6 ns to 501 ns, ph2 from 506 ns to the next 2 ns, and ph2e falls at 996 ns. Every edge is 2 ns long.
def phase_corners(clock_start, stop, kind):
    cycles = int(np.ceil((stop - clock_start) / PERIOD)) + 1
    corners = []
    for n in range(cycles):
        edge = clock_start + n * PERIOD
        if kind == "ph1":
            corners += [(edge + 5e-9, 0), (edge + 7e-9, 1), (edge + 500e-9, 1), (edge + 502e-9, 0)]
        elif kind == "ph2":
            corners += [(edge + 1e-9, 1), (edge + 3e-9, 0), (edge + 505e-9, 0), (edge + 507e-9, 1)]
        else:
            if n == 0:
                corners += [(edge + 1e-9, 1), (edge + 3e-9, 0)]
            corners += [(edge + 505e-9, 0), (edge + 507e-9, 1), (edge + 995e-9, 1), (edge + 997e-9, 0)]
    start_level = 0 if kind == "ph1" else 1
    return [(0.0, start_level)] + corners


def on_spans(clock_start, stop, kind):
    """Return the exact (start, end) of each on phase, cycle by cycle."""
    spans = []
    n = 0
    while clock_start + (n + 1) * PERIOD < stop:
        edge = clock_start + n * PERIOD
        spans.append((edge + 6e-9, edge + 501e-9) if kind == "ph1" else (edge + 506e-9, edge + PERIOD + 2e-9))
        n += 1
    return spans


def time_grid(clock_start, stop, step):
    corners = [time for kind in ("ph1", "ph2", "ph2e") for time, _ in phase_corners(clock_start, stop, kind)]
    grid = np.union1d(np.arange(0, stop, step), [time for time in corners if time < stop])
    grid = np.append(grid[grid < stop - 1e-12], stop)

    # drop grid points that would print as the same time
    return grid[np.concatenate([[True], np.diff(grid) > 1e-12])]


def phase_wave(t, clock_start, stop, kind, supply):
    times, levels = zip(*phase_corners(clock_start, stop, kind))
    return np.interp(t, times, levels) * supply


def amplifier(t, spans, finals, tau, cm_offsets, cm_tau=10e-9):
    """Return p and n of an op-amp that settles exponentially in its spans and sits at VDD elsewhere.

    tau is one time constant for every span or a sequence of one a span."""
    positive = np.full(len(t), VDD)
    negative = np.full(len(t), VDD)
    taus = np.broadcast_to(np.asarray(tau, dtype=float), (len(spans),))
    for (start, end), final, tau, offset in zip(spans, finals, taus, cm_offsets):
        inside = (t >= start) & (t < end)
        elapsed = t[inside] - start
        differential = final * (1 - np.exp(-elapsed / tau))
        common = VDD / 2 + offset + (VDD / 2 - offset) * np.exp(-elapsed / cm_tau)
        positive[inside] = common + differential / 2
        negative[inside] = common - differential / 2
    return positive, negative


def run_post(module, tmp_path, monkeypatch, capsys, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    status = module.main()
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def garble(path, how):
    lines = open(path).read().splitlines()
    if how == "nan":
        fields = lines[len(lines) // 2].split()
        fields[-1] = "nan"
        lines[len(lines) // 2] = " ".join(fields)
    elif how == "short":
        lines = lines[: len(lines) // 2]
    elif how == "order":
        middle = len(lines) // 2
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif how == "column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    open(path, "w").write("\n".join(lines) + "\n")


# Response bench

RESPONSE_STOP = response.CLOCK_START + (response.LAST_CYCLE + 1.6) * PERIOD


def response_input(t):
    tone = np.where(t >= 0.7e-6, 0.2 * np.sin(2 * math.pi * 5e3 * (t - 0.7e-6)), 0.0)
    step = 0.2 * np.clip((t - 18.7e-6) / 2e-9, 0, 1)
    return tone + step


def write_response(path, model, swap_input=False):
    clock_start = response.CLOCK_START
    t = time_grid(clock_start, RESPONSE_STOP, 20e-9)
    ph2_spans = on_spans(clock_start, RESPONSE_STOP, "ph2")

    # run the model on the input held at each ph2e fall
    sampling = np.array([start - 506e-9 + 996e-9 for start, _ in ph2_spans])
    x = response_input(sampling)
    y = np.zeros(len(x))
    b = model.numerator / model.denominator[0]
    a = model.denominator / model.denominator[0]
    for n in range(len(x)):
        y[n] = (sum(b[k] * x[n - k] for k in range(1, len(b)) if n >= k)
                - sum(a[k] * y[n - k] for k in range(1, len(a)) if n >= k))
    y += model.offset

    outp, outn = amplifier(t, ph2_spans, y, 20e-9, np.zeros(len(y)))
    out1p, out1n = amplifier(t, on_spans(clock_start, RESPONSE_STOP, "ph1"), np.zeros(len(y)), 20e-9,
                             np.zeros(len(y)))
    differential = response_input(t)
    sp, sn = 0.2 + differential / 2, 0.2 - differential / 2
    if swap_input:
        sp, sn = sn, sp
    wave.write(path, {
        "time": t, "v(sp)": sp, "v(sn)": sn, "v(outp)": outp, "v(outn)": outn,
        "v(xdut.ph1)": phase_wave(t, clock_start, RESPONSE_STOP, "ph1", VDD),
        "v(xdut.ph2)": phase_wave(t, clock_start, RESPONSE_STOP, "ph2", VDD),
        "v(xdut.ph2e)": phase_wave(t, clock_start, RESPONSE_STOP, "ph2e", VDD),
        "v(xdut.out1p)": out1p, "v(xdut.out1n)": out1n,
    })


def test_response_of_the_ideal_filter(tmp_path, monkeypatch, capsys):
    write_response(str(tmp_path / "response.txt"), fit.ideal())
    status, figures, log = run_post(response, tmp_path, monkeypatch, capsys)
    assert status == 0, log
    assert figures["error5k_pct"] < 0.01
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["f3db_khz"] == pytest.approx(10.01, abs=0.005)
    assert figures["tone5k_db"] == pytest.approx(-0.262, abs=0.002)


def test_response_of_a_filter_with_gain_error_and_offset(tmp_path, monkeypatch, capsys):
    ideal = fit.ideal()
    model = fit.TransferFunction(1.1 * ideal.numerator, ideal.denominator, 4e-3)
    write_response(str(tmp_path / "response.txt"), model)
    status, figures, log = run_post(response, tmp_path, monkeypatch, capsys)
    assert status == 0, log
    assert figures["error5k_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-3)
    assert figures["f3db_khz"] == pytest.approx(10.01, abs=0.005)


def test_response_of_a_detuned_filter(tmp_path, monkeypatch, capsys):
    model = fit.ideal(cint3=80)
    write_response(str(tmp_path / "response.txt"), model)
    status, figures, log = run_post(response, tmp_path, monkeypatch, capsys)
    assert status == 0, log
    expected = 100 * abs(model.at(5e3) - fit.ideal().at(5e3)) / abs(fit.ideal().at(5e3))
    assert figures["error5k_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["f3db_khz"] == pytest.approx(model.f3db() / 1e3, abs=0.005)


def test_response_sees_a_swapped_input(tmp_path, monkeypatch, capsys):
    write_response(str(tmp_path / "response.txt"), fit.ideal(), swap_input=True)
    status, figures, log = run_post(response, tmp_path, monkeypatch, capsys)
    assert status == 0, log
    assert figures["error5k_pct"] == pytest.approx(200.0, abs=0.1)


@pytest.mark.parametrize("how", ["nan", "short", "order", "column", "missing"])
def test_response_fails_on_a_garbled_run(tmp_path, monkeypatch, capsys, how):
    path = str(tmp_path / "response.txt")
    write_response(path, fit.ideal())
    if how == "missing":
        os.remove(path)
    else:
        garble(path, how)
    status, figures, log = run_post(response, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "error:" in log


def test_response_fails_without_the_environment(tmp_path, monkeypatch, capsys):
    write_response(str(tmp_path / "response.txt"), fit.ideal())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert response.main() == 1
    assert capsys.readouterr().out == ""


def test_response_runs_as_a_module(tmp_path):
    write_response(str(tmp_path / "response.txt"), fit.ideal())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "measure.post.response"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "error5k_pct = " in result.stdout
    os.remove(tmp_path / "response.txt")
    result = subprocess.run([sys.executable, "-m", "measure.post.response"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


# Settle bench

# The record ends before ph1 of the cycle after the last judged one completes.
SETTLE_STOP = settle.CLOCK_START + (settle.LAST_CYCLE + 1.45) * PERIOD
FIRST = settle.FIRST_CYCLE
LAST_PH1 = LAST_PH2 = settle.LAST_CYCLE


def settle_finals(count, reach_cycle):
    """Return final values: small before reach_cycle, then full scale of 0.45 V and 0.9 V in turn, with the
    sign reversed 5 cycles later."""
    finals = np.full(count, 0.3)
    finals[reach_cycle:] = np.where(np.arange(reach_cycle, count) % 2, 0.9, 0.45)
    finals[reach_cycle + 5:] *= -1
    return finals


def write_settle(path, taus, offsets, reach=(8, 8, 15), early_tau=120e-9, early_offset=0.1):
    """Write a settle run; taus and offsets hold one entry an op-amp, each a number or one value a cycle."""
    clock_start = settle.CLOCK_START
    t = time_grid(clock_start, SETTLE_STOP, 2e-9)
    columns = {"time": t,
               "v(xdut.ph1)": phase_wave(t, clock_start, SETTLE_STOP, "ph1", VDD),
               "v(xdut.ph2)": phase_wave(t, clock_start, SETTLE_STOP, "ph2", VDD)}
    names = [("v(xdut.out1p)", "v(xdut.out1n)"), ("v(xdut.out2p)", "v(xdut.out2n)"), ("v(outp)", "v(outn)")]
    for index, kind in enumerate(("ph1", "ph2", "ph2")):
        spans = on_spans(clock_start, SETTLE_STOP, kind)
        finals = settle_finals(len(spans), reach[index])

        # SO2 swings half as far as SO1 and SO3
        if index == 1:
            finals = 0.5 * finals
        tau = np.broadcast_to(np.asarray(taus[index], dtype=float), (len(spans),))
        cm_offsets = np.array(np.broadcast_to(np.asarray(offsets[index], dtype=float), (len(spans),)))

        # Make the cycles before the first judged one settle slowly at full scale with a large common-mode
        # error: they must be ignored.
        finals[:FIRST] = 0.5
        cm_offsets[:FIRST] = early_offset
        positive, negative = amplifier(t, spans[FIRST:], finals[FIRST:], tau[FIRST:], cm_offsets[FIRST:])
        early_p, early_n = amplifier(t, spans[:FIRST], finals[:FIRST], early_tau, cm_offsets[:FIRST])
        early = t < spans[FIRST][0]
        positive[early], negative[early] = early_p[early], early_n[early]
        columns[names[index][0]], columns[names[index][1]] = positive, negative
    wave.write(path, columns)


def expected_cm(offset):
    at_window = offset + (VDD / 2 - offset) * math.exp(-100e-9 / 10e-9)
    return 1e3 * max(abs(at_window), abs(offset))


@pytest.mark.parametrize("taus, offsets, worst", [
    ((30e-9, 45e-9, 35e-9), (-0.020, 0.012, 0.008), "so2"),
    ((45e-9, 35e-9, 30e-9), (0.008, -0.020, 0.012), "so1"),
    ((30e-9, 35e-9, 45e-9), (0.012, 0.008, -0.020), "so3"),
])
def test_settle_picks_the_worst_op_amp(tmp_path, monkeypatch, capsys, taus, offsets, worst):
    write_settle(str(tmp_path / "settle.txt"), taus, offsets)
    status, figures, log = run_post(settle, tmp_path, monkeypatch, capsys)
    assert status == 0, log

    # The band is 0.1% of each phase's own final value, so every judged phase of 0.45 V or 0.9 V exits it
    # at tau ln(1000). A fixed 0.5 mV band would give tau ln(900) and tau ln(1800), and twice the band
    # tau ln(500). Small phases (0.3 V) settle slower but are not judged.
    for index, amplifier_name in enumerate(("so1", "so2", "so3")):
        assert figures[f"settle_{amplifier_name}_ns"] == pytest.approx(taus[index] * math.log(1000) * 1e9, abs=0.5)
        assert figures[f"cm_error_{amplifier_name}_mv"] == pytest.approx(expected_cm(offsets[index]), abs=0.01)
        assert figures[f"cm_end_{amplifier_name}_mv"] == pytest.approx(1e3 * offsets[index], abs=0.01)
    assert figures["settle_ns"] == pytest.approx(figures[f"settle_{worst}_ns"])
    assert figures["settle_ns"] == pytest.approx(45e-9 * math.log(1000) * 1e9, abs=0.5)
    assert figures["cm_error_mv"] == pytest.approx(20.0, abs=0.01)

    # ph1 and ph2 of cycles 8 to 24, or 15 to 24
    assert figures["phases_so1"] == LAST_PH1 - 8 + 1
    assert figures["phases_so2"] == LAST_PH2 - 8 + 1
    assert figures["phases_so3"] == LAST_PH2 - 15 + 1


@pytest.mark.parametrize("slow_cycle", [9, LAST_PH2 - 1])
def test_settle_picks_the_slowest_phase(tmp_path, monkeypatch, capsys, slow_cycle):
    # One 60 ns phase among 30 ns ones, early or late in the run
    taus = np.full(LAST_PH1 + 1, 30e-9)
    taus[slow_cycle] = 60e-9
    write_settle(str(tmp_path / "settle.txt"), (30e-9, taus, 30e-9), (0.0, 0.0, 0.0))
    status, figures, log = run_post(settle, tmp_path, monkeypatch, capsys)
    assert status == 0, log
    assert figures["settle_so2_ns"] == pytest.approx(60e-9 * math.log(1000) * 1e9, abs=0.5)
    assert figures["settle_so1_ns"] == pytest.approx(30e-9 * math.log(1000) * 1e9, abs=0.5)
    assert figures["settle_ns"] == pytest.approx(figures["settle_so2_ns"])


@pytest.mark.parametrize("final", [0.8, -0.45])
def test_settling_band_follows_the_final_value(final):
    tau = 40e-9
    t = np.arange(0, 500e-9, 0.5e-9)
    v = final * (1 - np.exp(-t / tau))
    measured = settle.settling_time(t, v, 0.0, 500e-9)
    assert measured == pytest.approx(tau * math.log(1000), abs=0.2e-9)


def test_settle_averages_the_common_mode_from_the_first_judged_cycle(tmp_path, monkeypatch, capsys):
    # SO1 alternates 4 mV and 16 mV from cycle to cycle and SO3 sits 6 mV low, after 100 mV before them.
    cycles = np.arange(LAST_PH1 + 1)
    so1 = np.where(cycles % 2, 0.016, 0.004)
    write_settle(str(tmp_path / "settle.txt"), (30e-9, 30e-9, 30e-9), (so1, 0.0, -0.006))
    status, figures, log = run_post(settle, tmp_path, monkeypatch, capsys)
    assert status == 0, log

    # ph1 and ph2 from the first judged cycle to the end are averaged
    assert figures["cm_end_so1_mv"] == pytest.approx(1e3 * np.mean(so1[FIRST:LAST_PH1 + 1]), abs=1e-3)
    assert figures["cm_end_so2_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["cm_end_so3_mv"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["cm_error_so1_mv"] == pytest.approx(expected_cm(0.016), abs=0.01)


@pytest.mark.parametrize("levels", [(0.010, -0.004, 0.030), (-0.010, -0.020, 0.003)])
def test_cm_end_samples_5_ns_before_each_phase_end(levels):
    # The common mode climbs 2 mV/ns in each phase and passes its level 5 ns before the end, so a sample
    # at the end or 10 ns before it reads 10 mV off. The differential part must cancel.
    t = np.arange(0, 3e-6, 0.5e-9)
    spans = [(0.1e-6, 0.6e-6), (1.1e-6, 1.6e-6), (2.1e-6, 2.6e-6)]
    common = np.full(len(t), VDD)
    for (start, end), level in zip(spans, levels):
        inside = (t >= start) & (t < end)
        common[inside] = VDD / 2 + level + 2e6 * (t[inside] - (end - 5e-9))
    data = {"time": t, "v(outp)": common + 0.15, "v(outn)": common - 0.15}
    assert settle.cm_end(data, "so3", spans, VDD) == pytest.approx(np.mean(levels), abs=1e-6)


def test_cm_end_needs_a_phase_inside_the_record():
    t = np.arange(0, 1e-6, 1e-9)
    data = {"time": t, "v(outp)": np.full(len(t), 0.55), "v(outn)": np.full(len(t), 0.55)}
    with pytest.raises(wave.MeasureError):
        settle.cm_end(data, "so3", [], VDD)
    with pytest.raises(wave.MeasureError):
        settle.cm_end(data, "so3", [(0.5e-6, 1.2e-6)], VDD)


def test_settle_fails_without_a_full_scale_phase(tmp_path, monkeypatch, capsys):
    write_settle(str(tmp_path / "settle.txt"), (30e-9, 45e-9, 35e-9), (0.0, 0.0, 0.0), reach=(8, 8, 30))
    status, figures, log = run_post(settle, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "so3: no on phase" in log


@pytest.mark.parametrize("how", ["nan", "short", "order", "column", "missing"])
def test_settle_fails_on_a_garbled_run(tmp_path, monkeypatch, capsys, how):
    path = str(tmp_path / "settle.txt")
    write_settle(path, (30e-9, 45e-9, 35e-9), (0.0, 0.0, 0.0))
    if how == "missing":
        os.remove(path)
    else:
        garble(path, how)
    status, figures, log = run_post(settle, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}


def test_settle_fails_at_the_wrong_supply(tmp_path, monkeypatch, capsys):
    # Phases swing to 1.1 V, so a 2.4 V threshold finds none and a 0 V supply is refused.
    write_settle(str(tmp_path / "settle.txt"), (30e-9, 45e-9, 35e-9), (0.0, 0.0, 0.0))
    for vdd in (0.0, 1.9, "abc"):
        status, figures, _ = run_post(settle, tmp_path, monkeypatch, capsys, vdd=vdd)
        assert status == 1
        assert figures == {}


# Startup bench

STARTUP_STOP = 24.2e-6
LAST_REPORTED = startup.REPORTED_CYCLES[-1]
GROUND_LEVELS = {"vg1": (0.2, 1e-3), "vg2": (0.25, 0.5e-3), "vg3": (0.3, 0.2e-3)}


def write_startup(path, offsets, stop=STARTUP_STOP):
    clock_start = 3e-6
    t = time_grid(clock_start, stop, 4e-9)
    supply = VDD * np.clip(t / 2e-6, 0, 1)
    columns = {"time": t, "v(vdd)": supply,
               "v(xdut.ph1)": phase_wave(t, clock_start, stop, "ph1", supply),
               "v(xdut.ph2)": phase_wave(t, clock_start, stop, "ph2", supply)}
    names = [("v(xdut.out1p)", "v(xdut.out1n)"), ("v(xdut.out2p)", "v(xdut.out2n)"), ("v(outp)", "v(outn)")]
    for index, kind in enumerate(("ph1", "ph2", "ph2")):
        spans = on_spans(clock_start, stop, kind)

        # Give cycles before 10 a 60 mV common-mode error, which must be ignored.
        cm_offsets = np.full(len(spans), offsets[index])
        cm_offsets[:10] = 0.06
        positive, negative = amplifier(t, spans, np.full(len(spans), 0.1), 30e-9, cm_offsets)
        columns[names[index][0]], columns[names[index][1]] = positive, negative

        # Hold each virtual ground at a level that grows with the cycle in its on phase, and at 0.7 V off.
        ground = f"vg{index + 1}"
        base, slope = GROUND_LEVELS[ground]
        common = np.full(len(t), 0.7)
        for number, (start, end) in enumerate(spans):
            inside = (t >= start) & (t < end)
            common[inside] = base + slope * number
        columns[f"v(xdut.{ground}p)"] = common + 1e-3
        columns[f"v(xdut.{ground}n)"] = common - 1e-3
    wave.write(path, columns)


@pytest.mark.parametrize("offsets, worst", [((0.025, -0.010, 0.004), 0), ((0.004, 0.010, -0.025), 2)])
def test_startup_figures(tmp_path, monkeypatch, capsys, offsets, worst):
    write_startup(str(tmp_path / "startup.txt"), offsets)
    status, figures, log = run_post(startup, tmp_path, monkeypatch, capsys)
    assert status == 0, log
    for index, name in enumerate(("so1", "so2", "so3")):
        assert figures[f"cm_error_{name}_mv"] == pytest.approx(expected_cm(offsets[index]), abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(expected_cm(offsets[worst]), abs=0.01)
    for ground, (base, slope) in GROUND_LEVELS.items():
        assert figures[f"{ground}_cm10_mv"] == pytest.approx(1e3 * (base + 10 * slope), abs=1e-6)
        assert figures[f"{ground}_cm{LAST_REPORTED}_mv"] == pytest.approx(1e3 * (base + LAST_REPORTED * slope),
                                                                         abs=1e-6)


def test_startup_needs_the_last_reported_cycle(tmp_path, monkeypatch, capsys):
    # A record that stops at 23 us holds ph2 of cycles 0 to 18 only.
    write_startup(str(tmp_path / "startup.txt"), (0.0, 0.0, 0.0), stop=23e-6)
    status, figures, log = run_post(startup, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"before cycle {LAST_REPORTED}" in log


def test_startup_checks_the_supply(tmp_path, monkeypatch, capsys):
    write_startup(str(tmp_path / "startup.txt"), (0.0, 0.0, 0.0))
    status, _, log = run_post(startup, tmp_path, monkeypatch, capsys, vdd=1.0)
    assert status == 1


@pytest.mark.parametrize("how", ["nan", "short", "order", "column", "missing"])
def test_startup_fails_on_a_garbled_run(tmp_path, monkeypatch, capsys, how):
    path = str(tmp_path / "startup.txt")
    write_startup(path, (0.0, 0.0, 0.0))
    if how == "missing":
        os.remove(path)
    else:
        garble(path, how)
    status, figures, _ = run_post(startup, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}


def ringing(t, final, tau, period, overshoot_sign=1.0):
    return final * (1 - np.exp(-t / tau) * np.cos(2 * np.pi * t / period) * overshoot_sign)


def true_settling(t, v, final):
    outside = np.flatnonzero(np.abs(v - final) > 1e-3 * abs(final))
    return t[outside[-1]]


@pytest.mark.parametrize("final", [0.23, -0.45])
def test_settling_of_an_underdamped_phase(final):
    # A phase that still rings 200 ns in and settles at 267 ns, as SO2 does at ss, 1.3 V, 0 C. An
    # exponential fitted from 150 ns across its overshoot lands 0.1% off and reports the whole phase.
    t = np.arange(0, 485e-9, 0.5e-9)
    v = ringing(t, final, 45e-9, 225e-9)
    expected = true_settling(t, v, final)
    assert 250e-9 < expected < 350e-9
    assert settle.settling_time(t, v, 0.0, 490e-9) == pytest.approx(expected, abs=5e-9)


def test_slow_underdamped_phase_still_fails_to_settle():
    # Ringing that is still 0.5% out at the end of the phase must give the whole phase, not a short time
    t = np.arange(0, 485e-9, 0.5e-9)
    v = ringing(t, 0.4, 150e-9, 300e-9)
    assert settle.settling_time(t, v, 0.0, 490e-9) == pytest.approx(485e-9, abs=1e-9)


@pytest.mark.parametrize("final", [0.41, -0.23])
def test_settling_of_a_phase_flat_before_its_tail(final):
    # A fast phase that is flat to within numerical noise from 120 ns; its fitted time constant is far
    # shorter than the 250 ns before the tail, which must not stop the fit
    tau = 12e-9
    t = np.arange(0, 485e-9, 0.5e-9)
    v = final * (1 - np.exp(-t / tau))
    assert settle.settling_time(t, v, 0.0, 490e-9) == pytest.approx(tau * math.log(1000), abs=0.5e-9)
