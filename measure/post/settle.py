"""Settle bench figures"""

import sys

import numpy as np

from measure import fit, phases
from measure.post import OUTPUTS, cm_error, figure, load, on_phases, progress, run, settings, window
from measure.wave import MeasureError

COLUMNS = ["v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.out1p)", "v(xdut.out1n)", "v(xdut.out2p)",
           "v(xdut.out2n)", "v(outp)", "v(outn)"]
CLOCK_START = 0.5e-6
# The deck starts from design values, and the first three cycles let every held charge take its level.
FIRST_CYCLE = 3
LAST_CYCLE = 24
# SO2's feedback capacitor is twice its input capacitor, so its output swings half as far as out1 and out3.
FULL_SCALE = {"so1": 0.4, "so2": 0.2, "so3": 0.4}
# The first stage starts up to 40 ns into the phase and an underdamped phase still rings 200 ns in, so the
# tail is fitted from 250 ns. An exponential fitted across the last overshoot lands away from the value the
# phase settles to.
TAIL_DELAY = 250e-9
RELATIVE_TOLERANCE = 1e-3


def settling_time(t, v, start, end):
    """Return the time after start (s) at which v last leaves a band of RELATIVE_TOLERANCE |final| around
    the final value of its fitted tail."""
    stop = end - phases.END_MARGIN
    tail = window(t, start + TAIL_DELAY, stop)

    # time the fit from the tail's first sample, because a tail that has settled fits a time constant far
    # shorter than TAIL_DELAY
    final, _, _ = fit.exp_tail(t[tail] - t[tail[0]], v[tail])
    band = RELATIVE_TOLERANCE * abs(final)

    # find the last sample outside the band and interpolate its exit
    indices = window(t, start, stop)
    distance = np.abs(v[indices] - final)
    outside = np.flatnonzero(distance > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(indices) - 1:
        return stop - start
    i, j = indices[last], indices[last + 1]
    fraction = (distance[last] - band) / (distance[last] - distance[last + 1])
    return t[i] + fraction * (t[j] - t[i]) - start


def cm_end(data, amplifier, spans, vdd):
    """Return the mean of (p + n)/2 - vdd/2 in volts, END_MARGIN before the end of each given on phase."""
    positive, negative = (data[name] for name in OUTPUTS[amplifier])
    common = 0.5 * (positive + negative) - 0.5 * vdd
    instants = [end - phases.END_MARGIN for _, end in spans]
    if not instants:
        raise MeasureError(f"{amplifier}: no on phase to sample the common mode in")
    return float(np.mean(phases.sample(data["time"], common, instants)))


def measure(data, vdd, clock_start=CLOCK_START):
    """Return the settle figures as a dict."""
    t = data["time"]
    tables = on_phases(data, vdd, clock_start, LAST_CYCLE)
    figures = {}
    worst_settle = worst_cm = None

    for amplifier, table in tables.items():
        positive, negative = (data[name] for name in OUTPUTS[amplifier])
        differential = positive - negative
        spans = [table[number] for number in sorted(table) if number >= FIRST_CYCLE]

        # judge the full-scale phases
        times = []
        for start, end in spans:
            if abs(phases.sample(t, differential, end - phases.END_MARGIN)) >= FULL_SCALE[amplifier]:
                times.append(settling_time(t, differential, start, end))
        if not times:
            raise MeasureError(f"{amplifier}: no on phase reaches {FULL_SCALE[amplifier]} V from cycle {FIRST_CYCLE} on")
        settle = max(times)
        common = cm_error(data, amplifier, spans, vdd)
        level = cm_end(data, amplifier, spans, vdd)
        progress(f"{amplifier}: {len(times)} phases judged, settling {settle * 1e9:.1f} ns, "
                 f"common mode {common * 1e3:.2f} mV at worst and {level * 1e3:+.2f} mV at the phase ends")

        figures[f"settle_{amplifier}_ns"] = settle * 1e9
        figures[f"phases_{amplifier}"] = len(times)
        figures[f"cm_error_{amplifier}_mv"] = common * 1e3
        figures[f"cm_end_{amplifier}_mv"] = level * 1e3
        worst_settle = settle if worst_settle is None else max(worst_settle, settle)
        worst_cm = common if worst_cm is None else max(worst_cm, common)

    figures["settle_ns"] = worst_settle * 1e9
    figures["cm_error_mv"] = worst_cm * 1e3
    return figures


def main():
    def body():
        directory, vdd = settings()
        data = load(directory, "settle.txt", COLUMNS)
        for name, value in measure(data, vdd).items():
            figure(name, value)

    return run(body)


if __name__ == "__main__":
    sys.exit(main())
