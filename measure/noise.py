"""Input noise estimate"""

import math
import re

import numpy as np

from measure.wave import MeasureError, finite

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
CLOCK = 1e6
BAND = (10.0, 10e3)

# Each op-amp's input offset reaches the output with a DC weight: (Cin + Cf + Cq)/Cf = 3 for SO1,
# (Cq/Cf)(C3 + C4)/C3 = 3 for SO2 and (Cq/Cf)(C4/C3)(C6 + Cc6)/C6 = 3 for SO3. The filter's DC gain is 1,
# so the same weights refer its low-frequency noise to the filter input.
FACTORS = {"so1": 3.0, "so2": 3.0, "so3": 3.0}

# switched pairs by their arrays, one side each
PAIRS = {
    "cin": ("cinp",),
    "cf": ("cfp",),
    "cq": ("cqp",),
    "c3": ("c3p", "cc3p"),
    "c4": ("c4p",),
    "c6": ("c6p", "cc6p"),
}
CAP_CELLS = ("caps_so1", "caps_so2", "caps_so3")

# kit cap_cmim: 1.5 fF/um2 plus 40 aF/um of perimeter
CAP_AREA = 1.5e-3
CAP_PERIMETER = 40e-12

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _positive(value, what):
    number = finite(value, what)
    if number <= 0:
        raise MeasureError(f"{what} must be positive, not {number}")
    return number


def kelvin(temp_c):
    temp = finite(temp_c, "temperature") + ZERO_CELSIUS
    if temp <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    return temp


def ktc_variance(capacitance, temp_c):
    """Return kT/C in V2, single-ended."""
    return BOLTZMANN * kelvin(temp_c) / _positive(capacitance, "capacitance")


def inband_share(f_low=BAND[0], f_high=BAND[1], clock=CLOCK):
    """Return the share of a white sampled variance that falls between f_low and f_high."""
    f_low = _positive(f_low, "lower band edge")
    f_high = _positive(f_high, "upper band edge")
    nyquist = _positive(clock, "clock") / 2
    if not f_low < f_high <= nyquist:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz does not fit below {nyquist:g} Hz")
    return (f_high - f_low) / nyquist


def refer(variance, factor):
    """Return a variance referred through an amplitude factor."""
    variance = finite(variance, "variance")
    if variance < 0:
        raise MeasureError(f"variance {variance} is negative")
    factor = finite(factor, "referral factor")
    return variance * factor ** 2


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or density.ndim != 1:
        raise MeasureError("frequency and density must be one-dimensional")
    if len(frequency) != len(density):
        raise MeasureError(f"{len(frequency)} frequencies for {len(density)} densities")
    if len(frequency) < 2:
        raise MeasureError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    return frequency, density ** 2


def _segment(f1, f2, s1, s2):
    """Integrate a power law through (f1, s1) and (f2, s2), or a straight line where one end is zero."""
    if s1 == 0 or s2 == 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    ratio = math.log(f2 / f1)
    slope = math.log(s2 / s1) / ratio
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * ratio
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def _at(frequency, power, f):
    """Return the power density at f, interpolated as a power law between samples."""
    k = int(np.searchsorted(frequency, f))
    if frequency[k] == f:
        return power[k]
    f1, f2, s1, s2 = frequency[k - 1], frequency[k], power[k - 1], power[k]
    if s1 == 0 or s2 == 0:
        return s1 + (s2 - s1) * (f - f1) / (f2 - f1)
    return s1 * (f / f1) ** (math.log(s2 / s1) / math.log(f2 / f1))


def integrate(frequency, density, f_low=None, f_high=None):
    """Return the variance in V2 of a density in V/rtHz between f_low and f_high (default: all of it).

    Samples are joined by power laws, so white and 1/f densities integrate exactly.
    """
    frequency, power = _spectrum(frequency, density)
    f_low = frequency[0] if f_low is None else _positive(f_low, "lower band edge")
    f_high = frequency[-1] if f_high is None else _positive(f_high, "upper band edge")
    if not frequency[0] <= f_low < f_high <= frequency[-1]:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is not inside the spectrum "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    # cut the band out, edges interpolated
    inside = (frequency > f_low) & (frequency < f_high)
    points = np.concatenate(([f_low], frequency[inside], [f_high]))
    values = np.concatenate(([_at(frequency, power, f_low)], power[inside], [_at(frequency, power, f_high)]))
    return float(sum(_segment(points[k], points[k + 1], values[k], values[k + 1]) for k in range(len(points) - 1)))


