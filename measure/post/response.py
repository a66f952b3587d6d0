"""Response bench figures"""

import math
import sys

import numpy as np

from measure import fit, phases
from measure.post import figure, load, progress, run, settings
from measure.wave import MeasureError

COLUMNS = ["v(sp)", "v(sn)", "v(outp)", "v(outn)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.ph2e)",
           "v(xdut.out1p)", "v(xdut.out1n)"]
CLOCK_START = 0.5e-6
FIT_START = 3
LAST_CYCLE = 66
TONE = 5e3
# the cycles after the step
TONE_CYCLES = 48


def sequences(data, vdd, clock_start=CLOCK_START):
    """Return the input x[n] at each ph2e fall and the output y[n] 5 ns before each ph2 fall."""
    t = data["time"]
    ph2 = phases.numbered(phases.intervals(t, data["v(xdut.ph2)"], vdd), clock_start)
    ph2e = phases.numbered(phases.intervals(t, data["v(xdut.ph2e)"], vdd), clock_start)
    if not ph2 or max(ph2) < LAST_CYCLE:
        raise MeasureError(f"record ends before cycle {LAST_CYCLE} (last complete ph2: {max(ph2, default='none')})")

    # pair each ph2 with the early phase that falls inside it
    sampling = []
    for number, (start, end) in sorted(ph2.items()):
        if number not in ph2e or not start < ph2e[number][1] < end:
            raise MeasureError(f"cycle {number}: ph2e does not fall inside ph2")
        sampling.append(ph2e[number][1])
    ends = np.array([ph2[number][1] for number in sorted(ph2)]) - phases.END_MARGIN

    x = phases.sample(t, data["v(sp)"] - data["v(sn)"], np.array(sampling))
    y = phases.sample(t, data["v(outp)"] - data["v(outn)"], ends)
    return x, y


def tone_gain(x, y, poles=(), frequency=TONE, clock=fit.CLOCK):
    """Return |Y|/|X| at one frequency from least-squares sine fits with a constant."""
    n = np.arange(len(x))
    w = 2 * math.pi * frequency / clock
    basis = np.column_stack([np.ones(len(n)), np.cos(w * n), np.sin(w * n)])
    amplitudes = []
    for sequence, extra in ((x, ()), (y, poles)):
        # Fit the decaying step response of the output as well, because the record holds only part of a
        # period of the tone and a constant cannot separate the two.
        columns = [basis]
        for pole in extra:
            if pole.imag >= 0:
                power = complex(pole) ** n
                columns.append(np.column_stack([power.real, power.imag]) if pole.imag > 0 else power.real[:, None])
        matrix = np.column_stack(columns)
        coefficients, _, rank, _ = np.linalg.lstsq(matrix, sequence, rcond=None)
        if rank < matrix.shape[1]:
            raise MeasureError("sine fit is rank-deficient")
        amplitudes.append(math.hypot(coefficients[1], coefficients[2]))
    if amplitudes[0] == 0:
        raise MeasureError(f"input holds no {frequency / 1e3:g} kHz tone")
    return amplitudes[1] / amplitudes[0]


def measure(data, vdd):
    """Return the response figures as a dict."""
    x, y = sequences(data, vdd)
    progress(f"{len(x)} cycles, fitting from cycle {FIT_START}")

    # fit the two-pole response
    fitted = fit.arx(x, y, FIT_START)
    poles = fitted.poles()
    progress(f"fit residual {fitted.residual * 1e6:.1f} uV, offset {fitted.offset * 1e3:.3f} mV, "
             f"|poles| {', '.join(f'{abs(p):.5f}' for p in poles)}")
    if np.any(np.abs(poles) >= 1):
        raise MeasureError("fitted filter is unstable")

    # compare with the ideal filter
    reference = fit.ideal()
    ideal_tone = reference.at(TONE)
    error = abs(fitted.at(TONE) - ideal_tone) / abs(ideal_tone)
    gain = fitted.dc_gain()
    if gain == 0:
        raise MeasureError("fitted filter has no DC gain")

    return {
        "error5k_pct": 100 * error,
        "gain_db": 20 * math.log10(abs(gain)),
        "f3db_khz": fitted.f3db() / 1e3,
        "tone5k_db": 20 * math.log10(tone_gain(x[-TONE_CYCLES:], y[-TONE_CYCLES:], poles)),
    }


def main():
    def body():
        directory, vdd = settings()
        data = load(directory, "response.txt", COLUMNS)
        for name, value in measure(data, vdd).items():
            figure(name, value)

    return run(body)


if __name__ == "__main__":
    sys.exit(main())
