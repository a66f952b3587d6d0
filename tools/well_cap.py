"""Well junction estimate"""

import sys
from pathlib import Path

# NWell to substrate: the outer junction of the kit's isolation-box diode (ddnwpsub, doutcaparea_mod at xd = 0),
# the only well junction that the kit's models give. Area in um2, edge in um.
AREA_F = 70.13e-18
AREA_GRADING = 0.3874
AREA_POTENTIAL = 0.3357
EDGE_F = 471.3008e-18
EDGE_GRADING = 0.2842892
EDGE_POTENTIAL = 0.6372219


class WellError(Exception):
    pass


def junction(area_um2, perimeter_um, reverse_v):
    """Return the junction capacitance in farads at a reverse bias, area and edge terms added."""
    if area_um2 <= 0 or perimeter_um <= 0 or reverse_v < 0:
        raise WellError(f"well of {area_um2} um2 and {perimeter_um} um at {reverse_v} V is not a well")
    area = AREA_F * area_um2 * (1 + reverse_v / AREA_POTENTIAL) ** -AREA_GRADING
    edge = EDGE_F * perimeter_um * (1 + reverse_v / EDGE_POTENTIAL) ** -EDGE_GRADING
    return area + edge


def read_wells(path):
    """Return [(net, area_um2, perimeter_um)] from lines 'net area perimeter'."""
    wells = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            net, area, perimeter = fields[0], float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise WellError(f"{path}:{number}: expected 'net area perimeter', got {line!r}") from None
        if len(fields) != 3:
            raise WellError(f"{path}:{number}: expected 'net area perimeter', got {line!r}")
        wells.append((net, area, perimeter))
    if not wells:
        raise WellError(f"{path}: no well")
    return wells


def add_wells(netlist, wells, reverse_v, ground="vss"):
    """Return the netlist with one capacitor a well before its last .ends."""
    lines = netlist.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise WellError("netlist has no .ends")
    added = ["* well junctions, estimated by tools/well_cap.py at "
             f"{reverse_v:g} V reverse bias; the extraction has none"]
    for net, area, perimeter in wells:
        farads = junction(area, perimeter, reverse_v)
        added.append(f"Cwell_{net} {net} {ground} {farads * 1e15:.2f}f")
    return "\n".join(lines[:ends[-1]] + added + lines[ends[-1]:]) + "\n"


def main():
    if len(sys.argv) != 4:
        print("usage: well_cap.py WELLS NETLIST REVERSE_V", file=sys.stderr)
        return 2
    wells_path, netlist_path, bias = sys.argv[1:]
    try:
        for path in (wells_path, netlist_path):
            if not Path(path).is_file():
                raise WellError(f"{path}: no such file")
        wells = read_wells(wells_path)
        text = add_wells(Path(netlist_path).read_text(), wells, float(bias))
    except (WellError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(netlist_path).write_text(text)
    for net, area, perimeter in wells:
        print(f"{net}: {area:.0f} um2, {perimeter:.0f} um of well edge, "
              f"{junction(area, perimeter, float(bias)) * 1e15:.1f} fF at {bias} V, added to {netlist_path}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
