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


def write_tables(directory, diff, cm, frequency=FREQUENCY, amplifiers=None):
    """Write the four run tables that give each op-amp the loop gains diff[amplifier] and cm[amplifier].

    Each run is set up with a unit x-side injection: vy = -Tv, and a through current of Ti/(1 + Ti)."""
    module = bench()
    amplifiers = amplifiers or module.AMPLIFIERS
    zx, zy = impedances(frequency)
    values = {}
    for amplifier in amplifiers:
        for mode, gain in (("d", diff[amplifier]), ("c", cm[amplifier])):
            tv, ti = injection_runs(gain * (zx + zy) / zx, zx, zy)
            values[mode, amplifier] = (-tv, ti / (1 + ti))
    for run in module.RUNS:
        columns = []
        for amplifier in amplifiers:
            vy, through = values[run[0], amplifier]
            quantities = {"dv": {"vx": 2 + 0 * vy, "vy": 2 * vy}, "di": {"ip": through, "in": -through},
                          "cv": {"vx": 1 + 0 * vy, "vy": vy}, "ci": {"i": through}}[run]
            for name in module.probes(run, amplifier):
                columns += [quantities[name].real, quantities[name].imag]
        table = np.column_stack([frequency] + columns)
        header = " ".join(["frequency"] + module.run_columns(run, amplifiers))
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


# Op-amp selection and missing cells

OPAMP_ONLY = """* so_opamp alone
.subckt so_opamp inp inn outp outn on onb hold trp trn vbt vbp vbn vdd vss
XMkp outp cmfb csp vss sg13_lv_nmos w=12u l=1u ng=8
.ends so_opamp
"""


def library_cells(module):
    return {path.stem for path in module.LIBRARY.glob("*.sp")}


def instantiated(text):
    """Return the subcircuit names of every X line, the last token that is not a parameter."""
    names = set()
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx":
            names.add([token for token in tokens if "=" not in token][-1].lower())
    return names


def test_cell_table_matches_the_setups():
    module = bench()
    cells = library_cells(module)
    for amplifier in module.AMPLIFIERS:
        used = instantiated(module.SETUPS[amplifier]()) & cells
        print(f"{amplifier}: {sorted(used)}")
        assert used == set(module.CELLS[amplifier])
        assert "so_opamp_cmbreak" in instantiated(module.SETUPS[amplifier]())


def test_chosen_keeps_the_filter_order():
    module = bench()
    assert module.chosen(["so3"]) == ("so3",)
    assert module.chosen(["SO3", "so1", "so3"]) == ("so1", "so3")
    for wrong in (["so4"], ["so1", "opamp"], []):
        with pytest.raises(MeasureError):
            module.chosen(wrong)


def test_bad_amplifier_argument_fails_before_any_run():
    module = bench()
    assert module.main(["--amplifiers", "so4"]) != 0


def test_deck_for_so3_alone_holds_only_its_setup():
    module = bench()
    extra = [module.LIBRARY / "bias.sp", module.LIBRARY / "caps_so1.sp", module.LIBRARY / "caps_so3.sp"]
    text = module.deck("header.spice", "cells.spice", "so_opamp_cmbreak.sp", ("so3",), extra)
    lines = text.splitlines()

    # check the includes, the netlist's cells ahead of the broken op-amp
    includes = [line.split(maxsplit=1)[1] for line in lines if line.startswith(".include")]
    print(includes)
    assert includes == ["header.spice", "cells.spice", *map(str, extra), "so_opamp_cmbreak.sp"]

    # check that nothing of SO1's or SO2's setup is left
    assert [line for line in lines if line.startswith(".subckt")] == [
        ".subckt loop_so3 xp xn yp yn cmx cmy vdd vss"]
    assert [line for line in lines if line.startswith("X") and line.split()[-1].startswith("loop_")] == [
        "Xso3 so3xp so3xn so3yp so3yn so3cx so3cy vdd 0 loop_so3"]
    for other in ("loop_so1", "loop_so2", "trim_dac", "caps_so2", "vso1", "iso2"):
        assert other not in text.lower()

    # check that every run drives and writes SO3's sources alone
    alters = [line for line in lines if line.startswith("alter @")]
    assert len(alters) == 6 * len(module.RUNS)
    assert all("so3" in line for line in alters)
    writes = [line.split()[2:] for line in lines if line.startswith("wrdata")]
    assert writes == [module.run_columns(run, ("so3",)) for run in module.RUNS]


def test_missing_cells_are_exactly_the_ones_the_netlist_lacks():
    module = bench()
    library = module.LIBRARY.resolve()

    def names(paths):
        assert all(path.is_absolute() and path.parent == library for path in paths)
        return [path.stem for path in paths]

    only = names(module.missing_cells(OPAMP_ONLY, ("so3",)))
    print(f"so3, op-amp alone: {only}")
    assert only == ["bias", "caps_so1", "caps_so3"]

    # a cell in the netlist is never included again, whatever its case
    with_caps = OPAMP_ONLY + "\n.SUBCKT CAPS_SO1 a b\n.ends\n  .subckt caps_so3 a b\n.ends\n"
    assert names(module.missing_cells(with_caps, ("so3",))) == ["bias"]
    assert names(module.missing_cells(OPAMP_ONLY)) == ["bias", "caps_so1", "caps_so2", "caps_so3", "trim_dac"]

    # the filter's own netlist needs nothing more
    whole = "".join((library / f"{cell}.sp").read_text() for cell in sorted(library_cells(module)))
    assert module.missing_cells(whole) == []


