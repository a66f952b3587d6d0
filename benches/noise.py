"""Noise bench"""

# ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an
# estimate: .noise of each op-amp in its on-phase network plus the switched capacitors' sampled kT/C.

import os
import sys
from pathlib import Path

import numpy as np

# run as a script from the project root, so the root is not on the path yet
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop as loop_bench  # noqa: E402
from measure import loop, noise  # noqa: E402
from measure.wave import MeasureError, finite, ngspice, open_run  # noqa: E402

AMPLIFIERS = ("so1", "so2", "so3")
SWEEP = "dec 20 10 1g"
CORE = "so_opamp_noisecore"
RPPD = "w=1u l=20u"
THERMAL_RANGE = (0.8, 1.5)


def progress(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def probed_cell(netlist):
    """Return the op-amp with its cmfb gates on a port and a 0 V source in series with inp."""
    # A noise input needs an AC value, and ngspice drives it with unity itself. ac 0 keeps the probes of
    # the other op-amps silent in each run.
    core, moved = loop.cm_break(netlist, renamed=CORE)
    ports = core.splitlines()[0].split()[2:]
    inside = ["inp_core" if port == "inp" else port for port in ports]
    wrapper = [
        f".subckt so_opamp_cmbreak {' '.join(ports)}",
        "Vprobe inp inp_core dc 0 ac 0",
        f"Xcore {' '.join(inside)} {CORE}",
        ".ends so_opamp_cmbreak",
    ]
    return core + "\n".join(wrapper) + "\n", moved


def deck(header, netlist, cell, sizes):
    lines = ["* noise bench, on-state op-amps with their loads",
             f".include {header}", f".include {netlist}", f".include {cell}", "",
             "* match the sign-off options; rshunt adds no noise source in ngspice",
             ".option rshunt=1e11", ""]
    for build in (loop_bench.setup_so1, loop_bench.setup_so2, loop_bench.setup_so3):
        lines += [build(), ""]
    lines += ["Vdd vdd 0 {vdd}", ""]

    # close each loop on itself
    lines.append("* each op-amp in its on phase, loops closed")
    for amplifier in AMPLIFIERS:
        lines.append(f"Xn{amplifier} {amplifier}p {amplifier}n {amplifier}p {amplifier}n "
                     f"{amplifier}c {amplifier}c vdd 0 loop_{amplifier}")

    # probe the kit's unit capacitors and an rppd resistor
    lines += ["", "* probe each capacitor unit size at 1 MHz"]
    for k, (w, l) in enumerate(sizes):
        lines += [f"Vunit{k} unit{k} 0 dc 0 ac 1", f"Xunit{k} unit{k} unitr{k} cap_cmim w={w:g} l={l:g}",
                  f"Vunitr{k} unitr{k} 0 dc 0"]
    lines += ["", "* feed an rppd resistor a test current", "Irppd 0 rn dc 0 ac 1", f"Xrppd rn 0 0 rppd {RPPD}", ""]

    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for k, amplifier in enumerate(AMPLIFIERS):
        control += [f"noise v({amplifier}p,{amplifier}n) v.xn{amplifier}.xdut.vprobe {SWEEP}",
                    f"setplot noise{2 * k + 1}",
                    f"wrdata noise_{amplifier}.txt onoise_spectrum inoise_spectrum"]
    control += ["noise v(rn) irppd lin 2 1k 2k", f"setplot noise{2 * len(AMPLIFIERS) + 1}",
                "wrdata noise_rppd.txt onoise_spectrum inoise_spectrum", "ac lin 1 1meg 1meg"]
    units = []
    for k in range(len(sizes)):
        control.append(f"let unit{k} = mag(i(vunitr{k}))/(2*pi*real(frequency))")
        units.append(f"unit{k}")
    control += [f"wrdata units.txt {' '.join(units)}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def simulate(directory, header, netlist, sizes):
    text = Path(netlist).read_text()
    cell, moved = probed_cell(text)
    progress(f"cmfb break: gates of {', '.join(moved)} moved to cmfbg, probe source in series with inp")
    cell_path = directory / "so_opamp_noise.sp"
    cell_path.write_text("* so_opamp with a probe on inp and its cmfb gates on a port\n" + cell)

    deck_path = directory / "noise.sp"
    deck_path.write_text(deck(header, netlist, cell_path.name, sizes))
    outputs = [f"noise_{amplifier}.txt" for amplifier in AMPLIFIERS] + ["noise_rppd.txt", "units.txt"]
    for name in outputs:
        (directory / name).unlink(missing_ok=True)
    progress(f"running ngspice on {deck_path}")
    ngspice(directory, deck_path.name, "run.log")

    columns = ["onoise_spectrum", "inoise_spectrum"]
    spectra = {amplifier: loop_bench.read(directory / f"noise_{amplifier}.txt", columns, least_rows=1)
                for amplifier in AMPLIFIERS}
    rppd = loop_bench.read(directory / "noise_rppd.txt", columns, least_rows=1)
    units = loop_bench.read(directory / "units.txt", [f"unit{k}" for k in range(len(sizes))], least_rows=1)
    return spectra, rppd, units


def main():
    run = open_run(os.environ, True, progress)
    if run is None:
        return 1
    directory, header, netlist, vdd, temp, corner = (run.directory, run.header, run.netlist, run.vdd,
                                                      run.temp, run.corner)
    progress(f"noise bench at {corner}, {vdd} V, {temp} C in {directory}")
    progress("note: estimate from .noise of each on-state op-amp and the sampled kT/C of the switched "
             "capacitors, because ngspice has no periodic noise analysis")

    try:
        # count the arrays
        arrays = noise.cap_arrays(Path(netlist).read_text())
        sizes = noise.sizes(arrays)
        progress("arrays: " + ", ".join(f"{name} {sum(group[0] for group in groups)}" for name, groups in arrays.items()))

        spectra, rppd, units = simulate(directory, header, netlist, sizes)

        # check the kit's resistors make thermal noise
        ratio = noise.thermal_ratio(rppd["onoise_spectrum"][0], rppd["inoise_spectrum"][0], temp)
        progress(f"rppd {RPPD}: noise {ratio:.3f} of 4kTR at 1 kHz")
        if not THERMAL_RANGE[0] <= ratio <= THERMAL_RANGE[1]:
            raise MeasureError(f"rppd noise is {ratio:.3f} of 4kTR, so .noise does not see the kit's resistors")

        # take each unit from the kit and compare with area and perimeter
        measured = {}
        for k, size in enumerate(sizes):
            value = finite(units[f"unit{k}"][0], f"unit {size}")
            expected = noise.unit_capacitance(*size)
            progress(f"cap_cmim {size[0] * 1e6:g}u x {size[1] * 1e6:g}u: {value * 1e15:.2f} fF "
                     f"(area and perimeter {expected * 1e15:.2f} fF)")
            if abs(value / expected - 1) > 0.1:
                raise MeasureError(f"cap_cmim unit reads {value * 1e15:.2f} fF, far from its drawn value")
            measured[size] = value
        pairs = noise.pair_capacitances(arrays, measured.__getitem__)

        # add the sampled kT/C of every switched pair
        ktc = noise.ktc_input_variance(pairs, temp)
        for name, variance in ktc.items():
            progress(f"kT/C {name} {pairs[name] * 1e15:.1f} fF: {np.sqrt(variance) * 1e6:.2f} uVrms at the input")
        parts = {"ktc": sum(ktc.values())}

        # add each op-amp, in-band density and folded wideband noise
        for amplifier in AMPLIFIERS:
            data = spectra[amplifier]
            frequency, output, inputs = data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"]
            gain = noise.noise_gain(frequency, output, inputs)
            inband, folded = noise.opamp_variance(frequency, output, inputs, noise.FACTORS[amplifier])
            top = int(np.argmin(abs(frequency - noise.BAND[1])))
            progress(f"{amplifier}: {inputs[0] * 1e9:.1f} nV/rtHz at {frequency[0]:g} Hz, "
                     f"{inputs[top] * 1e9:.1f} at {frequency[top]:g} Hz, "
                     f"gain {gain:.2f}, output {noise.integrate(frequency, output) ** 0.5 * 1e6:.1f} uVrms, "
                     f"in band {inband ** 0.5 * 1e6:.2f} and folded {folded ** 0.5 * 1e6:.2f} uVrms at the input")
            parts[f"opamp_{amplifier}"] = inband + folded
    except (MeasureError, OSError) as error:
        progress(f"error: {error}")
        return 1

    figure("input_uvrms", noise.total(parts) * 1e6)
    for name, variance in parts.items():
        figure(f"{name}_uvrms", variance ** 0.5 * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
