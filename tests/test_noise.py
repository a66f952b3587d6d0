"""Noise estimate tests"""

import math

import numpy as np
import pytest

from measure import noise
from measure.wave import MeasureError

KT_300 = noise.BOLTZMANN * 300.0
CELSIUS_300 = 300.0 - noise.ZERO_CELSIUS
FREQUENCY = np.logspace(1, 9, 8 * 5 + 1)


def caps_netlist(cinp=4, cinn=4, c3_size="7u", c6=4, cc6=2, cc3=3):
    def array(name, units, a, b, size="7u"):
        return [f"X{name}_{k} {a} {b} cap_cmim w={size} l={size}" for k in range(units)]

    lines = [".subckt caps_so1 out1p out1n out3p out3n vg1p vg1n cin_inp cin_inn cin_p cin_n cf_p cf_n cq_p cq_n",
             "* comment line"]
    lines += array("cinp", cinp, "cin_p", "cin_inp") + array("cinn", cinn, "cin_n", "cin_inn")
    lines += array("cfp", 4, "cf_p", "out3p") + array("cfn", 4, "cf_n", "out3n")
    lines += array("cqp", 4, "cq_p", "out1p") + array("cqn", 4, "cq_n", "out1n")
    lines += array("cint1p", 43, "vg1n", "out1p") + array("cint1n", 43, "vg1p", "out1n")
    lines += [".ends caps_so1", ".subckt caps_so2 out1p out1n out2p out2n ph2d c3_p c3_n c4_p c4_n"]
    lines += array("c3p", 6, "c3_p", "out1p", c3_size) + array("c3n", 6, "c3_n", "out1n", c3_size)
    lines += array("cc3p", cc3, "c3_p", "ph2d") + array("cc3n", cc3, "c3_n", "ph2d")
    lines += array("c4p", 6, "c4_p", "out2p") + array("c4n", 6, "c4_n", "out2n")
    lines += [".ends caps_so2", ".subckt caps_so3 out2p out2n out3p out3n ph2d c6_p c6_n vg3p vg3n"]
    lines += array("c6p", c6, "c6_p", "out2p") + array("c6n", c6, "c6_n", "out2n")
    lines += array("cc6p", cc6, "c6_p", "ph2d") + array("cc6n", cc6, "c6_n", "ph2d")
    lines += array("cint3p", 90, "vg3n", "out3p") + array("cint3n", 90, "vg3p", "out3n")
    lines += [".ends caps_so3", ".subckt other a b", "Xcinp_0 a b cap_cmim w=20u l=20u", ".ends other"]
    return "\n".join(lines) + "\n"


# kT/C

def test_ktc_of_300_ff_at_300_k():
    assert math.sqrt(noise.ktc_variance(300e-15, CELSIUS_300)) == pytest.approx(117.50e-6, abs=0.01e-6)


def test_ktc_halves_with_twice_the_capacitance():
    assert noise.ktc_variance(600e-15, 27) == pytest.approx(noise.ktc_variance(300e-15, 27) / 2)


@pytest.mark.parametrize("capacitance, temp", [(0, 27), (-1e-12, 27), (float("nan"), 27), (1e-12, -300)])
def test_ktc_rejects_bad_input(capacitance, temp):
    with pytest.raises(MeasureError):
        noise.ktc_variance(capacitance, temp)


# in-band share

def test_inband_share_of_the_audio_band_at_1_mhz():
    assert noise.inband_share(10, 10e3, 1e6) == pytest.approx(9990 / 500e3)


@pytest.mark.parametrize("band", [(10e3, 10), (10, 600e3), (0, 10e3), (float("nan"), 10e3)])
def test_inband_share_rejects_bad_band(band):
    with pytest.raises(MeasureError):
        noise.inband_share(*band, 1e6)


# referral

def test_refer_squares_the_factor():
    assert noise.refer(2e-12, 3) == pytest.approx(18e-12)


