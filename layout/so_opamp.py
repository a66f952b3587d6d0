"""so_opamp layout"""

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ["KLAYOUT_PATH"] = str(KIT)
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
    "m1.text": (8, 25), "m4.text": (50, 25),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["v1", "v2", "v3", "v4"]

# riser and track wires, drawn wider than the 0.2 um minimum; pads meet the Metal2 to Metal4 area rule
WIRE = 0.3
PAD = 0.4
TRACK = 0.6

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("so_opamp")
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}
channels = {}    # channel -> {net: track height}
requests = []    # (net, x, y, metal, channel) of every terminal
wells = []       # (net, width, height) of every well on a signal net


def nm(value):
    """Return a length in database units on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(name, x, y, size):
    x, y = nm(x) / 1000, nm(y) / 1000
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    """Draw vias from metal index low up to high at one point, with a pad on every metal."""
    for level in range(low, high):
        square(VIAS[level - 1], x, y, 0.19)
        square(METALS[level - 1], x, y, PAD if level > 1 else 0.3)
        square(METALS[level], x, y, PAD)


def place(device, params, x, y):
    cell = ly.create_cell(device, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
    return cell


def request(net, x, y, metal, channel):
    requests.append((net, x, y, metal, channel))


def mos(kind, w, l, ng, gate, source, drain, x, y, below, above, drain_channel, flip=False):
    """Place one PCell transistor, lower left of its active area at (x, y), and draw its terminals.

    The gates are joined by a poly bar below the device, the even strips by a Metal1 bar above it and the
    odd strips by a Metal2 bar across its middle; flip swaps the gate and source sides. Each terminal gets
    one riser point: the gate left of the device, the source over strip 0 and the drain right of the device.
    """
    finger = w / ng
    step = l + 0.38
    place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
    right = x + ng * step + 0.3

    # heights measured away from the active area on the gate side and on the source side
    def gate_side(d):
        return y + finger + d if flip else y - d

    def source_side(d):
        return y - d if flip else y + finger + d

    # gate bar
    rect("poly", x + 0.2, gate_side(0.62), x + 0.48 + (ng - 1) * step + l, gate_side(0.17))
    for k in range(ng):
        square("cont", x + 0.34 + k * step + l / 2, gate_side(0.46), 0.16)
    rect("m1", x - 0.9, gate_side(0.59), x + 0.34 + (ng - 1) * step + l / 2 + 0.13, gate_side(0.33))
    request(gate, x - 0.7, gate_side(0.46), 1, above if flip else below)

    # source strips to a Metal1 bar
    strips = [x + 0.15 + k * step for k in range(ng + 1)]
    for centre in strips[0::2]:
        rect("m1", centre - 0.08, source_side(0.0), centre + 0.08, source_side(0.56))
    rect("m1", strips[0] - 0.2, source_side(0.30), strips[-1 if ng % 2 == 0 else -2] + 0.08, source_side(0.56))
    request(source, strips[0], source_side(0.43), 1, below if flip else above)

    # drain strips down to a Metal2 bar
    middle = y + finger / 2
    for centre in strips[1::2]:
        square("v1", centre, middle, 0.19)
        rect("m1", centre - 0.13, middle - 0.2, centre + 0.13, middle + 0.2)
    rect("m2", strips[1] - 0.2, middle - 0.2, right + 0.7, middle + 0.2)
    request(drain, right + 0.5, middle, 2, above if drain_channel == "up" else below)
    return right


def tap_ring(x1, y1, x2, y2, doped):
    """Draw a substrate (p+) or well (n+) tie ring 0.6 um wide with contacts every 0.5 um."""
    width = 0.6
    for side in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        rect("activ", *side)
        rect("m1", *side)
        if doped:
            rect("psd", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        sx1, sy1, sx2, sy2 = side
        horizontal = sx2 - sx1 > sy2 - sy1
        length = (sx2 - sx1) if horizontal else (sy2 - sy1)
        # keep the corners to the horizontal sides
        first = 0.3 if horizontal else 0.9
        for k in range(int((length - 2 * first) / 0.5) + 1):
            offset = first + k * 0.5
            if horizontal:
                square("cont", sx1 + offset, (sy1 + sy2) / 2, 0.16)
            else:
                square("cont", (sx1 + sx2) / 2, sy1 + offset, 0.16)


# rows from the bottom: (name, x, devices, drains), each device (kind, w, l, ng, gate, source, drain)
SINK = {"p": ("nmos", 6, 1, 4, "cmfb", "csp", "outp"), "n": ("nmos", 6, 1, 4, "cmfb", "csn", "outn")}
DRIVER = {"p": ("nmos", 3.1, 1, 4, "o1p", "csp", "outp"), "n": ("nmos", 3.1, 1, 4, "o1n", "csn", "outn")}
LOAD = {"dp": ("nmos", 1.5, 8, 1, "dp", "vss", "dp"), "dn": ("nmos", 1.5, 8, 1, "dn", "vss", "dn"),
        "xp": ("nmos", 1.35, 8, 1, "dn", "vss", "dp"), "xn": ("nmos", 1.35, 8, 1, "dp", "vss", "dn")}
PAIR = {"a": ("pmos", 20, 1.5, 2, "inp", "sp", "o1p"), "b": ("pmos", 20, 1.5, 2, "inn", "sn", "o1n"),
        "dummy": ("pmos", 10, 1.5, 1, "tsrc", "tsrc", "tsrc")}
SOURCE = {"p": ("pmos", 20, 1, 4, "vbp", "vdd", "outp"), "n": ("pmos", 20, 1, 4, "vbp", "vdd", "outn")}
ROWS = [
    ("switches", 2.0, [("nmos", 10, 0.13, 8, "on", "vss", "csp"), ("nmos", 10, 0.13, 8, "on", "vss", "csn")], "up"),
    ("sinks", 3.6, [SINK[side] for side in "pnnp"], "up"),
    ("drivers", 3.6, [DRIVER[side] for side in "pnnp"], "down"),
    ("loads", 2.0, [LOAD[name] for name in ("dp", "dn", "xp", "xn")], "up"),
    ("loads", 3.6, [LOAD[name] for name in ("dn", "dp", "xn", "xp")], "up"),
    # upside down, so that the turn-on logic meets its pMOS half in one channel
    ("nmisc", 3.8, [
        ("nmos", 4, 0.13, 2, "ond", "dp", "o1p"), ("nmos", 4, 0.13, 2, "ond", "dn", "o1n"),
        ("nmos", 2, 0.13, 1, "hold", "vbn", "cmfb"),
        ("nmos", 0.3, 1.5, 1, "onb", "vss", "d1"), ("nmos", 0.3, 1.5, 1, "d1", "vss", "d2"),
        ("nmos", 0.3, 1.5, 1, "d2", "vss", "late"),
        ("nmos", 0.5, 0.13, 1, "on", "gm", "ondb"), ("nmos", 0.5, 0.13, 1, "late", "vss", "gm"),
        ("nmos", 0.5, 0.13, 1, "ondb", "vss", "ond")], "up", True),
    ("pmisc", 13.25, [
        ("pmos", 0.3, 1.5, 1, "onb", "vdd", "d1"), ("pmos", 0.3, 1.5, 1, "d1", "vdd", "d2"),
        ("pmos", 0.3, 1.5, 1, "d2", "vdd", "late"),
        ("pmos", 0.5, 0.13, 1, "on", "vdd", "ondb"), ("pmos", 0.5, 0.13, 1, "late", "vdd", "ondb"),
        ("pmos", 1, 0.13, 1, "ondb", "vdd", "ond")], "down"),
    ("tail", 2.5, [
        ("pmos", 16, 2, 8, "vbt", "vdd", "tail"),
        ("pmos", 2, 0.13, 1, "ondb", "tail", "tsrc"),
        ("pmos", 1, 0.13, 1, "ond", "tail", "dp"), ("pmos", 1, 0.13, 1, "ond", "tail", "dn"),
        ("pmos", 1, 0.13, 1, "ondb", "trp", "sp"), ("pmos", 1, 0.13, 1, "ondb", "trn", "sn"),
        ("pmos", 1, 0.13, 1, "ond", "trp", "dp"), ("pmos", 1, 0.13, 1, "ond", "trn", "dn")], "up"),
    ("sources", 3.1, [SOURCE[side] for side in "pnnp"], "up"),
    ("pair", 6.0, [PAIR[name] for name in ("dummy", "a", "b", "b", "a", "dummy")], "up"),
]
BLOCK_RIGHT = 48.0
# room that the ring and well edges need between blocks
WELL_GAP = {"pmisc": 3.7, "pair": 4.8}
RING_NETS = ("vss", "tsrc", "vdd")
# first-stage outputs and loads, the cmfb node and the turn-on lines
QUIET = ("o1p", "o1n", "cmfb", "dp", "dn", "ond", "ondb")


def channel_nets():
    """Return the nets of every channel, channel k lying below row k, bottom track first.

    Nets of the row below take the lower tracks and nets of the row above the upper ones, so that risers
    from the two rows never overlap; the tie-ring nets come first on their side.
    """
    lower = [set() for _ in range(len(ROWS) + 1)]
    upper = [set() for _ in range(len(ROWS) + 1)]
    for k, (_, _, devices, drains, *flip) in enumerate(ROWS):
        for _, _, _, _, gate, source, drain in devices:
            (lower[k + 1] if flip else upper[k]).add(gate)
            (upper[k] if flip else lower[k + 1]).add(source)
            (lower[k + 1] if drains == "up" else upper[k]).add(drain)

    def rank(k, net):
        side = 0 if net not in upper[k] else (1 if net in lower[k] else 2)
        return (side, net not in RING_NETS, net)
    return [spaced(sorted(lower[k] | upper[k], key=lambda net: rank(k, net))) for k in range(len(ROWS) + 1)]


def spaced(order):
    """Leave an empty track on both sides of each quiet net, whose coupling costs margin or common mode."""
    out = []
    for net in order:
        if out and out[-1] is not None and (net in QUIET or out[-1] in QUIET):
            out.append(None)
        out.append(net)
    return out


def transistors():
    nets = channel_nets()
    y = 1.2
    bottoms = {}
    for k, (name, x, devices, drains, *flip) in enumerate(ROWS):
        # tracks of the channel below the row
        order = nets[k]
        below = y
        channels[k] = {net: y + 0.45 + TRACK * i for i, net in enumerate(order) if net}
        y += 0.6 + TRACK * len(order)
        if name in WELL_GAP:
            y = max(y, below + WELL_GAP[name])

        # the row
        y += 0.9
        fingers = max(device[1] / device[3] for device in devices)
        for device in devices:
            x = mos(*device, x, y, k, k + 1, drains, bool(flip)) + 2.0
        y += fingers + 0.7
        bottoms[name + "_top"] = y
    order = nets[-1]
    channels[len(ROWS)] = {net: y + 0.45 + TRACK * i for i, net in enumerate(order) if net}
    top_y = y + 0.6 + TRACK * len(order) + 0.6

    # tie rings and wells
    tap_ring(0.0, 0.3, BLOCK_RIGHT, bottoms["nmisc_top"] + 0.9, True)
    vdd_bottom = bottoms["nmisc_top"] + 2.2
    tap_ring(0.0, vdd_bottom + 0.5, BLOCK_RIGHT, bottoms["sources_top"] + 1.0, False)
    rect("nwell", -0.5, vdd_bottom, BLOCK_RIGHT + 0.5, bottoms["sources_top"] + 1.5)
    pair_bottom = bottoms["sources_top"] + 3.3
    tap_ring(0.0, pair_bottom + 0.5, BLOCK_RIGHT, top_y, False)
    rect("nwell", -0.5, pair_bottom, BLOCK_RIGHT + 0.5, top_y + 0.5)
    wells.append(("tsrc", BLOCK_RIGHT + 1.0, top_y + 0.5 - pair_bottom))
    ring_pins = {"vss": (0.0, bottoms["nmisc_top"] + 0.9), "vdd": (vdd_bottom + 0.5, bottoms["sources_top"] + 1.0),
                 "tsrc": (pair_bottom + 0.5, top_y)}
    for k, tracks in channels.items():
        for net, (low, high) in ring_pins.items():
            if net in tracks and low + 0.3 < tracks[net] < high - 0.3:
                request(net, 0.3, tracks[net], 1, k)
    return top_y


def route(spines):
    """Join every terminal to its net's track in its channel, and each net's tracks to its spine."""
    risers = []
    spans = {}
    labelled = set()
    vias = {}
    for net, x, y, metal, k in requests:
        track = channels[k][net]
        stack(x, y, min(metal, 3), max(metal, 3))
        rect("m3", x - WIRE / 2, min(y, track), x + WIRE / 2, max(y, track))

        # share the via of a riser of the same net that lands too close for a second one
        near = [u for u in vias.get((k, net), []) if abs(u - x) < 0.45]
        if near:
            rect("m3", min(x, near[0]) - PAD / 2, track - PAD / 2, max(x, near[0]) + PAD / 2, track + PAD / 2)
        else:
            stack(x, track, 3, 4)
            vias.setdefault((k, net), []).append(x)
        risers.append((x, min(y, track) - 0.2, max(y, track) + 0.2, net))
        spans.setdefault((k, net), []).append(x)
    reach = {}
    for (k, net), xs in spans.items():
        track = channels[k][net]
        if net in spines:
            xs.append(spines[net])
            stack(spines[net], track, 4, 5)
            reach.setdefault(net, []).append(track)
        rect("m4", min(xs) - 0.2, track - WIRE / 2, max(xs) + 0.2, track + WIRE / 2)
        if net in PORTS and net not in labelled:
            label(net, min(xs), track)
            labelled.add(net)

    # report risers of two nets that touch
    clashes = []
    for i, (x, y1, y2, net) in enumerate(risers):
        for u, v1, v2, other in risers[i + 1:]:
            if net != other and abs(x - u) < WIRE + 0.25 and y1 < v2 + 0.25 and v1 < y2 + 0.25:
                clashes.append(f"{net} at x={x:.2f} y={y1:.1f}..{y2:.1f} and {other} at x={u:.2f} y={v1:.1f}..{v2:.1f}")
    return reach, clashes


def resistors(x, y, channel):
    # nulling resistors folded in four, trim resistors in two; both ends of each sit at the bottom
    for offset, (a, b) in ((0.0, ("o1p", "mzp")), (9.0, ("o1n", "mzn"))):
        place("rppd", {"w": "1u", "l": "30u", "NumberOfSegments": 4, "SegmentConnection": "Serial"}, x + offset, y)
        request(a, x + offset + 0.5, y - 0.28, 1, channel)
        request(b, x + offset + 6.5, y - 0.28, 1, channel)
    for offset, net in ((18.0, "sp"), (22.0, "sn")):
        place("rppd", {"w": "1u", "l": "8.9u", "NumberOfSegments": 2, "SegmentConnection": "Serial"}, x + offset, y)
        request("tsrc", x + offset + 0.5, y - 0.28, 1, channel)
        request(net, x + offset + 2.5, y - 0.28, 1, channel)
    return x + 26.0


UNIT = 8.2
cap_pins = []    # (net, x, y) on Metal4


def segment(x, y, count, top_net, bottom_net, size=7.0, small=False):
    """Place count MIM units on one bottom plate with a TopMetal1 strap; pins on Metal4 at the left end."""
    pitch = size + 1.2
    for k in range(count):
        place("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x + k * pitch, y)
    right = x + (count - 1) * pitch + size + 0.6
    if small:
        place("cmim", {"w": "3.5u", "l": "2.8u"}, x + count * pitch, y)
        rect("tm1", x + (count - 1) * pitch + 3.0, y + 0.5, x + count * pitch + 3.0, y + 2.3)
        right = x + count * pitch + 4.1
    rect("m5", x - 0.6, y - 0.6, right, y + size + 0.6)
    middle = y + size / 2
    island = x - 3.2
    rect("tm1", island - 0.9, middle - 0.9, x + (count - 1) * pitch + size / 2, middle + 0.9)
    square("m5", island, middle, 1.6)
    square("tv1", island, middle, 0.42)
    for net, px, py in ((bottom_net, x, y + 1.0), (top_net, island, middle)):
        square("v4", px, py, 0.19)
        square("m4", px, py, PAD)
        cap_pins.append((net, px, py))


def capacitors(x, y):
    # Cls and Cs share cmfb; the Miller rows alternate sides about the middle of the array
    rows = [(5, "cmfb", "on", True), (5, "cmfb", "outp", False), (5, "cmfb", "outn", False),
            (3, "mzp", "outp", False), (3, "mzn", "outn", False), (3, "mzn", "outn", False),
            (3, "mzp", "outp", False), (3, "mzp", "outp", False), (3, "mzn", "outn", False)]
    for count, top_net, bottom_net, small in rows:
        segment(x, y, count, top_net, bottom_net, small=small)
        y += 9.6
    segment(x, y, 1, "tsrc", "vss", size=14.0)


PORTS = ["inp", "inn", "outp", "outn", "on", "onb", "hold", "trp", "trn", "vbt", "vbp", "vbn", "vdd", "vss"]
SPINE_ORDER = ["o1p", None, "vss", None, "o1n", None, "outp", "csp", "outn", "csn", None, "cmfb", None, "dp", None,
               "dn", None, "sp", "sn", "tsrc", "mzp", None, "mzn", "vbn", "on", None, "ond", None, "ondb", None, "onb",
               "gm", "d1", "d2", "late"]


def label(net, x, y):
    top.shapes(layer["m4.text"]).insert(db.Text(net, db.Trans(nm(x), nm(y))))


def build():
    top_y = transistors()

    # resistors and capacitors above the transistors, with a channel of their own
    channel = "top"
    resistor_nets = spaced(["o1p", "mzp", "o1n", "mzn", "tsrc", "sp", "sn"])
    channels[channel] = {net: top_y + 1.0 + TRACK * i for i, net in enumerate(resistor_nets) if net}
    upper = top_y + 1.0 + TRACK * len(resistor_nets) + 1.5
    spine_x = {net: BLOCK_RIGHT + 1.5 + 0.9 * i for i, net in enumerate(SPINE_ORDER) if net}
    right = resistors(spine_x[SPINE_ORDER[-1]] + 2.0, upper, channel)
    capacitors(right + 6.0, upper)

    # check that every net on two channels or on a capacitor has a spine
    where = {}
    for net, _, _, _, k in requests:
        where.setdefault(net, set()).add(k)
    for net, _, _ in cap_pins:
        where.setdefault(net, set()).add("cap")
    missing = [net for net, found in where.items() if len(found) > 1 and net not in spine_x
               and net not in ("vdd",)]
    if missing:
        raise SystemExit(f"nets on two channels without a spine: {', '.join(sorted(missing))}")

    reach, clashes = route(spine_x)
    for net, px, py in cap_pins:
        rect("m4", spine_x[net], py - WIRE / 2, px, py + WIRE / 2)
        stack(spine_x[net], py, 4, 5)
        reach.setdefault(net, []).append(py)
    for net, heights in reach.items():
        rect("m5", spine_x[net] - WIRE / 2, min(heights) - 0.2, spine_x[net] + WIRE / 2, max(heights) + 0.2)
    return clashes


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/so_opamp.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    clashes = build()
    ly.write(str(out))
    print(f"wrote {out}")

    # record the wells on signal nets, whose junctions the kit's extraction leaves out
    with open(out.with_suffix(".wells"), "w") as record:
        for net, width, height in wells:
            record.write(f"{net} {width * height:.2f} {2 * (width + height):.2f}\n")
    print(f"wrote {out.with_suffix('.wells')}")
    if clashes:
        print("risers that touch:\n" + "\n".join(clashes))
        sys.exit(1)