def noise_gain(frequency, output, inputs, at=BAND[1]):
    """Return |output/input| at one frequency, from the output and input-referred densities."""
    frequency, out_power = _spectrum(frequency, output)
    _, in_power = _spectrum(frequency, inputs)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the spectrum")
    numerator = _at(frequency, out_power, at)
    denominator = _at(frequency, in_power, at)
    if numerator <= 0 or denominator <= 0:
        raise MeasureError(f"zero noise density at {at:g} Hz")
    return math.sqrt(numerator / denominator)


def opamp_variance(frequency, output, inputs, factor, band=BAND, clock=CLOCK):
    """Return (in-band, folded) input-referred variances of one on-state op-amp.

    The in-band part integrates the input-referred density over the band. The folded part is the
    output variance over the whole spectrum, referred to the op-amp input by the closed-loop gain
    at the band's top, sampled once a cycle and white up to clock/2.
    """
    inband = integrate(frequency, inputs, *band)
    gain = noise_gain(frequency, output, inputs, at=band[1])
    folded = integrate(frequency, output) / gain ** 2 * inband_share(*band, clock)
    return refer(inband, factor), refer(folded, factor)


def ktc_input_variance(pairs, temp_c, band=BAND, clock=CLOCK, reference="cin"):
    """Return {pair: in-band variance at the input} of pairs sampling 2kT/C differential once a cycle.

    A pair of capacitance C is referred by its charge against Cin, so its variance is 2kT/C (C/Cin)2.
    """
    if reference not in pairs:
        raise MeasureError(f"no {reference} among the pairs")
    cin = _positive(pairs[reference], reference)
    share = inband_share(*band, clock)
    return {name: refer(2 * ktc_variance(value, temp_c), _positive(value, name) / cin) * share
            for name, value in pairs.items()}


def unit_capacitance(w, l):
    """Return a cap_cmim's value in F from its sides in m, area plus perimeter."""
    w = _positive(w, "w")
    l = _positive(l, "l")
    return CAP_AREA * w * l + CAP_PERIMETER * 2 * (w + l)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def cap_arrays(netlist, cells=CAP_CELLS):
    """Return {array: ((units, w, l), ...)} of the cap_cmim arrays in the named cells, a group per size.

    An array is the instances named Xarray_k, full units and at most a few smaller fractional squares.
    """
    arrays = {}
    found = set()
    cell = None
    for line in _joined(netlist):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() in cells:
            cell = tokens[1].lower()
            found.add(cell)
            continue
        if keyword.startswith(".ends"):
            cell = None
            continue
        if cell is None or not keyword.startswith("x"):
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        if not nodes or nodes[-1].lower() != "cap_cmim":
            continue
        match = re.fullmatch(r"x(\w+?)_\d+", keyword)
        if not match:
            raise MeasureError(f"{cell}: unit {tokens[0]} is not named ARRAY_k")
        parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        if "w" not in parameters or "l" not in parameters:
            raise MeasureError(f"{cell}: unit {tokens[0]} has no w or l")
        size = (spice_number(parameters["w"]), spice_number(parameters["l"]))
        name = match.group(1)
        groups = arrays.setdefault(name, {})
        groups[size] = groups.get(size, 0) + 1
    missing = [name for name in cells if name not in found]
    if missing:
        raise MeasureError(f"no .subckt {', '.join(missing)} in the netlist")
    return {name: tuple((count, w, l) for (w, l), count in sorted(groups.items())) for name, groups in arrays.items()}


def sizes(arrays):
    """Return the distinct (w, l) of every group of every array, sorted."""
    return sorted({(w, l) for groups in arrays.values() for _, w, l in groups})


def pair_capacitances(arrays, unit, pairs=PAIRS):
    """Return {pair: C in F} from arrays of {name: ((units, w, l), ...)} and a unit value for each (w, l)."""
    result = {}
    for pair, names in pairs.items():
        total = 0.0
        for name in names:
            if name not in arrays:
                raise MeasureError(f"no array {name} for {pair}")
            other = arrays.get(name[:-1] + "n")
            if other != arrays[name]:
                raise MeasureError(f"{name} and its n side differ: {arrays[name]} against {other}")
            for units, w, l in arrays[name]:
                total += units * _positive(unit((w, l)), f"unit of {name}")
        result[pair] = total
    return result


def thermal_ratio(output, inputs, temp_c):
    """Return the measured over the thermal density of a resistor fed by a current, at one frequency."""
    output = _positive(output, "output density")
    resistance = output / _positive(inputs, "input density")
    return output ** 2 / (4 * BOLTZMANN * kelvin(temp_c) * resistance)


def total(parts):
    """Return the root sum of the variances in a {name: V2} mapping."""
    if not parts:
        raise MeasureError("no noise parts to add")
    return math.sqrt(sum(refer(value, 1.0) for value in parts.values()))
