"""Loop gain tests"""

import math

import numpy as np
import pytest

from measure import loop
from measure.wave import MeasureError

FREQUENCY = np.logspace(3, 9, 6 * 20 + 1)
DC_GAIN = 1000.0
FIRST_POLE = 1e4


def second_pole(margin_deg, dc_gain=DC_GAIN, first=FIRST_POLE):
    """Return the second pole that gives a two-pole gain the wanted margin, by bisection on its log."""
    def margin_at(pole):
        s = 1j * FREQUENCY
        gain = dc_gain / ((1 + s / first) * (1 + s / pole))
        return loop.margin(FREQUENCY, gain)[0]

    low, high = math.log10(first), 12.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if margin_at(10 ** middle) > margin_deg:
            high = middle
        else:
            low = middle
    return 10 ** (0.5 * (low + high))


def two_pole(pole, dc_gain=DC_GAIN, first=FIRST_POLE, frequency=FREQUENCY):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / pole))


def exact_margin(pole, dc_gain=DC_GAIN, first=FIRST_POLE):
    """Return the margin of the two-pole gain found analytically."""
    # |A|^2 = 1 is a quadratic in f^2
    a = 1 / (first * pole) ** 2
    b = 1 / first ** 2 + 1 / pole ** 2
    c = 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / pole)), crossing


def injection_runs(gain, zx, zy):
    """Return (Tv, Ti) of a source of gain -A behind Zy driving Zx, whose loop gain is A Zx/(Zx + Zy)."""
    return gain + zy / zx, (1 + gain) * zx / zy


def impedances(frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    zx = 1 / (1 / 20e3 + s * 2e-12)
    zy = 5e3 + 1 / (s * 50e-12)
    return zx, zy


def test_two_pole_margin_from_both_runs():
    pole = second_pole(60.0)
    wanted, crossing = exact_margin(pole)
    print(f"second pole {pole:.4g} Hz, exact margin {wanted:.3f} deg at {crossing:.4g} Hz")

    # build the runs around a known divider
    zx, zy = impedances()
    gain = two_pole(pole) * (zx + zy) / zx
    tv, ti = injection_runs(gain, zx, zy)
    t = loop.loop_gain(tv, ti)
    assert np.allclose(t, two_pole(pole), rtol=1e-9)

    margin, unity = loop.margin(FREQUENCY, t)
    print(f"measured {margin:.3f} deg at {unity:.4g} Hz")
    assert margin == pytest.approx(wanted, abs=0.5)
    assert margin == pytest.approx(60.0, abs=0.5)
    assert unity == pytest.approx(crossing, rel=0.02)


def test_voltage_run_alone_is_not_the_loop_gain():
    pole = second_pole(60.0)
    zx, zy = impedances()
    gain = two_pole(pole) * (zx + zy) / zx
    tv, ti = injection_runs(gain, zx, zy)
    true_margin = loop.margin(FREQUENCY, loop.loop_gain(tv, ti))[0]
    voltage_only = loop.margin(FREQUENCY, tv)[0]
    print(f"double injection {true_margin:.2f} deg, voltage run alone {voltage_only:.2f} deg")
    assert abs(true_margin - voltage_only) > 1.0


def test_ratios_follow_the_sign_convention():
    vx = np.array([1.0, 2.0j])
    vy = np.array([-3.0, -4.0j])
    assert np.allclose(loop.voltage_ratio(vx, vy), [3.0, 2.0])
    assert np.allclose(loop.current_ratio(vx, vy), [3.0, 2.0])


def test_known_margins_of_several_loops():
    for wanted in (45.0, 60.0, 75.0):
        pole = second_pole(wanted)
        exact, _ = exact_margin(pole)
        margin, _ = loop.margin(FREQUENCY, two_pole(pole))
        print(f"target {wanted} deg: exact {exact:.3f}, measured {margin:.3f}")
        assert margin == pytest.approx(exact, abs=0.5)


def test_sign_error_raises():
    pole = second_pole(60.0)
    t = two_pole(pole)
    with pytest.raises(MeasureError, match="not negative feedback"):
        loop.margin(FREQUENCY, -t)


def test_integrating_loop_and_its_negative_differ():
    s = 2j * math.pi * FREQUENCY
    t = 2 * math.pi * 1e7 / s / (1 + s / (2 * math.pi * 3e7))
    margin, unity = loop.margin(FREQUENCY, t)
    print(f"integrator: {margin:.2f} deg at {unity:.4g} Hz")
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / 3e7)), abs=0.5)
    with pytest.raises(MeasureError):
        loop.margin(FREQUENCY, -t)


