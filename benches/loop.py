"""Loop bench"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

# run as a script from the project root, so the root is not on the path yet
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import loop  # noqa: E402
from measure.wave import MeasureError, ngspice, open_run  # noqa: E402

AMPLIFIERS = ("so1", "so2", "so3")
RUNS = ("dv", "di", "cv", "ci")
SWEEP = "dec 40 1k 1g"

# The lowest frequency stands for DC. Off-switch leakage at the virtual grounds adds some phase lead
# there at ff and 70 C, so read |T| there, not at a lower frequency.
GAIN_NAMES = {"diff": "gain_dc", "cm": "gain_cm"}

SWITCH = "sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
INDUCTOR = "1g"

# The op-amp itself always comes from the netlist, because a schematic fallback would hide a missing extraction.
CELLS = {
    "so1": ("bias", "trim_dac", "caps_so1", "caps_so2"),
    "so2": ("bias", "caps_so1", "caps_so2", "caps_so3"),
    "so3": ("bias", "caps_so1", "caps_so3"),
}
LIBRARY = Path(__file__).resolve().parent.parent / "spice"
SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


def progress(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def switch(name, one, closed, other):
    gate = "vdd" if closed else "vss"
    return f"XS{name} {one} {gate} {other} vss {SWITCH}"


def common(tail):
    """Return the bias, the op-amp under test and its DC fixtures, all sides of the break as ports."""
    return f"""
* feed the bias 1 uA
Iref vdd iref 1u
Rref vdd iref 50meg
Xbias iref vbt vbt1 vbp vbn vcmi itrim vdd vss bias
Vhalf half vss {{vdd/2}}

* turn the op-amp on, y side on its own pins
Xdut vgp vgn yp yn vdd vss vss trp trn {tail} vbp vbn vdd vss cmy cmx so_opamp_cmbreak

* hold the DC levels through fixtures open at every analysed frequency
Lvgp vgp vcmi {INDUCTOR}
Lvgn vgn vcmi {INDUCTOR}
Lyp yp half {INDUCTOR}
Lyn yn half {INDUCTOR}
Lcm cmy vbn {INDUCTOR}

