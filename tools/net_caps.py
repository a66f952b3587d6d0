#!/usr/bin/env python3
"""Parasitic capacitance per net

Usage: python3 tools/net_caps.py NETLIST NET [NET ...]
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALES = {
    "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?f?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def parse_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    number, scale = match.groups()
    return float(number) * SCALES[scale.lower()] if scale else float(number)


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append([number, text])
    return lines


def capacitors(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")

    found = []
    for number, text in logical_lines(path):
        if text[0] not in "Cc":
            continue
        fields = text.split()
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: capacitor line too short: {text}")
        value = fields[3]
        if "=" in value:
            key, _, value = value.partition("=")
            if key.lower() != "c":
                raise NetlistError(f"{path}:{number}: no capacitance on: {text}")
        try:
            farads = parse_value(value)
        except ValueError:
            raise NetlistError(f"{path}:{number}: bad capacitance value: {text}") from None
        found.append((fields[1].lower(), fields[2].lower(), farads))

    if not found:
        raise NetlistError(f"{path}: no capacitors in the netlist")
    return found


def net_caps(path, nets, top=3):
    """Return {net: (total farads, [(other net, farads), ...] largest first, at most top)}."""
    wanted = {net.lower(): net for net in nets}
    totals = defaultdict(float)
    couplings = defaultdict(lambda: defaultdict(float))

    # sum every capacitor onto each listed end
    # A capacitor with both ends on one net is shorted and loads nothing, so it is skipped.
    for first, second, farads in capacitors(path):
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if net in wanted:
                totals[net] += farads
                couplings[net][other] += farads

    # refuse nets the extraction never saw
    missing = [name for net, name in wanted.items() if net not in totals]
    if missing:
        raise NetlistError(f"{path}: no capacitor touches {', '.join(missing)}")

    result = {}
    for net, name in wanted.items():
        ranked = sorted(couplings[net].items(), key=lambda item: -item[1])
        result[name] = (totals[net], ranked[:top])
    return result


def table(result):
    rows = ["| Net | Total (fF) | Largest couplings (fF) |", "|---|---:|---|"]
    for net, (total, ranked) in result.items():
        largest = ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in ranked)
        rows.append(f"| `{net}` | {total * 1e15:.2f} | {largest} |")
    return "\n".join(rows)


def main():
    if len(sys.argv) < 3:
        print("usage: net_caps.py NETLIST NET [NET ...]", file=sys.stderr)
        sys.exit(2)
    path, nets = sys.argv[1], sys.argv[2:]
    print(f"reading {path}", file=sys.stderr)
    try:
        result = net_caps(path, nets)
    except NetlistError as error:
        print(f"net_caps: {error}", file=sys.stderr)
        sys.exit(1)
    print(table(result))


if __name__ == "__main__":
    main()