def test_swapped_current_ratio_shows():
    pole = second_pole(60.0)
    zx, zy = impedances()
    gain = two_pole(pole) * (zx + zy) / zx
    tv, ti = injection_runs(gain, zx, zy)
    right = loop.margin(FREQUENCY, loop.loop_gain(tv, ti))[0]

    # iy/ix taken the wrong way round, or the current run's sign flipped
    for wrong_ti in (1 / ti, -ti):
        try:
            wrong = loop.margin(FREQUENCY, loop.loop_gain(tv, wrong_ti))[0]
        except MeasureError as error:
            print(f"wrong run rejected: {error}")
            continue
        print(f"right {right:.2f} deg, wrong {wrong:.2f} deg")
        assert abs(wrong - right) > 5.0


def test_loop_that_never_crosses_raises():
    with pytest.raises(MeasureError, match="never falls"):
        loop.margin(FREQUENCY, two_pole(1e12, dc_gain=1e6, first=1e10))
    with pytest.raises(MeasureError, match="below 1"):
        loop.margin(FREQUENCY, two_pole(1e8, dc_gain=0.5))


def test_garbled_input_raises():
    t = two_pole(second_pole(60.0))
    bad = t.copy()
    bad[10] = np.nan
    cases = [
        (FREQUENCY, bad),
        (FREQUENCY, np.array([])),
        (FREQUENCY[:-1], t),
        (FREQUENCY[::-1], t),
        (np.where(FREQUENCY > 1e6, np.inf, FREQUENCY), t),
        (FREQUENCY, t.reshape(-1, 1)),
    ]
    for frequency, gain in cases:
        with pytest.raises(MeasureError):
            loop.margin(frequency, gain)
    with pytest.raises(MeasureError):
        loop.loop_gain(t, t[:-1])
    with pytest.raises(MeasureError):
        loop.voltage_ratio([0.0, 1.0], [1.0, 1.0])
    with pytest.raises(MeasureError):
        loop.loop_gain([np.nan], [1.0])


NETLIST = """* two cells
.subckt other a b
XM1 a cmfb b b sg13_lv_nmos w=1u l=1u
.ends other
.subckt so_opamp inp inn outp outn vdd vss
XMk outp cmfb cs vss sg13_lv_nmos w=6u
+ l=2u ng=8
M2 outn cmfb cs vss nmodel w=1u l=1u
XMhold cmfb hold vbn vss sg13_lv_nmos w=2u l=0.13u
XCs cmfb outp cap_cmim w=7u l=7u
.ends so_opamp
"""


def test_cm_break_moves_only_the_gates():
    text, moved = loop.cm_break(NETLIST)
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".subckt so_opamp_cmbreak inp inn outp outn vdd vss cmfb cmfbg"
    assert lines[-1] == ".ends so_opamp_cmbreak"
    assert moved == ["XMk", "M2"]
    assert "XMk outp cmfbg cs vss sg13_lv_nmos w=6u l=2u ng=8" in lines
    assert "M2 outn cmfbg cs vss nmodel w=1u l=1u" in lines
    assert "XMhold cmfb hold vbn vss sg13_lv_nmos w=2u l=0.13u" in lines
    assert "XCs cmfb outp cap_cmim w=7u l=7u" in lines
    assert "other" not in text


