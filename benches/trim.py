"""Trim bench"""

import math
import os
import sys
import time
from pathlib import Path

# run as a script from the project root, so the root is not on the path yet
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import trimbench  # noqa: E402
from measure.wave import MeasureError, ngspice, open_run, read  # noqa: E402


# The untrimmed offset is measured at one point only.
UNTRIMMED_AT = {"corner": "tt", "vdd": 1.1, "temp": 27.0}
TRIM_VDD = 1.1
TRAN_CODE = trimbench.MIDDLE
CLOCK_START = 0.5e-6
CYCLES = 30
FIT_START = 3
WAVES = "untrimmed.txt"
COLUMNS = ["v(outp)", "v(outn)", "v(xdut.ph2)"]

# R1 = 2 R2 of rppd, 0.5 um wide at about 260 ohm/sq, for trimbench.LOOP_BETA
R2 = "w=0.5u l=770u"
R1 = "w=0.5u l=1540u"
DIVIDER_FOOT = 0.2
PROBE_V = 5e-3


def progress(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(trimbench.BITS)]


def dc_deck(header, netlist, vdd):
    """Return the deck that solves SO1's operating point at every code of trimbench.CODES."""
    lines = [
        "* trim bench, SO1 offset against the trim code",
        f".include {header}",
        f".include {netlist}",
        "",
        "* Solve the operating points to reltol=1e-4: at the sign-off's looser reltol a node may stop as far",
        "* from its solution as the offsets read here.",
        ".option reltol=1e-4 rshunt=1e11",
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* reference current from a source of finite output resistance",
        "Vref vref 0 {vdd}",
        "Iref vref iref 1u",
        "Rref vref iref 50meg",
        "",
        "Xbias iref vbt vbt1 vbp vbn vcmi itrim vdd 0 bias",
        "Xtrim t0 t1 t2 t3 t4 t5 trp trn itrim vdd 0 trim_dac",
        "",
        "* SO1 on, cmfb held at vbn",
        "Xso1 inp inn outp outn vdd 0 vdd trp trn vbt1 vbp vbn vdd 0 so_opamp",
        "",
        "* The dividers return to a bench source at the vcmi level, because their 1.2 uA would lift",
        "* the bias cell's own vcmi (1.5 uA in 133 kOhm) by about 0.15 V.",
        f"Vfoot foot 0 {DIVIDER_FOOT}",
        "Vprobe foot footn 0",
        f"XR1p outp inn 0 rppd {R1}",
        f"XR2p inn footn 0 rppd {R2}",
        f"XR1n outn inp 0 rppd {R1}",
        f"XR2n inp foot 0 rppd {R2}",
        "",
        "* trim pins from static drivers",
    ]
    for bit in range(trimbench.BITS):
        lines += [f"Vt{bit} t{bit}s 0 0", f"Rt{bit} t{bit}s t{bit} 10k"]

    # solve one operating point a code in one session, so that the sample keeps its mismatch
    control = ["", ".control"]
    control += code_points(vdd, trimbench.POINT)

    # repeat the codes at the trim supply for the step's supply dependence
    if not at_trim_supply(vdd):
        control += [f"alter vdd dc = {TRIM_VDD:g}", f"alter vref dc = {TRIM_VDD:g}", "alter vprobe dc = 0"]
        control += code_points(TRIM_VDD, trimbench.REFERENCE)
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def code_points(vdd, keyword):
    """Return the control lines that solve every code of trimbench.CODES and the gain probe at vdd."""
    control = []
    for code in trimbench.CODES:
        control += pin_levels(code, vdd)
        control += operating_point(keyword, str(code))

    # move the n-side foot to read SO1's gain at the middle code
    control += pin_levels(trimbench.MIDDLE, vdd)
    control += [f"alter vprobe dc = {PROBE_V}"]
    control += operating_point(keyword, "probe")
    return control


def pin_levels(code, vdd):
    return [f"alter vt{bit} dc = {vdd * value:.6g}" for bit, value in enumerate(code_bits(code))]


def operating_point(keyword, label):
    return [
        "op",
        "let vid_uv = 1e6*(v(inp)-v(inn))",
        "let vod_uv = 1e6*(v(outp)-v(outn))",
        "let voc_uv = 1e6*(v(outp)+v(outn))/2",
        f'echo "{keyword} {label} $&vid_uv $&vod_uv $&voc_uv"',
    ]