* add wire loads
XWoutp xp vss cparasitic c=30f
XWoutn xn vss cparasitic c=30f
XWvgp vgp vss cparasitic c=15f
XWvgn vgn vss cparasitic c=15f
XWvcmi vcmi vss cparasitic c=60f
"""


def setup_so1():
    """SO1 in ph1: Cint1 and Cq in feedback, Cin shorted, Cf on the off SO3, C3 to vcmi."""
    lines = [".subckt loop_so1 xp xn yp yn cmx cmy vdd vss", common("vbt1")]
    lines += [
        "* steer the trim DAC at code 32 into the pair's sources, pins through 10 kOhm",
        "Xtrim t0 t1 t2 t3 t4 t5 trp trn itrim vdd vss trim_dac",
        *[f"Rt{bit} t{bit} {'vdd' if bit == 5 else 'vss'} 10k" for bit in range(6)],
        "",
        "* place the arrays, out3 and out2 off at VDD",
        "Xcaps1 xp xn vdd vdd vgp vgn cin_inp cin_inn cin_p cin_n cf_p cf_n cq_p cq_n caps_so1",
        "Xcaps2 xp xn vdd vdd vss c3_p c3_n c4_p c4_n caps_so2",
        "",
        "* short the input plates, filter inputs idle at vcmi behind 10 kOhm",
        "Rinp vcmi inp 10k",
        "Rinn vcmi inn 10k",
        switch("inp", "cin_inp", False, "inp"),
        switch("inn", "cin_inn", False, "inn"),
        switch("insh", "cin_inp", True, "cin_inn"),
        "",
        "* connect Cin, Cf and Cq to the virtual ground",
        switch("cinpr", "cin_p", False, "vcmi"),
        switch("cinnr", "cin_n", False, "vcmi"),
        switch("cinpt", "cin_p", True, "vgn"),
        switch("cinnt", "cin_n", True, "vgp"),
        switch("cfpr", "cf_p", False, "vcmi"),
        switch("cfnr", "cf_n", False, "vcmi"),
        switch("cfpt", "cf_p", True, "vgp"),
        switch("cfnt", "cf_n", True, "vgn"),
        switch("cqpr", "cq_p", False, "vcmi"),
        switch("cqnr", "cq_n", False, "vcmi"),
        switch("cqpt", "cq_p", True, "vgn"),
        switch("cqnt", "cq_n", True, "vgp"),
        "",
        "* sample out1 on C3, the off SO2 side at vss",
        switch("c3pr", "c3_p", True, "vcmi"),
        switch("c3nr", "c3_n", True, "vcmi"),
        switch("c3pt", "c3_p", False, "vss"),
        switch("c3nt", "c3_n", False, "vss"),
        switch("c4pr", "c4_p", True, "vcmi"),
        switch("c4nr", "c4_n", True, "vcmi"),
        switch("c4pt", "c4_p", False, "vss"),
        switch("c4nt", "c4_n", False, "vss"),
        ".ends loop_so1",
    ]
    return "\n".join(lines)


def so3_loads(out_p, out_n):
    """Return the loads of out3 in ph2: Cf sampling to vcmi and the 0.5 pF next stage."""
    return "\n".join([
        "* sample out3 on Cf, SO1 off",
        f"Xcaps1 vdd vdd {out_p} {out_n} vss vss vss vss vss vss cf_p cf_n vss vss caps_so1",
        switch("cfpr", "cf_p", True, "vcmi"),
        switch("cfnr", "cf_n", True, "vcmi"),
        switch("cfpt", "cf_p", False, "vss"),
        switch("cfnt", "cf_n", False, "vss"),
        "",
        "* load with the next stage sampling on its own 0.2 V reference",
        "Vnextref nextrefs vss 0.2",
        "Rnextref nextrefs nextref 10k",
        "XCnextref nextref vss cap_cmim w=28u l=28u",
        f"Xlp {out_p} lp cap_cmim w=18u l=18u",
        f"Xln {out_n} ln cap_cmim w=18u l=18u",
        switch("lp", "lp", True, "nextref"),
        switch("ln", "ln", True, "nextref"),
        switch("lsh", "lp", False, "ln"),
    ])


def c6_switches(ground_p, ground_n):
    return "\n".join([
        switch("c6pr", "c6_p", False, "vcmi"),
        switch("c6nr", "c6_n", False, "vcmi"),
        switch("c6pt", "c6_p", True, ground_p),
        switch("c6nt", "c6_n", True, ground_n),
    ])


def idle_trim(positive, negative):
    """Return the load of an idle op-amp's trim inputs, as the filter's top level has it."""
    device = "sg13_lv_pmos w=6u l=1u ng=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u"
    return "\n".join([
        "* load the idle trim inputs like the top level",
        f"XD{positive} {positive} vdd vdd vdd {device}",
        f"XD{negative} {negative} vdd vdd vdd {device}",
    ])


def setup_so2():
    """SO2 in ph2: C4 in feedback, C3 from out1 at VDD, out2 into the live SO3's virtual ground."""
    lines = [".subckt loop_so2 xp xn yp yn cmx cmy vdd vss", common("vbt"), idle_trim("trp", "trn")]
    lines += [
        "* connect C3 and C4 to the virtual ground, out1 off at VDD",
        "Xcaps2 vdd vdd xp xn vdd c3_p c3_n c4_p c4_n caps_so2",
        switch("c3pr", "c3_p", False, "vcmi"),
        switch("c3nr", "c3_n", False, "vcmi"),
        switch("c3pt", "c3_p", True, "vgn"),
        switch("c3nt", "c3_n", True, "vgp"),
        switch("c4pr", "c4_p", False, "vcmi"),
        switch("c4nr", "c4_n", False, "vcmi"),
        switch("c4pt", "c4_p", True, "vgn"),
        switch("c4nt", "c4_n", True, "vgp"),
        "",
        "* load out2 with C6 into SO3, ph2d high",
        "Xcaps3 xp xn out3p out3n vdd c6_p c6_n vg3p vg3n caps_so3",
        c6_switches("vg3p", "vg3n"),
        "",
        "* run SO3 on with its own loads and fixtures",
        "Xso3 vg3p vg3n out3p out3n vdd vss vss trp3 trn3 vbt vbp vbn vdd vss cm3 cm3 so_opamp_cmbreak",
        idle_trim("trp3", "trn3"),
        f"Lvg3p vg3p vcmi {INDUCTOR}",
        f"Lvg3n vg3n vcmi {INDUCTOR}",
        f"Lout3p out3p half {INDUCTOR}",
        f"Lout3n out3n half {INDUCTOR}",
        f"Lcm3 cm3 vbn {INDUCTOR}",
        "XWout3p out3p vss cparasitic c=30f",
        "XWout3n out3n vss cparasitic c=30f",
        "XWvg3p vg3p vss cparasitic c=15f",
        "XWvg3n vg3n vss cparasitic c=15f",
        so3_loads("out3p", "out3n"),
        ".ends loop_so2",
    ]
    return "\n".join(lines)