def test_cm_break_without_cmfb_raises():
    without = NETLIST.replace("cmfb", "cmx")
    with pytest.raises(MeasureError, match="no MOS"):
        loop.cm_break(without)
    with pytest.raises(MeasureError, match="no .subckt"):
        loop.cm_break(NETLIST.replace("so_opamp", "opamp"))
    with pytest.raises(MeasureError, match="no .ends"):
        loop.cm_break(NETLIST.replace(".ends so_opamp", ""))


# Loop bench

def bench():
    from benches import loop as module
    return module


def write_tables(directory, diff, cm, frequency=FREQUENCY):
    """Write the four run tables that give every op-amp the loop gains diff[amplifier] and cm[amplifier].

    Each run is set up with a unit x-side injection: vy = -Tv, and a through current of Ti/(1 + Ti)."""
    module = bench()
    zx, zy = impedances(frequency)
    values = {}
    for amplifier in module.AMPLIFIERS:
        for mode, gain in (("d", diff[amplifier]), ("c", cm[amplifier])):
            tv, ti = injection_runs(gain * (zx + zy) / zx, zx, zy)
            values[mode, amplifier] = (-tv, ti / (1 + ti))
    for run in module.RUNS:
        columns = []
        for amplifier in module.AMPLIFIERS:
            vy, through = values[run[0], amplifier]
            quantities = {"dv": {"vx": 2 + 0 * vy, "vy": 2 * vy}, "di": {"ip": through, "in": -through},
                          "cv": {"vx": 1 + 0 * vy, "vy": vy}, "ci": {"i": through}}[run]
            for name in module.probes(run, amplifier):
                columns += [quantities[name].real, quantities[name].imag]
        table = np.column_stack([frequency] + columns)
        header = " ".join(["frequency"] + module.run_columns(run))
        rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in table)
        (directory / module.data_file(run)).write_text(header + "\n" + rows + "\n")


def margins_of(diff_margins, cm_margins):
    module = bench()
    diff = {amplifier: two_pole(second_pole(wanted)) for amplifier, wanted in zip(module.AMPLIFIERS, diff_margins)}
    cm = {amplifier: two_pole(second_pole(wanted)) for amplifier, wanted in zip(module.AMPLIFIERS, cm_margins)}
    return diff, cm


def test_deck_has_one_copy_of_each_setup_and_alters_between_runs():
    module = bench()
    text = module.deck("header.spice", "cells.spice", "so_opamp_cmbreak.sp")
    lines = text.splitlines()
    for amplifier in module.AMPLIFIERS:
        copies = [line for line in lines if line.startswith("X") and line.split()[-1] == f"loop_{amplifier}"]
        print(f"{amplifier}: {copies}")
        assert len(copies) == 1

    # check each run's ac magnitudes
    analyses = [k for k, line in enumerate(lines) if line.startswith("ac ")]
    assert len(analyses) == len(module.RUNS)
    for run, index in zip(module.RUNS, analyses):
        magnitudes = {}
        for line in lines[:index]:
            if line.startswith("alter @"):
                name, value = line[len("alter @"):].split("[acmag]=")
                magnitudes[name] = int(value)
        driven = sorted(name for name, value in magnitudes.items() if value == 1)
        print(f"{run}: {driven}")
        assert len(magnitudes) == 18
        assert driven == sorted(name for amplifier in module.AMPLIFIERS for name in module.sources(run, amplifier))
    assert module.sources("di", "so2") == ["iso2p", "iso2n"]
    assert module.sources("cv", "so3") == ["vso3c"]

    # check that every alter names a source of the deck and the n sides are at 180 deg
    elements = {line.split()[0].lower(): line for line in lines if line[:1] in ("V", "I")}
    for amplifier in module.AMPLIFIERS:
        for run in module.RUNS:
            for name in module.sources(run, amplifier):
                assert elements[name].endswith("180") == name.endswith("n")
    assert sum(line.startswith("wrdata") for line in lines) == len(module.RUNS)


