"""Merge transistor fingers of an extracted netlist"""

import re
import sys
from pathlib import Path

# Magic writes each finger as its own device, which doubles the filter's MOS count and its simulation time.
# Fingers that share every terminal, model, length and finger width become one device with ng fingers, as in
# the schematic. Fingers of unequal width stay apart, because the kit's models see the finger width and a
# merge into equal fingers would hide it.
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def joined(lines):
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def parse_mos(line):
    tokens = line.split()
    nodes = [token for token in tokens[1:] if "=" not in token]
    if len(nodes) != 5 or not MOS.match(nodes[4]):
        return None
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"MOS without {key}: {line}")
    return tokens[0], nodes[:4], nodes[4], params


def fingers(params):
    count = value(params["ng"]) if "ng" in params else 1.0
    if count < 1 or count != int(count):
        raise NetlistError(f"finger count {params['ng']!r} is not a whole number")
    return int(count)


def finger_width(params):
    """Return the width of one finger in um, rounded to the kit's 5 nm grid."""
    return round(value(params["w"]) / fingers(params) * 1e6 / 0.005) * 0.005


def indexed_devices(lines):
    """Yield (line index, device) for every MOS among joined netlist lines."""
    for index, line in enumerate(lines):
        if line[:1].lower() == "x":
            device = parse_mos(line)
            if device is not None:
                yield index, device


def devices(text):
    """Return every MOS of a netlist as (name, (drain, gate, source, bulk), model, params)."""
    return [device for _, device in indexed_devices(joined(text.splitlines()))]


def shape(device):
    """Return the connection key of a device and its (finger width, fingers, length)."""
    _, (drain, gate, source, bulk), model, params = device
    key = (model.lower(), gate, bulk, frozenset((drain, source)))
    return key, (finger_width(params), fingers(params), round(value(params["l"]) * 1e6, 4))


def compare(merged_text, schematic_text):
    """Return the differences between the merged devices and the schematic's, one line each.

    Devices are matched by model and nets. A dummy whose terminals all sit on one net has no schematic
    device and is skipped.
    """
    def by_shape(text, skip_dummies):
        found = {}
        for device in devices(text):
            if skip_dummies and len(set(device[1][:3])) == 1:
                continue
            key, size = shape(device)
            found.setdefault(key, []).append((device[0], size))
        return found

    drawn, written = by_shape(merged_text, True), by_shape(schematic_text, False)

    problems = []
    for key in sorted(set(drawn) | set(written), key=str):
        model, gate, bulk, ends = key
        where = f"{model} gate {gate}, {' and '.join(sorted(ends))}"
        if key not in written:
            problems.append(f"{where}: drawn ({', '.join(name for name, _ in drawn[key])}) but not in the schematic")
            continue
        if key not in drawn:
            problems.append(f"{where}: in the schematic ({', '.join(name for name, _ in written[key])}) but not drawn")
            continue
        for name, size in drawn[key]:
            for schematic_name, schematic_size in written[key]:
                if size != schematic_size:
                    problems.append(f"{where}: drawn {name} has fingers of {size[0]:g} um x {size[2]:g} um, ng={size[1]}, "
                                    f"schematic {schematic_name} {schematic_size[0]:g} um x {schematic_size[2]:g} um, "
                                    f"ng={schematic_size[1]}")
    return problems


def merge(text):
    """Return the netlist with parallel fingers merged, and the device counts before and after."""
    lines = joined(text.splitlines())
    groups = {}
    order = []
    before = 0
    for index, device in list(indexed_devices(lines)):
        before += 1
        name, (drain, gate, source, bulk), model, params = device
        key = (model.lower(), gate, bulk, frozenset((drain, source)), value(params["l"]), finger_width(params))
        if key not in groups:
            groups[key] = {"line": index, "name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "params": dict(params), "sums": {k: 0.0 for k in SUMMED}, "fingers": 0}
            order.append(key)
        group = groups[key]
        swapped = (drain, source) != (group["nodes"][0], group["nodes"][2]) and drain != source
        for k in SUMMED:
            source_key = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(k, k) if swapped else k
            if source_key in params:
                group["sums"][k] += value(params[source_key])
        group["fingers"] += fingers(params)
        lines[index] = None

    for key in order:
        group = groups[key]
        params = group["params"]
        for k in SUMMED:
            if k in params:
                params[k] = f"{group['sums'][k]:.6g}"
        params["ng"] = f"{int(round(group['fingers']))}"
        text = " ".join(f"{k}={v}" for k, v in params.items())
        lines[group["line"]] = f"{group['name']} {' '.join(group['nodes'])} {group['model']} {text}"
    merged = [line for line in lines if line is not None]
    return "\n".join(merged) + "\n", before, len(order)


def main():
    if len(sys.argv) != 4:
        print("usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.sp OUT.spice", file=sys.stderr)
        return 2
    source, schematic, target = (Path(argument) for argument in sys.argv[1:])
    try:
        for path in (source, schematic):
            if not path.is_file():
                raise NetlistError(f"{path}: no such file")
        text, before, after = merge(source.read_text())
        if before == 0:
            raise NetlistError(f"{source}: no MOS found")
        problems = compare(text, schematic.read_text())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # stop on a drawn device that the schematic describes with other fingers
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        print(f"error: {len(problems)} drawn devices differ from {schematic} in finger width, length or count; "
              "write the schematic as drawn", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel fingers merged by tools/merge_fingers.py\n" + text)
    print(f"{source}: {before} MOS merged into {after}, written to {target}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
