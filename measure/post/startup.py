"""Startup bench figures"""

import sys

from measure import phases
from measure.post import OUTPUTS, cm_error, figure, load, on_phases, progress, run, settings
from measure.wave import MeasureError

COLUMNS = ["v(vdd)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.out1p)", "v(xdut.out1n)", "v(xdut.out2p)",
           "v(xdut.out2n)", "v(outp)", "v(outn)", "v(xdut.vg1p)", "v(xdut.vg1n)", "v(xdut.vg2p)",
           "v(xdut.vg2n)", "v(xdut.vg3p)", "v(xdut.vg3n)"]
CLOCK_START = 3e-6
FIRST_CYCLE = 10
REPORTED_CYCLES = (10, 20)
VIRTUAL_GROUNDS = {"vg1": "so1", "vg2": "so2", "vg3": "so3"}


def measure(data, vdd, clock_start=CLOCK_START):
    """Return the startup figures as a dict."""
    t = data["time"]
    tables = on_phases(data, vdd, clock_start, max(REPORTED_CYCLES))

    # check that the supply has settled where judging begins
    begin = tables["so1"][FIRST_CYCLE][0]
    supply = phases.sample(t, data["v(vdd)"], begin)
    if abs(supply - vdd) > 0.01 * vdd:
        raise MeasureError(f"v(vdd) is {supply:.4f} V in cycle {FIRST_CYCLE}, SIGNOFF_VDD is {vdd} V")

    # common mode of every on phase
    figures = {}
    for amplifier, table in tables.items():
        spans = [table[number] for number in sorted(table) if number >= FIRST_CYCLE]
        figures[f"cm_error_{amplifier}_mv"] = cm_error(data, amplifier, spans, vdd) * 1e3
        progress(f"{amplifier}: {len(spans)} phases, common mode {figures[f'cm_error_{amplifier}_mv']:.2f} mV")
    figures["cm_error_mv"] = max(figures[f"cm_error_{amplifier}_mv"] for amplifier in OUTPUTS)

    # virtual grounds at the end of their own on phases
    for ground, amplifier in VIRTUAL_GROUNDS.items():
        common = 0.5 * (data[f"v(xdut.{ground}p)"] + data[f"v(xdut.{ground}n)"])
        for number in REPORTED_CYCLES:
            end = tables[amplifier][number][1] - phases.END_MARGIN
            figures[f"{ground}_cm{number}_mv"] = phases.sample(t, common, end) * 1e3
    return figures


def main():
    def body():
        directory, vdd = settings()
        data = load(directory, "startup.txt", COLUMNS)
        for name, value in measure(data, vdd).items():
            figure(name, value)

    return run(body)


if __name__ == "__main__":
    sys.exit(main())