def test_referral_factors_in_both_orders():
    white = np.full(len(FREQUENCY), 1e-8)
    louder = np.full(len(FREQUENCY), 3e-8)
    band = (10.0, 10e3)
    first = noise.integrate(FREQUENCY, white, *band)
    second = noise.integrate(FREQUENCY, louder, *band)
    assert noise.refer(first, 3) + noise.refer(second, 1) == pytest.approx(18 * first)
    assert noise.refer(first, 1) + noise.refer(second, 3) == pytest.approx(82 * first)


def test_refer_rejects_negative_variance():
    with pytest.raises(MeasureError):
        noise.refer(-1e-12, 2)


# integration

def test_integrate_white_density():
    density = np.full(len(FREQUENCY), 20e-9)
    assert noise.integrate(FREQUENCY, density, 10, 10e3) == pytest.approx(400e-18 * 9990, rel=1e-9)


def test_integrate_flicker_density_between_samples():
    # 1 uV/rtHz at 1 Hz, edges off the grid
    density = 1e-6 / np.sqrt(FREQUENCY)
    expected = 1e-12 * math.log(7e3 / 15)
    assert noise.integrate(FREQUENCY, density, 15, 7e3) == pytest.approx(expected, rel=1e-9)


def test_integrate_whole_spectrum_by_default():
    density = np.full(len(FREQUENCY), 1e-9)
    assert noise.integrate(FREQUENCY, density) == pytest.approx(1e-18 * (FREQUENCY[-1] - FREQUENCY[0]))


def test_integrate_falling_squared_density():
    density = 1e-3 / FREQUENCY
    expected = 1e-6 * (1 / 20 - 1 / 5e4)
    assert noise.integrate(FREQUENCY, density, 20, 5e4) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([], []),
    ([10.0], [1e-9]),
    ([10.0, 100.0], [1e-9]),
    ([10.0, 100.0, 1e3], [1e-9, float("nan"), 1e-9]),
    ([10.0, 100.0, 1e3], [1e-9, -1e-9, 1e-9]),
    ([10.0, 10.0, 1e3], [1e-9, 1e-9, 1e-9]),
    ([1e3, 100.0, 10.0], [1e-9, 1e-9, 1e-9]),
    ([0.0, 100.0, 1e3], [1e-9, 1e-9, 1e-9]),
])
def test_integrate_rejects_garbled_spectra(frequency, density):
    with pytest.raises(MeasureError):
        noise.integrate(frequency, density)


def test_integrate_rejects_band_outside_the_spectrum():
    density = np.full(len(FREQUENCY), 1e-9)
    with pytest.raises(MeasureError):
        noise.integrate(FREQUENCY, density, 1, 10e3)
    with pytest.raises(MeasureError):
        noise.integrate(FREQUENCY, density, 10e3, 10)


# op-amp parts

def test_opamp_variance_of_white_noise():
    inputs = np.full(len(FREQUENCY), 10e-9)
    output = 2.5 * inputs
    inband, folded = noise.opamp_variance(FREQUENCY, output, inputs, 2.0)
    assert inband == pytest.approx(4 * 100e-18 * 9990, rel=1e-9)
    wide = 100e-18 * (FREQUENCY[-1] - FREQUENCY[0])
    assert folded == pytest.approx(4 * wide * 9990 / 500e3, rel=1e-9)


def test_noise_gain_from_the_two_densities():
    inputs = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.noise_gain(FREQUENCY, 1.3 * inputs, inputs) == pytest.approx(1.3)


def test_noise_gain_rejects_silent_spectrum():
    with pytest.raises(MeasureError):
        noise.noise_gain(FREQUENCY, np.zeros(len(FREQUENCY)), np.zeros(len(FREQUENCY)))


# capacitors

def test_unit_capacitance_of_the_7_um_unit():
    assert noise.unit_capacitance(7e-6, 7e-6) == pytest.approx(74.62e-15, rel=1e-6)


def test_spice_numbers():
    assert noise.spice_number("7u") == pytest.approx(7e-6)
    assert noise.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert noise.spice_number("1e-6") == pytest.approx(1e-6)
    with pytest.raises(MeasureError):
        noise.spice_number("seven")