def test_cell_in_neither_the_netlist_nor_the_library_fails(tmp_path):
    module = bench()
    for cell in ("caps_so1", "caps_so3"):
        (tmp_path / f"{cell}.sp").write_text((module.LIBRARY / f"{cell}.sp").read_text())
    with pytest.raises(MeasureError, match="bias") as error:
        module.missing_cells(OPAMP_ONLY, ("so3",), tmp_path)
    print(error.value)

    # a file of the right name that defines another cell does not count
    (tmp_path / "bias.sp").write_text(".subckt bias_old a b\n.ends bias_old\n")
    with pytest.raises(MeasureError, match="bias"):
        module.missing_cells(OPAMP_ONLY, ("so3",), tmp_path)

    # with the cell in the netlist the library is not read
    assert module.missing_cells(OPAMP_ONLY + ".subckt bias a b\n.ends\n", ("so3",), tmp_path) == [
        tmp_path.resolve() / "caps_so1.sp", tmp_path.resolve() / "caps_so3.sp"]


def test_simulate_so3_alone_includes_the_missing_cells(tmp_path, monkeypatch):
    module = bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(OPAMP_ONLY)
    diff, cm = margins_of((70.0, 75.0, 63.0), (80.0, 85.0, 66.0))

    # stand in for ngspice with the tables of SO3 alone
    def fake_ngspice(directory, deck, log):
        print(f"ngspice {deck} in {directory}")
        write_tables(directory, diff, cm, amplifiers=("so3",))
    monkeypatch.setattr(module, "ngspice", fake_ngspice)

    results = module.figures(module.simulate(tmp_path, tmp_path / "header.spice", netlist, ("so3",)), ("so3",))
    text = (tmp_path / "loop.sp").read_text()
    included = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    print(included)
    library = module.LIBRARY.resolve()
    assert included[2:-1] == [str(library / f"{cell}.sp") for cell in ("bias", "caps_so1", "caps_so3")]
    assert included[-1] == "so_opamp_cmbreak.sp"
    assert (tmp_path / "so_opamp_cmbreak.sp").read_text().count("cmfbg") == 2
    assert sorted(name for name in results if name.startswith("pm_")) == [
        "pm_cm_deg", "pm_cm_so3_deg", "pm_diff_deg", "pm_diff_so3_deg"]
    assert results["pm_diff_deg"] == pytest.approx(63.0, abs=0.5)
    assert results["pm_cm_deg"] == pytest.approx(66.0, abs=0.5)


def test_tables_of_so3_alone_do_not_load_as_all_three(tmp_path):
    module = bench()
    diff, cm = margins_of((70.0, 75.0, 63.0), (80.0, 85.0, 66.0))
    write_tables(tmp_path, diff, cm, amplifiers=("so3",))
    assert module.load(tmp_path, ("so3",))
    with pytest.raises(MeasureError, match="unexpected columns"):
        module.load(tmp_path)


EXTRACTED = """* flat extraction of so_opamp
.subckt so_opamp inp inn outp outn on onb hold trp trn vbt vbp vbn vdd vss
X0 outp cmfb csp vss sg13_lv_nmos w=12u l=1u ng=8 ad=4.08p pd=24.68u
+ as=4.08p ps=24.68u
X1 x1_n cmfb csn vss sg13_lv_nmos w=12u l=1u ng=8
M2 outn cmfb csn vss sg13_lv_nmos w=12u l=1u
X3 cmfb hold vbn vss sg13_lv_nmos w=2u l=0.13u
X4 cmfb outp cap_cmim w=7u l=7u
C0 cmfb vss 1.25f
C1 x1_n cmfb 0.31f
.ends
"""


def test_cm_break_on_a_flat_extracted_netlist():
    text, moved = loop.cm_break(EXTRACTED)
    print(text)
    lines = text.splitlines()
    assert moved == ["X0", "X1", "M2"]
    assert "X0 outp cmfbg csp vss sg13_lv_nmos w=12u l=1u ng=8 ad=4.08p pd=24.68u as=4.08p ps=24.68u" in lines
    assert "X1 x1_n cmfbg csn vss sg13_lv_nmos w=12u l=1u ng=8" in lines
    assert "M2 outn cmfbg csn vss sg13_lv_nmos w=12u l=1u" in lines
    for kept in ("X3 cmfb hold vbn vss", "X4 cmfb outp cap_cmim", "C0 cmfb vss 1.25f", "C1 x1_n cmfb 0.31f"):
        assert any(line.startswith(kept) for line in lines)
