"""SO1 offset by device group"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import trimbench  # noqa: E402
from measure.wave import MeasureError, open_run  # noqa: E402

# so_opamp groups by instance-name prefix; the longest matching prefix wins
GROUPS = {
    "XMpair": "input pair",
    "XMld": "first-stage load diodes",
    "XMlx": "first-stage cross devices",
    "XMdr": "drivers",
    "XMk": "common-mode sinks",
    "XMsrc": "output sources",
    "XMtail": "tail",
    "XM": "switches",
    "XR": "resistors",
    "XC": "capacitors",
}

# whole cells taken as one group each
CELL_GROUPS = {
    "Xbias": ("bias", "bias cell"),
    "Xtrim": ("trim_dac", "trim DAC"),
}
OPAMP = "so_opamp"
ALL = "all"

# kit devices whose models read mm_ok
MISMATCH_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}


def progress(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def logical_lines(text):
    """Return the netlist's lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def model_of(line):
    """Return the subcircuit or model an X line instantiates: its last token before the parameters."""
    tokens = [token for token in line.split() if "=" not in token]
    return tokens[-1] if len(tokens) > 1 else None


def devices(text):
    """Return {cell: [instance names]} of the mismatch devices in each subcircuit of a netlist."""
    cells = {}
    cell = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            cell = line.split()[1]
            cells[cell] = []
        elif word == ".ends":
            cell = None
        elif cell is not None and line[0] in "Xx" and model_of(line) in MISMATCH_MODELS:
            cells[cell].append(line.split()[0])
    return cells


def group_of(name):
    """Return the so_opamp group prefix of an instance name, or None."""
    matches = [prefix for prefix in GROUPS if name.startswith(prefix)]
    return max(matches, key=len) if matches else None


def classify(cells):
    """Return {group: set of (cell, instance)}; fail on a device in no group or a group without devices."""
    for _, (cell, _) in CELL_GROUPS.items():
        if cell not in cells:
            raise MeasureError(f"cell {cell} is not in the netlist")
    if OPAMP not in cells:
        raise MeasureError(f"cell {OPAMP} is not in the netlist")

    # sort the op-amp's devices by prefix
    groups = {prefix: set() for prefix in GROUPS}
    strays = []
    for name in cells[OPAMP]:
        prefix = group_of(name)
        if prefix is None:
            strays.append(name)
        else:
            groups[prefix].add((OPAMP, name))
    if strays:
        raise MeasureError(f"{OPAMP} devices in no group: {', '.join(strays)}")
    empty = [prefix for prefix, members in groups.items() if not members]
    if empty:
        raise MeasureError(f"groups without a {OPAMP} device: {', '.join(empty)}")

    # take the bias cell and the DAC whole
    for key, (cell, _) in CELL_GROUPS.items():
        if not cells[cell]:
            raise MeasureError(f"cell {cell} has no mismatch device")
        groups[key] = {(cell, name) for name in cells[cell]}
    return groups


def mismatched_only(text, keep):
    """Return the netlist with mm_ok=0 on every mismatch device except those in keep, a set of (cell, name)."""
    out = []
    cell = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            cell = line.split()[1]
        elif word == ".ends":
            cell = None
        elif (cell is not None and line[0] in "Xx" and model_of(line) in MISMATCH_MODELS
              and (cell, line.split()[0]) not in keep):
            if re.search(r"\bmm_ok\s*=", line):
                raise MeasureError(f"{cell} {line.split()[0]} already sets mm_ok")
            line += " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n"


def quiet_fixture(deck):
    """Return a bench deck with mm_ok=0 on its own top-level kit devices (the feedback divider)."""
    out = []
    depth = 0
    control = False
    quieted = 0
    for line in deck.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".control":
            control = True
        elif depth == 0 and not control and line[:1] in ("X", "x") and model_of(line) in MISMATCH_MODELS:
            line += " mm_ok=0"
            quieted += 1
        out.append(line)
    if quieted == 0:
        raise MeasureError("the bench deck has no fixture device to take out of the mismatch")
    return "\n".join(out) + "\n"


def offsets(log):
    """Return (input offset in uV, output offset in mV, SO1 gain) at the middle code from a trim DC log.

    The input offset is -v(inp, inn) with the feedback divider closed, as in the trim bench.
    """
    points = trimbench.parse_points(log)
    middle = trimbench.MIDDLE
    input_uv = -1e6 * points[middle]["vid"]
    output_mv = trimbench.output_mv(points)[middle]
    return input_uv, output_mv, trimbench.open_loop_gain(points)


def main():
    run = open_run(os.environ, False, progress)
    if run is None:
        return 1
    directory, header, netlist, vdd = run.directory, run.header, run.netlist, run.vdd
    progress(f"offset groups at {run.corner}, seed {run.seed}"
             f" in {directory}")

    try:
        text = netlist.read_text()
        groups = classify(devices(text))
        groups[ALL] = set().union(*groups.values())
        from benches import trim as bench

        # solve SO1 once per group, every other device without mismatch
        results = {}
        for key, members in groups.items():
            cells = directory / f"cells_{key}.spice"
            cells.write_text(f"* cells with mismatch on group {key} only\n" + mismatched_only(text, members))
            log = bench.simulate(directory, f"dc_{key}", quiet_fixture(bench.dc_deck(header, cells, vdd)))
            results[key] = offsets(log)
            progress(f"{key}: {len(members)} devices, {results[key][0]:+.1f} uV at the input, "
                     f"{results[key][1]:+.3f} mV at the output, gain {results[key][2]:.1f}")
    except (MeasureError, OSError) as error:
        progress(f"error: {error}")
        return 1

    for key, (input_uv, output_mv, gain) in results.items():
        figure(f"offset_in_{key}_uv", input_uv)
        figure(f"offset_out_{key}_mv", output_mv)
    figure("gain_so1", results[ALL][2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
