"""Phase margin budget for the layout"""

import re
import shutil
from pathlib import Path

from sweeps import records
from sweeps.records import MeasureError

AMPLIFIERS = records.AMPLIFIERS

# added capacitance in fF on each side of o1 or of the outputs, one copy of the netlists each
LOADS = {
    "none": ("o1", 0),
    "o1_10f": ("o1", 10),
    "o1_20f": ("o1", 20),
    "out_50f": ("out", 50),
    "out_100f": ("out", 100),
}
NODES = {"o1": ("o1p", "o1n"), "out": ("outp", "outn")}
STEPS = {"o1": 10, "out": 50}
LIMIT_DEG = 55

CELL = "so_opamp"
POINT = re.compile(r"^(?P<corner>[a-z]\w*?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")


def add_loads(text, load):
    """Return the op-amp's netlist with the load's capacitors placed just before its .ends."""
    kind, femto = LOADS[load]
    lines = text.splitlines()
    ends = [k for k, line in enumerate(lines) if re.match(rf"^\s*\.ends\s+{CELL}\b", line, re.IGNORECASE)]
    starts = [line for line in lines if re.match(rf"^\s*\.subckt\s+{CELL}\s", line, re.IGNORECASE)]
    if len(ends) != 1 or len(starts) != 1:
        raise MeasureError(f"{CELL} must be defined exactly once, found {len(starts)} .subckt and {len(ends)} .ends")
    ports = starts[0].split()[2:]
    internal = [node for node in NODES[kind] if node not in ports]
    if internal and not any(re.search(rf"\s{node}\s", f" {line} ") for line in lines for node in internal):
        raise MeasureError(f"{CELL} has no node {' or '.join(internal)}")
    if femto == 0:
        return text
    added = [f"XWbudget{node} {node} vss cparasitic c={femto}f" for node in NODES[kind]]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def write_netlists(source, out):
    """Copy every cell of source into one folder a load under out, with the load added to the op-amp."""
    source, out = Path(source), Path(out)
    cells = sorted(source.glob("*.sp"))
    if not any(cell.name == f"{CELL}.sp" for cell in cells):
        raise MeasureError(f"{source}: no {CELL}.sp")
    for load in LOADS:
        folder = out / load
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            shutil.copy(cell, folder / cell.name)
        path = folder / f"{CELL}.sp"
        path.write_text(add_loads(path.read_text(), load))
        records.progress(f"wrote {folder}")
    return list(LOADS)


def parse_point(name):
    match = POINT.match(name)
    if not match:
        raise MeasureError(f"{name}: not a run folder of one corner point")
    return match["corner"], float(match["vdd"]), float(match["temp"])


def worst_points(rundir):
    """Return {op-amp: (corner, vdd, temp, margin)} at the least differential margin over the corner runs."""
    folders = sorted(Path(rundir).glob("*/spec/loop/*"))
    if not folders:
        raise MeasureError(f"{rundir}: no loop run")
    worst = {}
    for folder in folders:
        corner, vdd, temp = parse_point(folder.name)
        names = [f"pm_diff_{amplifier}_deg" for amplifier in AMPLIFIERS]
        values = records.need(records.folder_figures(folder), names, str(folder))
        for amplifier in AMPLIFIERS:
            margin = values[f"pm_diff_{amplifier}_deg"]
            if amplifier not in worst or margin < worst[amplifier][3]:
                worst[amplifier] = (corner, vdd, temp, margin)
    return worst


def point_label(corner, vdd, temp):
    return f"{corner}, {vdd:g} V, {temp:g} C"


def point_key(corner, vdd, temp):
    return f"{corner}:{vdd:g}:{temp:g}"


def run_folder(rundir, load, corner, vdd, temp):
    from sweeps.plan import pinned_folder
    return Path(rundir) / load / point_key(corner, vdd, temp).replace(":", "_") / "spec" / "loop" / \
        pinned_folder(corner, vdd, temp)


def margins(rundir, worst):
    """Return {op-amp: {load: differential margin}} of the load runs at each op-amp's worst point."""
    found = {}
    for amplifier, (corner, vdd, temp, _) in worst.items():
        name = f"pm_diff_{amplifier}_deg"
        found[amplifier] = {}
        for load in LOADS:
            folder = run_folder(rundir, load, corner, vdd, temp)
            if not folder.is_dir():
                raise MeasureError(f"{folder}: no such run")
            found[amplifier][load] = records.need(records.folder_figures(folder), [name], str(folder))[name]
    return found


def losses(values):
    """Return {kind: (loss per step from the first load, loss per step from the second)} in degrees."""
    base = values["none"]
    result = {}
    for kind, step in STEPS.items():
        loads = sorted((femto, load) for load, (where, femto) in LOADS.items() if where == kind and femto)
        result[kind] = tuple((base - values[load]) * step / femto for femto, load in loads)
    return result


def record(corners_dir, rundir, command):
    worst = worst_points(corners_dir)
    found = margins(rundir, worst)
    rows = []
    notes = []
    for amplifier, (corner, vdd, temp, corner_margin) in worst.items():
        values = found[amplifier]
        if abs(values["none"] - corner_margin) > 0.01:
            raise MeasureError(f"{amplifier}: {values['none']:.3f} deg at the pinned point against "
                               f"{corner_margin:.3f} deg in the corner run")
        lost = losses(values)
        if min(min(pair) for pair in lost.values()) <= 0:
            raise MeasureError(f"{amplifier}: added capacitance did not lower the margin {lost}, so the copies "
                               f"were not loaded")
        rows.append([amplifier.upper(), point_label(corner, vdd, temp), f"{values['none']:.2f}",
                     f"{lost['o1'][0]:.2f}", f"{lost['o1'][1]:.2f}", f"{lost['out'][0]:.2f}",
                     f"{lost['out'][1]:.2f}"])
        spare = values["none"] - LIMIT_DEG
        if spare <= 0:
            notes.append(f"{amplifier.upper()} has no margin to spare at this point.")
            continue
        o1 = spare / max(lost["o1"]) * STEPS["o1"]
        out = spare / max(lost["out"]) * STEPS["out"]
        notes.append(f"{amplifier.upper()} keeps {LIMIT_DEG} deg with about {o1:.0f} fF on each side of o1 alone, "
                     f"or {out:.0f} fF on each output alone.")
    return "\n\n".join([
        "The drawn op-amp adds capacitance on the first-stage outputs (`o1p`, `o1n`: the drivers' gates, the "
        "pair's drains and the nulling resistors) and on the outputs (`outp`, `outn`), and `pm_diff` is judged on "
        "the extracted op-amp. The loop bench runs each op-amp at its least differential margin over the 12 "
        "corner points, with copies of the netlists whose op-amp carries extra `cparasitic` capacitors on both "
        "sides of o1 or of the outputs. The copies are made in the run folder and never enter `spice/`. Each "
        "capacitance is run at one step and at two, which shows how linear the loss is.",
        "The losses are in degrees per 10 fF on each side of o1 and per 50 fF on each output, taken from the run "
        "at one step and from the run at two:",
        records.table(["Op-amp", "Worst point", "PM (deg)", "o1, from 10 fF", "o1, from 20 fF", "Outputs, from 50 fF",
                       "Outputs, from 100 fF"], rows),
        "Taken linearly from the larger loss of each node, the margin down to the specification's "
        f"{LIMIT_DEG} deg allows the following. " + " ".join(notes) + " The two kinds of capacitance draw on the "
        "same margin, so a layout that spends half the amount on o1 has half the amount on the outputs left.",
        records.origin(command),
    ])
