"""Output common mode by device group"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import phases  # noqa: E402
from measure.post import CM_DELAY, OUTPUTS, on_phases  # noqa: E402
from measure.wave import MeasureError, ngspice, open_run, read  # noqa: E402
from sweeps import offset_groups  # noqa: E402

# bias cell groups by instance-name prefix; the longest matching prefix wins
# The decoupling capacitors (None) never run: a capacitor to a rail cannot move a held level.
BIAS_GROUPS = {
    "XMn0": "reference diode",
    "XMn1": "vbt mirror",
    "XMpt": "vbt mirror",
    "XMn2": "vbt1 mirror",
    "XMpt1": "vbt1 mirror",
    "XMn3": "vbp from driver fingers",
    "XMpp": "vbp from driver fingers",
    "XMn4": "itrim mirror",
    "XMu": "itrim mirror",
    "XMcb": "itrim mirror",
    "XMct": "itrim mirror",
    "XMcd": "itrim mirror",
    "XRpull": "itrim mirror",
    "XMpc": "vcmi source",
    "XRc": "vcmi source",
    "XMpo": "first-stage replica",
    "XMlso": "first-stage replica",
    "XMldo": "first-stage replica",
    "XMlxo": "first-stage replica",
    "XMpr": "output-stage replica",
    "XMdr": "output-stage replica",
    "XMkr": "output-stage replica",
    "XMswr": "output-stage replica",
    "XMh": "replica amplifier and VDD/2",
    "XMa": "replica amplifier and VDD/2",
    "XC": None,
}
BIAS = "bias"

# the offset run's switch group, split by the job each switch does
SWITCH_GROUP = "XM"
SWITCH_GROUPS = {
    "XMhold": "hold switch",
    "XMsw": "source switches",
    "XMls": "load switches",
    "XMt": "tail and trim switches",
    "XMd": "turn-on delay",
    "XMg": "turn-on delay",
}
NOMINAL = "none"
DAC_GROUP = "trim DAC"
TOP = "rajah"

CLOCK_START = 1e-6
FIRST_CYCLE = 7
LAST_CYCLE = 9
STOP = CLOCK_START + (LAST_CYCLE + 1.2) * phases.PERIOD
COLUMNS = ["v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.out1p)", "v(xdut.out1n)", "v(xdut.out2p)", "v(xdut.out2n)",
           "v(outp)", "v(outn)"]
WINDOWS = ("100ns", "end")


def progress(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bias_group_of(name):
    matches = [prefix for prefix in BIAS_GROUPS if name.startswith(prefix)]
    return BIAS_GROUPS[max(matches, key=len)] if matches else ""


def slug(label):
    return label.replace("VDD/2", "half").replace("-", " ").replace(" ", "_").lower()


def classify(cells):
    """Return {key: (label, set of (cell, instance))} for the op-amp, bias and DAC groups and the nominal run.

    A bias device in no group, a group without devices or a missing cell fails.
    """
    found = offset_groups.classify(cells)
    groups = {prefix: (label, found[prefix]) for prefix, label in offset_groups.GROUPS.items()
              if prefix != SWITCH_GROUP}

    # split the switches by job; what no prefix claims stays in the offset run's group
    switches = {}
    for cell, name in found[SWITCH_GROUP]:
        matches = [prefix for prefix in SWITCH_GROUPS if name.startswith(prefix)]
        label = SWITCH_GROUPS[max(matches, key=len)] if matches else offset_groups.GROUPS[SWITCH_GROUP]
        switches.setdefault(label, set()).add((cell, name))
    for label, members in switches.items():
        groups[f"XM_{slug(label)}"] = (label, members)

    # split the bias cell by mirror
    by_label = {}
    strays = []
    for name in cells[BIAS]:
        label = bias_group_of(name)
        if label == "":
            strays.append(name)
        elif label is not None:
            by_label.setdefault(label, set()).add((BIAS, name))
    if strays:
        raise MeasureError(f"{BIAS} devices in no group: {', '.join(strays)}")
    empty = sorted(set(BIAS_GROUPS.values()) - set(by_label) - {None})
    if empty:
        raise MeasureError(f"groups without a {BIAS} device: {', '.join(empty)}")
    for label, members in by_label.items():
        groups[f"bias_{slug(label)}"] = (label, members)

    groups["Xtrim"] = (DAC_GROUP, found["Xtrim"])
    groups[NOMINAL] = ("no device", set())
    return groups


def deck(header, cells, top, fixture, start, vdd):
    """Return the whole-filter transient: no differential input, the fixture without mismatch."""
    return "\n".join([
        "* common mode by device group",
        f".include {header}",
        f".include {cells}",
        f".include {top}",
        ".param code=32 clk_start=1u reset_cycles=2.7",
        fixture,
        start,
        f"Vdd vdd 0 {vdd}",
        "Vcmp sp 0 0.2",
        "Vcmn sn 0 0.2",
        ".save " + " ".join(COLUMNS),
        f".tran 2n {STOP:.4g} 0 10n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata cm_groups.txt " + " ".join(COLUMNS),
        ".endc",
        ".end",
        "",
    ])


def measure(data, vdd, clock_start=CLOCK_START):
    """Return {(op-amp, window): mean common mode in mV} at 100 ns after turn-on and at the phase end."""
    t = data["time"]
    levels = {}
    for amplifier, table in on_phases(data, vdd, clock_start, LAST_CYCLE).items():
        spans = [table[number] for number in range(FIRST_CYCLE, LAST_CYCLE + 1) if number in table]
        if len(spans) != LAST_CYCLE - FIRST_CYCLE + 1:
            raise MeasureError(f"{amplifier}: {len(spans)} on phases from cycle {FIRST_CYCLE} to {LAST_CYCLE}")
        positive, negative = (data[name] for name in OUTPUTS[amplifier])
        common = 0.5 * (positive + negative) - 0.5 * vdd
        early = phases.sample(t, common, [start + CM_DELAY for start, _ in spans])
        late = phases.sample(t, common, [end - phases.END_MARGIN for _, end in spans])
        levels[amplifier, "100ns"] = 1e3 * float(np.mean(early))
        levels[amplifier, "end"] = 1e3 * float(np.mean(late))
    return levels


def run_filter(directory, name, header, cells, top, fixture, start, vdd):
    """Run the filter deck on one cells file in the run folder and return its common-mode levels."""
    (directory / "cm_groups.txt").unlink(missing_ok=True)
    (directory / f"{name}.sp").write_text(deck(header, cells, top, fixture, start, vdd))
    ngspice(directory, f"{name}.sp", f"{name}.log")
    return measure(read(directory / "cm_groups.txt", COLUMNS), vdd)


def main():
    run = open_run(os.environ, False, progress)
    if run is None:
        return 1
    directory = run.directory
    progress(f"common mode groups at {run.corner}, seed {run.seed} in {directory}")

    try:
        text = run.netlist.read_text()
        groups = classify(offset_groups.devices(text))
        top = directory / "rajah_quiet.spice"
        top.write_text("* rajah without mismatch\n"
                       + offset_groups.mismatched_only((ROOT / "spice" / "rajah.sp").read_text(), set()))
        fixture = offset_groups.quiet_fixture((ROOT / "benches" / "fixture.sp").read_text())
        start = (ROOT / "benches" / "start.sp").read_text()

        # run the filter once per group, every other device without mismatch
        results = {}
        for key, (label, members) in groups.items():
            cells = directory / f"cells_{key}.spice"
            cells.write_text(f"* cells with mismatch on group {key} only\n"
                             + offset_groups.mismatched_only(text, members))
            progress(f"{key}: {len(members)} devices ({label}), running ngspice")
            results[key] = run_filter(directory, f"tran_{key}", run.header, cells, top, fixture, start, run.vdd)
            progress(f"{key}: " + ", ".join(f"{amplifier} {results[key][amplifier, window]:+.2f} mV at {window}"
                                           for amplifier in OUTPUTS for window in WINDOWS))
    except (MeasureError, OSError) as error:
        progress(f"error: {error}")
        return 1

    for key, levels in results.items():
        for (amplifier, window), value in levels.items():
            figure(f"cm_{window}_{key}_{amplifier}_mv", value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
