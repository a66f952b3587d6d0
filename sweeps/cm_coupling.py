"""Common-mode shift per fF from cmfb to on"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.wave import MeasureError, finite, open_run  # noqa: E402
from sweeps import cm_groups  # noqa: E402

OPAMP = "so_opamp"
COUPLING_FF = 10.0


def progress(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def coupled(text, farads_ff=COUPLING_FF):
    """Return the netlist with a wire capacitance of farads_ff from cmfb to on inside every so_opamp."""
    if farads_ff <= 0:
        raise MeasureError(f"a coupling of {farads_ff} fF adds nothing")
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{OPAMP}\s", line, re.I)]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} definitions of {OPAMP} in the netlist")
    ports = lines[starts[0]].split()[2:]
    if "on" not in ports:
        raise MeasureError(f"{OPAMP} has no port on")
    ends = [i for i in range(starts[0], len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)]
    if not ends:
        raise MeasureError(f"{OPAMP} has no .ends")
    body = lines[starts[0]:ends[0]]
    if not any(re.search(r"\scmfb\s", f" {line} ") for line in body if not line.lstrip().startswith("*")):
        raise MeasureError(f"{OPAMP} has no node cmfb")
    added = f"XWcouple cmfb on cparasitic c={farads_ff:g}f"
    return "\n".join(lines[:ends[0]] + [added] + lines[ends[0]:]) + "\n"


def shifts(base, loaded, farads_ff):
    """Return {(op-amp, window): shift in mV per fF} between two measure() results."""
    farads_ff = finite(farads_ff, "coupling")
    if farads_ff <= 0:
        raise MeasureError("the coupling must be positive")
    if set(base) != set(loaded):
        raise MeasureError("the two runs measured different op-amps or windows")
    return {key: (loaded[key] - base[key]) / farads_ff for key in base}


def main():
    run = open_run(os.environ, False, progress)
    if run is None:
        return 1
    directory = run.directory
    progress(f"coupling from cmfb to on at {run.corner} in {directory}")

    try:
        text = run.netlist.read_text()
        top = ROOT / "spice" / "rajah.sp"
        fixture = (ROOT / "benches" / "fixture.sp").read_text()
        start = (ROOT / "benches" / "start.sp").read_text()
        copy = directory / "cells_coupled.spice"
        copy.write_text(f"* cells with {COUPLING_FF:g} fF from cmfb to on in every {OPAMP}\n" + coupled(text))

        # run the filter without and with the added capacitance
        levels = {}
        for name, cells in (("base", run.netlist), ("coupled", copy)):
            progress(f"{name}: running ngspice")
            levels[name] = cm_groups.run_filter(directory, f"tran_{name}", run.header, cells, top, fixture, start,
                                                run.vdd)
        result = shifts(levels["base"], levels["coupled"], COUPLING_FF)
    except (MeasureError, OSError) as error:
        progress(f"error: {error}")
        return 1

    for (amplifier, window), value in levels["base"].items():
        figure(f"cm_{window}_{amplifier}_mv", value)
    for (amplifier, window), value in result.items():
        progress(f"{amplifier} at {window}: {value:+.3f} mV/fF")
        figure(f"shift_{window}_{amplifier}_mv_per_ff", value)
    figure("shift_mv_per_ff", max(abs(value) for value in result.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
