"""Trim bench arithmetic"""

import math
import re

import numpy as np

from measure import fit, phases, trim
from measure.wave import MeasureError, finite

BITS = trim.BITS
WEIGHT_CODES = tuple(1 << bit for bit in range(BITS))
CODES = (0,) + WEIGHT_CODES + (31,)
MIDDLE = 2 ** (BITS - 1)

# SO1 sees (Cin + Cf + Cq)/Cf = (4.0625 + 4 + 4)/4 from its input to the filter output, inverted.
OUTPUT_GAIN = -(4.0625 + 4 + 4) / 4

# SO1 closes its loop on dividers of R1 = 2 R2 in the DC deck.
LOOP_BETA = 1 / 3

POINT = "trim_point"
REFERENCE = "trim_reference"
FIELDS = ("vid", "vod", "voc")


def parse_points(text, codes=CODES, probe=True, keyword=POINT):
    """Return {code: {field: volts}} from the lines of an ngspice log that start with keyword.

    A line reads 'trim_point CODE vid_uv vod_uv voc_uv' with values in microvolts, and the probe
    point (the gain check) uses the name 'probe' in place of the code. The deck's second set of points,
    at the trim supply, starts with 'trim_reference' instead.
    """
    pattern = re.compile(rf"^{re.escape(keyword)}\s+(\S+)\s+(.*)$")
    points = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        label, rest = match.groups()
        values = rest.split()
        if len(values) != len(FIELDS):
            raise MeasureError(f"trim point {label}: {len(values)} values, {len(FIELDS)} expected")
        key = label if label == "probe" else _code(label)
        if key in points:
            raise MeasureError(f"trim point {label} appears twice")
        points[key] = {field: 1e-6 * finite(value, f"trim point {label} {field}")
                       for field, value in zip(FIELDS, values)}

    wanted = list(codes) + (["probe"] if probe else [])
    missing = [str(code) for code in wanted if code not in points]
    if missing:
        raise MeasureError(f"no operating point for code {', '.join(missing)}")
    return points


def _code(label):
    try:
        code = int(label)
    except ValueError:
        raise MeasureError(f"trim point label {label!r} is not a code") from None
    if not 0 <= code < 2**BITS:
        raise MeasureError(f"trim code {code} is outside 0 to {2**BITS - 1}")
    return code


def output_mv(points):
    """Return {code: filter output offset in mV} from SO1's settled input voltage.

    SO1's input offset is -v(inp, inn), so the output offset is 3 v(inp, inn).
    """
    return {code: OUTPUT_GAIN * -point["vid"] * 1e3 for code, point in points.items() if code != "probe"}


def open_loop_gain(points, base_code=MIDDLE):
    """Return SO1's differential gain from the probe point against the base code."""
    if "probe" not in points or base_code not in points:
        raise MeasureError("gain needs the probe point and its base code")
    delta_out = points["probe"]["vod"] - points[base_code]["vod"]
    delta_in = points["probe"]["vid"] - points[base_code]["vid"]
    if delta_in == 0:
        raise MeasureError("probe did not move the input")
    return delta_out / delta_in


def loop_corrected(outputs, gain, beta=LOOP_BETA):
    """Return the outputs scaled by (1 + A beta)/(A beta).

    With its loop closed, SO1 settles its input at -Vos A beta/(1 + A beta), so every offset reads low by
    1/(1 + A beta) of itself.
    """
    gain = finite(gain, "SO1 gain")
    loop = gain * finite(beta, "feedback factor")
    if loop <= 0:
        raise MeasureError(f"loop gain {loop:.4g} is not positive, the DC deck does not close SO1's loop")
    scale = (1 + loop) / loop
    return {code: finite(value, f"output at code {code}") * scale for code, value in outputs.items()}


def supply_pct(step_mv, reference_step_mv):
    """Return 100 (step / reference step - 1), the change of the step against the trim supply."""
    step = finite(step_mv, "step")
    reference = finite(reference_step_mv, "reference step")
    if reference <= 0 or step <= 0:
        raise MeasureError(f"steps of {step:.4g} mV and {reference:.4g} mV cannot be compared")
    return 100 * (step / reference - 1)


def weights(outputs):
    """Return the six bit weights in mV, LSB first, as output changes from code 0."""
    for code in (0,) + WEIGHT_CODES:
        if code not in outputs:
            raise MeasureError(f"bit weights need code {code}")
    values = [finite(outputs[code], f"output at code {code}") - finite(outputs[0], "output at code 0")
              for code in WEIGHT_CODES]
    return np.array(values)


def contribution(code, weights_mv):
    """Return the trim's share of the output at one code, counted from code 31.5."""
    bits = (int(code) >> np.arange(BITS)) & 1
    return float((bits - 0.5) @ np.asarray(weights_mv, dtype=float))


def figures(outputs, untrimmed_mv=None):
    """Return step, range, mid-code DNL and superposition error, all from the DC outputs in mV.

    Without an untrimmed offset from the filter, the reach is taken about SO1's own share (code 31.5).
    While every weight has the same sign the reach does not depend on that centre.
    """
    weight = weights(outputs)
    for code in (31, MIDDLE):
        if code not in outputs:
            raise MeasureError(f"the mid-code check needs code {code}")

    centre = outputs[0] - contribution(0, weight)
    untrimmed = centre if untrimmed_mv is None else finite(untrimmed_mv, "untrimmed offset")
    step, reach, _ = trim.steps(weight, untrimmed)

    # compare the measured codes 31 and 32 with the weight sums
    # Code 32 defines the MSB weight, so its error is zero and code 31 carries the check.
    mean_step = float(np.sum(weight)) / (2**BITS - 1)
    middle_step = outputs[MIDDLE] - outputs[31]
    errors = [outputs[code] - (outputs[0] + contribution(code, weight) - contribution(0, weight))
              for code in (31, MIDDLE)]
    return {
        "step_mv": step,
        "range_mv": reach,
        "dnl_mid_lsb": middle_step / mean_step - 1,
        "superposition_mv": max(errors, key=abs),
        "lsb_mv": mean_step,
        "centre_mv": centre,
    }


def untrimmed(offset_mv, code, weights_mv):
    """Return the offset at code 31.5 from one measured at code."""
    return finite(offset_mv, "settled offset") - contribution(code, weights_mv)


def filter_poles():
    """Return the ideal filter's two poles, the roots of (1+q) z^2 - (2+q-bf) z + 1."""
    return fit.ideal().poles()


def out3_samples(data, vdd, clock_start, last_cycle):
    """Return out3's differential voltage 5 ns before each ph2 falls, cycles 0 to last_cycle."""
    t = data["time"]
    table = phases.numbered(phases.intervals(t, data["v(xdut.ph2)"], vdd), clock_start)
    if not table or max(table) < last_cycle:
        raise MeasureError(f"record ends before cycle {last_cycle} (last complete ph2: {max(table, default='none')})")
    ends = np.array([table[number][1] for number in sorted(table)]) - phases.END_MARGIN
    return phases.sample(t, data["v(outp)"] - data["v(outn)"], ends)


def settled_mv(samples, start):
    """Return the settled differential output in mV, extrapolated with the ideal poles."""
    value = trim.settled_offset(samples, filter_poles(), start)
    if not math.isfinite(value):
        raise MeasureError("settled offset is not finite")
    return 1e3 * value