def setup_so3():
    """SO3 in ph2: Cint3 in feedback, C6 and Cc6 from out2 and ph2d, out3 into Cf and the next stage."""
    lines = [".subckt loop_so3 xp xn yp yn cmx cmy vdd vss", common("vbt"), idle_trim("trp", "trn")]
    lines += [
        "* connect C6 and Cc6 to the virtual ground, SO2 on at VDD/2, ph2d high",
        "Xcaps3 half half xp xn vdd c6_p c6_n vgp vgn caps_so3",
        c6_switches("vgp", "vgn"),
        "",
        so3_loads("xp", "xn"),
        ".ends loop_so3",
    ]
    return "\n".join(lines)


SETUPS = {"so1": setup_so1, "so2": setup_so2, "so3": setup_so3}


def instances(amplifier):
    """Return one copy of an op-amp's setup with its break sources and every injection source, all at ac 0."""
    xp, xn, yp, yn, cx, cy = (f"{amplifier}{side}" for side in ("xp", "xn", "yp", "yn", "cx", "cy"))
    return [
        f"X{amplifier} {xp} {xn} {yp} {yn} {cx} {cy} vdd 0 loop_{amplifier}",
        f"V{amplifier}p {xp} {yp} dc 0 ac 0",
        f"V{amplifier}n {xn} {yn} dc 0 ac 0 180",
        f"V{amplifier}c {cx} {cy} dc 0 ac 0",
        f"I{amplifier}p 0 {xp} dc 0 ac 0",
        f"I{amplifier}n 0 {xn} dc 0 ac 0 180",
        f"I{amplifier}c 0 {cx} dc 0 ac 0",
    ]


def sources(run, amplifier):
    """Return the sources that a run drives at ac 1 in one op-amp's copy; the n side keeps its 180 deg."""
    names = {"dv": ("vp", "vn"), "di": ("ip", "in"), "cv": ("vc",), "ci": ("ic",)}[run]
    return [f"{name[0]}{amplifier}{name[1:]}" for name in names]


def probes(run, amplifier):
    """Return {column: expression} of the complex quantities a run needs."""
    if run == "dv":
        return {"vx": f"v({amplifier}xp)-v({amplifier}xn)", "vy": f"v({amplifier}yp)-v({amplifier}yn)"}
    if run == "di":
        return {"ip": f"i(v{amplifier}p)", "in": f"i(v{amplifier}n)"}
    if run == "cv":
        return {"vx": f"v({amplifier}cx)", "vy": f"v({amplifier}cy)"}
    return {"i": f"i(v{amplifier}c)"}


def data_file(run):
    return f"loop_{run}.txt"