def tran_deck(header, netlist):
    """Return the deck of the whole filter at TRAN_CODE with both inputs at 0.2 V."""
    stop = CLOCK_START + (CYCLES + 0.6) * 1e-6
    return "\n".join([
        "* trim bench, untrimmed filter offset",
        f".include {header}",
        f".include {netlist}",
        ".option rshunt=1e11",
        f".include {ROOT / 'spice' / 'rajah.sp'}",
        f".param code={TRAN_CODE} clk_start={CLOCK_START:g} reset_cycles=-2 out1_start=0 out3_start=0",
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        f".include {ROOT / 'benches' / 'state.sp'}",
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* short the input at the 0.2 V common mode",
        "Vsp sp 0 0.2",
        "Vsn sn 0 0.2",
        "",
        f".save {' '.join(COLUMNS)}",
        f".tran 10n {stop:.4g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "run",
        f"wrdata {WAVES} {' '.join(COLUMNS)}",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(directory, name, body):
    """Run ngspice on one deck in the run folder and return its log."""
    deck = directory / f"{name}.sp"
    deck.write_text(body)
    progress(f"running ngspice on {deck}")
    started = time.monotonic()
    try:
        return ngspice(directory, deck.name, f"{name}.log")
    finally:
        progress(f"{name}: {time.monotonic() - started:.1f} s")


def at_trim_supply(vdd):
    return math.isclose(vdd, TRIM_VDD, abs_tol=1e-6)


def at_untrimmed_point(corner, vdd, temp):
    return (corner == UNTRIMMED_AT["corner"] and math.isclose(vdd, UNTRIMMED_AT["vdd"], abs_tol=1e-6)
            and temp is not None and math.isclose(temp, UNTRIMMED_AT["temp"], abs_tol=1e-6))


def weigh(log, keyword):
    """Return the corrected outputs, bit weights and SO1 gain of one set of points in the DC log."""
    points = trimbench.parse_points(log, keyword=keyword)
    gain = trimbench.open_loop_gain(points)
    outputs = trimbench.loop_corrected(trimbench.output_mv(points), gain)
    return outputs, trimbench.weights(outputs), gain, points


def measure(directory, header, netlist, vdd, untrimmed_run):
    figures = {}

    # weigh the bits on SO1
    log = simulate(directory, "trim_dc", dc_deck(header, netlist, vdd))
    outputs, weights, gain, points = weigh(log, trimbench.POINT)
    progress(f"SO1 gain {gain:.1f}, output common mode {points[0]['voc']:.3f} V at code 0")
    progress(f"weights raised {100 / (gain * trimbench.LOOP_BETA):.2f}% for SO1's finite gain")
    progress("bit weights at the output, LSB first: " + ", ".join(f"{value:.4f}" for value in weights) + " mV")

    # take the offset of the whole filter at the middle code
    untrimmed = None
    if untrimmed_run:
        simulate(directory, "trim_tran", tran_deck(header, netlist))
        data = read(directory / WAVES, COLUMNS)
        samples = trimbench.out3_samples(data, vdd, CLOCK_START, CYCLES - 1)
        settled = trimbench.settled_mv(samples, FIT_START)
        untrimmed = trimbench.untrimmed(settled, TRAN_CODE, weights)
        progress(f"settled offset {settled:.4f} mV at code {TRAN_CODE}, last sample {samples[-1] * 1e3:.4f} mV")
        figures["untrimmed_mv"] = untrimmed

    results = trimbench.figures(outputs, untrimmed)
    progress(f"SO1's share of the offset at code 31.5: {results['centre_mv']:.4f} mV")
    for name in ("step_mv", "range_mv", "dnl_mid_lsb", "superposition_mv", "lsb_mv"):
        figures[name] = results[name]
    figures["gain_so1"] = gain

    # compare the step with the same sample's at the trim supply
    if at_trim_supply(vdd):
        progress(f"step_supply_pct and lsb_supply_pct are 0 by definition at the trim supply, {TRIM_VDD:g} V")
        figures["step_supply_pct"] = 0.0
        figures["lsb_supply_pct"] = 0.0
    else:
        reference_outputs, _, reference_gain, _ = weigh(log, trimbench.REFERENCE)
        reference = trimbench.figures(reference_outputs)
        progress(f"at {TRIM_VDD:g} V: step {reference['step_mv']:.4f} mV, LSB {reference['lsb_mv']:.4f} mV, "
                 f"SO1 gain {reference_gain:.1f}")
        figures["step_supply_pct"] = trimbench.supply_pct(results["step_mv"], reference["step_mv"])
        figures["lsb_supply_pct"] = trimbench.supply_pct(results["lsb_mv"], reference["lsb_mv"])
    return figures


def main():
    run = open_run(os.environ, True, progress)
    if run is None:
        return 1
    directory, header, netlist, vdd, temp = run.directory, run.header, run.netlist, run.vdd, run.temp
    corner, seed = run.corner, run.seed
    progress(f"trim bench at {corner}, {vdd} V, {temp} C, seed {seed} in {directory}")

    untrimmed_run = at_untrimmed_point(corner, vdd, temp)
    if not untrimmed_run:
        progress("untrimmed_mv is skipped here, it is measured at tt, 1.1 V and 27 C only")
    progress("offset_mv is not printed, it needs the trim search on the model")

    try:
        figures = measure(directory, header, netlist, vdd, untrimmed_run)
    except (MeasureError, OSError) as error:
        progress(f"error: {error}")
        return 1
    for name, value in figures.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
