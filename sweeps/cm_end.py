"""Output common mode at the phase ends"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.post import figure, load, on_phases, progress, run, settings  # noqa: E402
from measure.post.settle import COLUMNS, cm_end  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

CLOCK_START = 1e-6
FIRST_CYCLE = 10
LAST_CYCLE = 19


def measure(data, vdd, clock_start=CLOCK_START):
    """Return {op-amp: mean common mode in mV} over the on phases from FIRST_CYCLE to LAST_CYCLE."""
    levels = {}
    for amplifier, table in on_phases(data, vdd, clock_start, LAST_CYCLE).items():
        spans = [table[number] for number in sorted(table) if FIRST_CYCLE <= number <= LAST_CYCLE]
        if len(spans) != LAST_CYCLE - FIRST_CYCLE + 1:
            raise MeasureError(f"{amplifier}: {len(spans)} on phases from cycle {FIRST_CYCLE} to {LAST_CYCLE}")
        levels[amplifier] = 1e3 * cm_end(data, amplifier, spans, vdd)
        progress(f"{amplifier}: {levels[amplifier]:+.2f} mV over {len(spans)} phase ends")
    return levels


def main():
    def body():
        directory, vdd = settings()
        data = load(directory, "cm_end.txt", COLUMNS)
        for amplifier, level in measure(data, vdd).items():
            figure(f"cm_end_{amplifier}_mv", level)

    return run(body)


if __name__ == "__main__":
    sys.exit(main())