def run_columns(run, amplifiers=AMPLIFIERS):
    return [f"{run}_{amplifier}_{name}_{part}" for amplifier in amplifiers
            for name in probes(run, amplifier) for part in ("re", "im")]


def chosen(names):
    """Return the named op-amps in the filter's order, refusing an unknown or empty choice."""
    names = [name.lower() for name in names]
    unknown = sorted(set(names) - set(AMPLIFIERS))
    if unknown or not names:
        raise MeasureError(f"op-amps {', '.join(unknown) or '(none)'} are not among {', '.join(AMPLIFIERS)}")
    return tuple(amplifier for amplifier in AMPLIFIERS if amplifier in names)


def defined(text):
    """Return the lower-case names of the subcircuits that a netlist defines."""
    return {match.group(1).lower() for match in SUBCKT.finditer(text)}


def missing_cells(text, amplifiers=AMPLIFIERS, library=LIBRARY):
    """Return the absolute paths of the library files for the cells that the setups need and the netlist lacks."""
    present = defined(text)
    needed = sorted({cell for amplifier in amplifiers for cell in CELLS[amplifier]})
    paths = []
    for cell in needed:
        if cell in present:
            continue
        path = Path(library).resolve() / f"{cell}.sp"
        if not path.is_file() or cell not in defined(path.read_text()):
            raise MeasureError(f"cell {cell} is neither in the netlist nor in {path}")
        paths.append(path)
    return paths