def test_cap_arrays_are_counted_in_the_listed_cells_only():
    arrays = noise.cap_arrays(caps_netlist())
    assert arrays["cinp"] == ((4, pytest.approx(7e-6), pytest.approx(7e-6)),)
    assert arrays["cint3n"][0][0] == 90
    assert arrays["cc6p"][0][0] == 2


def test_cap_arrays_count_a_fractional_unit_apart():
    text = caps_netlist().replace("Xc3p_5 c3_p out1p cap_cmim w=7u l=7u", "Xc3p_5 c3_p out1p cap_cmim w=5u l=5u")
    arrays = noise.cap_arrays(text)
    assert arrays["c3p"] == ((1, pytest.approx(5e-6), pytest.approx(5e-6)), (5, pytest.approx(7e-6), pytest.approx(7e-6)))
    with pytest.raises(MeasureError):
        noise.pair_capacitances(arrays, lambda size: 1e-15)


def test_pair_capacitances_weigh_each_size():
    text = caps_netlist().replace("Xc3p_5 c3_p out1p cap_cmim w=7u l=7u", "Xc3p_5 c3_p out1p cap_cmim w=5u l=5u")
    text = text.replace("Xc3n_5 c3_n out1n cap_cmim w=7u l=7u", "Xc3n_5 c3_n out1n cap_cmim w=5u l=5u")
    pairs = noise.pair_capacitances(noise.cap_arrays(text), lambda size: 1e-15 if size[0] > 6e-6 else 0.5e-15)
    assert pairs["c3"] == pytest.approx(5.5e-15 + 3e-15, rel=1e-9, abs=0)


def test_cap_arrays_reject_missing_cells():
    with pytest.raises(MeasureError):
        noise.cap_arrays(caps_netlist().replace("caps_so3", "caps_other"))


def test_pair_capacitances_add_c6_and_cc6():
    # Cc3 and Cc6 share the switched plates of C3 and C6, so each pair counts both
    arrays = noise.cap_arrays(caps_netlist(c6=5, cc6=3, cc3=2))
    pairs = noise.pair_capacitances(arrays, lambda size: 1e-15)
    expected = {"cin": 4e-15, "cf": 4e-15, "cq": 4e-15, "c3": 8e-15, "c4": 6e-15, "c6": 8e-15}
    assert pairs == pytest.approx(expected, rel=1e-9, abs=0)


def test_pair_capacitances_reject_unequal_sides():
    arrays = noise.cap_arrays(caps_netlist(cinp=4, cinn=5))
    with pytest.raises(MeasureError):
        noise.pair_capacitances(arrays, lambda size: 1e-15)


def test_ktc_refers_by_charge_against_cin():
    unit = 75e-15
    pairs = {"cin": 4 * unit, "c3": 6 * unit}
    variances = noise.ktc_input_variance(pairs, CELSIUS_300)
    share = 9990 / 500e3
    assert variances["cin"] == pytest.approx(2 * KT_300 / (4 * unit) * share)
    assert variances["c3"] == pytest.approx(2 * KT_300 * 6 * unit / (4 * unit) ** 2 * share)
    assert variances["c3"] / variances["cin"] == pytest.approx(1.5)


def test_ktc_needs_cin():
    with pytest.raises(MeasureError):
        noise.ktc_input_variance({"c3": 1e-13}, 27)


# checks and sum

def test_thermal_ratio_of_a_resistor():
    resistance = 5.2e3
    density = math.sqrt(4 * KT_300 * resistance)
    assert noise.thermal_ratio(density, density / resistance, CELSIUS_300) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        noise.thermal_ratio(0.0, 1e-12, 27)


def test_total_adds_variances():
    assert noise.total({"a": 9e-12, "b": 16e-12}) == pytest.approx(5e-6)
    with pytest.raises(MeasureError):
        noise.total({})
    with pytest.raises(MeasureError):
        noise.total({"a": float("nan")})