def test_bench_finds_known_margins_from_the_tables(tmp_path):
    module = bench()
    diff, cm = margins_of((70.0, 62.0, 80.0), (50.0, 75.0, 65.0))
    write_tables(tmp_path, diff, cm)
    results = module.figures(module.load(tmp_path))
    for name in ("pm_diff_deg", "pm_cm_deg", "pm_diff_so2_deg", "pm_cm_so1_deg"):
        print(f"{name} = {results[name]:.3f}")
    assert list(results)[:2] == ["pm_diff_deg", "pm_cm_deg"]
    assert results["pm_diff_so1_deg"] == pytest.approx(70.0, abs=0.5)
    assert results["pm_diff_so2_deg"] == pytest.approx(62.0, abs=0.5)
    assert results["pm_cm_so1_deg"] == pytest.approx(50.0, abs=0.5)
    assert results["pm_diff_deg"] == pytest.approx(62.0, abs=0.5)
    assert results["pm_cm_deg"] == pytest.approx(50.0, abs=0.5)
    assert results["gain_dc_so3_db"] == pytest.approx(60.0, abs=0.1)


def test_bench_picks_the_worst_in_either_order(tmp_path):
    module = bench()
    for order, worst in (((58.0, 72.0, 66.0), 58.0), ((72.0, 66.0, 58.0), 58.0)):
        directory = tmp_path / str(int(order[0]))
        directory.mkdir()
        diff, cm = margins_of(order, order[::-1])
        write_tables(directory, diff, cm)
        results = module.figures(module.load(directory))
        print(f"{order}: diff {results['pm_diff_deg']:.2f}, cm {results['pm_cm_deg']:.2f}")
        assert results["pm_diff_deg"] == pytest.approx(worst, abs=0.5)
        assert results["pm_cm_deg"] == pytest.approx(worst, abs=0.5)


def test_bench_rejects_swapped_runs(tmp_path):
    module = bench()
    diff, cm = margins_of((70.0, 62.0, 80.0), (50.0, 75.0, 65.0))
    write_tables(tmp_path, diff, cm)

    # swap the voltage and current runs of the common mode
    cv = (tmp_path / "loop_cv.txt").read_text().replace("cv_", "ci_").split("\n")
    ci = (tmp_path / "loop_ci.txt").read_text().replace("ci_", "cv_").split("\n")
    (tmp_path / "loop_cv.txt").write_text("\n".join(ci))
    (tmp_path / "loop_ci.txt").write_text("\n".join(cv))
    with pytest.raises(MeasureError):
        module.load(tmp_path)


def test_bench_tables_missing_or_garbled_fail(tmp_path):
    module = bench()
    diff, cm = margins_of((70.0, 62.0, 80.0), (50.0, 75.0, 65.0))
    write_tables(tmp_path, diff, cm)
    good = {run: (tmp_path / module.data_file(run)).read_text() for run in module.RUNS}
    assert module.load(tmp_path)

    def broken(run, text):
        for name, original in good.items():
            (tmp_path / module.data_file(name)).write_text(original)
        path = tmp_path / module.data_file(run)
        if text is None:
            path.unlink()
        else:
            path.write_text(text)
        with pytest.raises(MeasureError) as error:
            module.load(tmp_path)
        print(f"{run}: {error.value}")

    header, *rows = good["di"].splitlines()
    broken("dv", None)
    broken("ci", "")
    broken("di", header + "\n" + rows[0] + "\n")
    broken("di", "\n".join([header] + rows[:5] + [rows[5].replace("e", "x", 1)] + rows[6:]))
    broken("di", "\n".join([header] + rows[:5] + [" ".join(rows[5].split()[:-1])] + rows[6:]))
    broken("di", "\n".join([header.replace("di_so2_ip_re", "di_so2_in_re")] + rows))
    cv = good["cv"].splitlines()
    last = cv[-1].split()
    broken("cv", "\n".join(cv[:-1] + [" ".join(last[:2] + ["nan"] + last[3:])]))

    # shift one table's frequencies
    shifted = []
    for row in good["ci"].splitlines()[1:]:
        values = row.split()
        shifted.append(" ".join([f"{float(values[0]) * 1.01:.12e}"] + values[1:]))
    broken("ci", "\n".join([good["ci"].splitlines()[0]] + shifted))