def deck(header, netlist, cell, amplifiers=AMPLIFIERS, extra=()):
    lines = ["* loop bench, on-state op-amps with double injection",
             f".include {header}", f".include {netlist}", *[f".include {path}" for path in extra],
             f".include {cell}", ""]
    for amplifier in amplifiers:
        lines += [SETUPS[amplifier](), ""]
    lines += ["Vdd vdd 0 {vdd}", ""]
    for amplifier in amplifiers:
        lines += instances(amplifier)
    lines.append("")

    # run every injection on the same copies, so that one mismatch draw gives all four answers
    everything = [name for run in RUNS for amplifier in amplifiers for name in sources(run, amplifier)]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for run in RUNS:
        driven = {name for amplifier in amplifiers for name in sources(run, amplifier)}
        control += [f"alter @{name}[acmag]={1 if name in driven else 0}" for name in everything]
        control.append(f"ac {SWEEP}")

        # write the real and imaginary parts of every probe
        for amplifier in amplifiers:
            for name, expression in probes(run, amplifier).items():
                for part, function in (("re", "real"), ("im", "imag")):
                    control.append(f"let {run}_{amplifier}_{name}_{part} = {function}({expression})")
        control.append(f"wrdata {data_file(run)} {' '.join(run_columns(run, amplifiers))}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read(path, columns, least_rows=2):
    """Read a wrdata table into {column: array}, frequency first, with at least least_rows data rows."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < least_rows + 1:
        raise MeasureError(f"{path}: {max(len(rows) - 1, 0)} rows, fewer than {least_rows}")
    header = [name.lower() for name in rows[0]]
    if header != ["frequency"] + columns:
        raise MeasureError(f"{path}: unexpected columns {' '.join(header[:4])} ...")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: ragged or non-finite table")
    return dict(zip(header, table.T))


def load(directory, amplifiers=AMPLIFIERS):
    """Read the four runs' tables of one deck into one {column: array}, checking that they share frequencies."""
    data = {}
    for run in RUNS:
        table = read(Path(directory) / data_file(run), run_columns(run, amplifiers))
        frequency = table.pop("frequency")
        if "frequency" in data and not np.array_equal(frequency, data["frequency"]):
            raise MeasureError(f"{data_file(run)}: its frequencies differ from {data_file(RUNS[0])}'s")
        data.setdefault("frequency", frequency)
        data.update(table)
    return data


def complex_column(data, run, amplifier, name):
    prefix = f"{run}_{amplifier}_{name}"
    return data[f"{prefix}_re"] + 1j * data[f"{prefix}_im"]


def loops(data, amplifier):
    """Return (differential T, common-mode T) of one op-amp from the four runs."""
    def column(run, name):
        return complex_column(data, run, amplifier, name)

    # combine the differential runs, +1 injected into xp and -1 into xn
    # ngspice's i(V) flows from x through the source into y, so the x side takes the injection less it.
    tv = loop.voltage_ratio(column("dv", "vx"), column("dv", "vy"))
    through_p, through_n = column("di", "ip"), column("di", "in")
    ix = (1 - through_p) - (-1 - through_n)
    iy = -through_p + through_n
    differential = loop.loop_gain(tv, loop.current_ratio(ix, iy))

    # combine the common-mode runs, +1 injected into cmfbg
    tv = loop.voltage_ratio(column("cv", "vx"), column("cv", "vy"))
    through = column("ci", "i")
    common_mode = loop.loop_gain(tv, loop.current_ratio(1 - through, -through))
    return differential, common_mode


def simulate(directory, header, netlist, amplifiers=AMPLIFIERS):
    """Write the transformed op-amp and the deck, run ngspice and return the AC table."""
    text = Path(netlist).read_text()
    cell, moved = loop.cm_break(text)
    progress(f"cmfb break: gates of {', '.join(moved)} moved to cmfbg")
    cell_path = directory / "so_opamp_cmbreak.sp"
    cell_path.write_text("* so_opamp with its cmfb gates on a port\n" + cell)

    # take the cells that the netlist lacks from the schematics
    extra = missing_cells(text, amplifiers)
    for path in extra:
        progress(f"including {path}")

    deck_path = directory / "loop.sp"
    deck_path.write_text(deck(header, netlist, cell_path.name, amplifiers, extra))
    for run in RUNS:
        (directory / data_file(run)).unlink(missing_ok=True)
    progress(f"running ngspice on {deck_path}")
    ngspice(directory, deck_path.name, "run.log")
    return load(directory, amplifiers)


def figures(data, amplifiers=AMPLIFIERS):
    """Return the loop figures of the op-amps run, led by their least differential and common-mode margins."""
    frequency = data["frequency"]
    each = {}
    for amplifier in amplifiers:
        differential, common_mode = loops(data, amplifier)
        for mode, gain in (("diff", differential), ("cm", common_mode)):
            margin, crossing = loop.margin(frequency, gain)
            low = loop.dc_gain_db(gain)
            each[f"pm_{mode}_{amplifier}_deg"] = margin
            each[f"ugf_{mode}_{amplifier}_mhz"] = crossing / 1e6
            each[f"{GAIN_NAMES[mode]}_{amplifier}_db"] = low
            progress(f"{amplifier} {mode}: {margin:.1f} deg at {crossing / 1e6:.3f} MHz, "
                     f"|T| {low:.1f} dB at {frequency[0]:.4g} Hz")

    # put the worst margins first
    worst = {f"pm_{mode}_deg": min(each[f"pm_{mode}_{amplifier}_deg"] for amplifier in amplifiers)
             for mode in ("diff", "cm")}
    return {**worst, **each}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Loop bench")
    parser.add_argument("--amplifiers", nargs="+", default=list(AMPLIFIERS), metavar="SO",
                        help="op-amps to build and measure (default: so1 so2 so3)")
    options = parser.parse_args(arguments)
    try:
        amplifiers = chosen(options.amplifiers)
    except MeasureError as error:
        progress(f"error: {error}")
        return 2

    run = open_run(os.environ, False, progress)
    if run is None:
        return 1
    directory, header, netlist, vdd = run.directory, run.header, run.netlist, run.vdd
    progress(f"loop bench of {', '.join(amplifiers)} at {run.corner}, {vdd} V, {run.temp_label} C in {directory}")

    try:
        results = figures(simulate(directory, header, netlist, amplifiers), amplifiers)
    except (MeasureError, OSError) as error:
        progress(f"error: {error}")
        return 1
    for name, value in results.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
