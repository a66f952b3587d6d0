"""Sweep records"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import offset_drift, trimbench  # noqa: E402
from measure.post import settle as settle_post, startup as startup_post  # noqa: E402
from measure.wave import MeasureError, finite  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")
AMPLIFIERS = ("so1", "so2", "so3")
SCHEMATIC = "All figures come from the schematic (hand-written SPICE with estimated wire loads), not from a layout."
EXTRACTED = ("The op-amps are simulated from the extracted layout (Magic's netlist with each transistor's fingers "
             "merged, `make extract`), and the bias cell, trim DAC, clock generator and capacitor arrays from their "
             "schematics with estimated wire loads.")

# specification's settling and turn-on common-mode limits
SETTLE_LIMIT_NS = 400
CM_LIMIT_MV = 30

# held-offset budget against the 1 mV limit, before the capacitors
TRIM_RESIDUE_MV = 0.35
TEMPERATURE_DRIFT_MV = 0.25
# The trim LSB's largest change from 1.1 V over 20 samples at each point, as (0.95 V 0 C, 0.95 V 70 C, 1.3 V 0 C,
# 1.3 V 70 C), and the largest step's. A part at three sigma of the 3.96 mV untrimmed offset at tt holds 11.9 mV
# of correction.
LSB_SUPPLY_PCT = {
    "tt": (-0.95, -0.83, +1.05, +0.95),
    "ss": (-1.07, -0.90, +1.11, +1.00),
    "ff": (-0.87, -0.77, +0.99, +0.91),
}
STEP_SUPPLY_LARGEST_PCT = 1.57
STEP_SUPPLY_RUN = ("signoff sim signoff/rajah.toml trim --corner CORNER --at vdd=0.95,1.3 --at temp=0,70 -j 1 "
                   "--out build/sweeps/step-supply/CORNER` at commit 02fd6a3 for each of tt, ss and ff")
STEP_SUPPLY_PCT = max(abs(value) for values in LSB_SUPPLY_PCT.values() for value in values)
CORRECTION_MV = 3 * 3.96
STEP_SUPPLY_MV = round(CORRECTION_MV * STEP_SUPPLY_PCT / 100, 2)

# three-sigma drift left to the capacitors in the held-offset budget
HELD_BUDGET_MV = round(1.0 - TRIM_RESIDUE_MV - TEMPERATURE_DRIFT_MV - STEP_SUPPLY_MV, 2)

# collapse of a loop's DC gain against its op-amp's median over the samples
COLLAPSE_DB = 10.0


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Run folders and figures

def parse_figures(text, where="log"):
    """Return {name: value} from 'name = number' lines; a name printed twice with two values fails."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise MeasureError(f"{where}: {name} = {word} is not finite")
        if name in values and values[name] != value:
            raise MeasureError(f"{where}: {name} is printed twice with different values")
        values[name] = value
    return values


def folder_figures(folder):
    """Return every figure a run folder's logs print."""
    folder = Path(folder)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{folder}: no log")
    values = {}
    for log in logs:
        values |= parse_figures(log.read_text(errors="replace"), str(log))
    return values


def need(values, names, where):
    """Return the named figures, failing on any that is missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{where}: no figure {', '.join(missing)}")
    return {name: values[name] for name in names}


def sample_folders(rundir, bench, corner):
    """Return {seed: folder} of a mismatch run, sorted by seed."""
    base = Path(rundir) / "spec" / bench
    found = {}
    for folder in base.glob(f"{corner}_sample_*"):
        seed = folder.name.rsplit("_", 1)[1]
        if not seed.isdigit():
            raise MeasureError(f"{folder}: the folder name does not end in a seed")
        found[int(seed)] = folder
    if not found:
        raise MeasureError(f"{base}: no sample of corner {corner}")
    return dict(sorted(found.items()))


def point_folder(rundir, bench, point):
    folder = Path(rundir) / "spec" / bench / point
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run")
    return folder


def statistics(values):
    """Return (mean, sigma, worst): sigma with n - 1, worst the value furthest from zero."""
    array = np.array([finite(value, "sample") for value in values], dtype=float)
    if len(array) < 2:
        raise MeasureError("a sigma needs at least two samples")
    worst = float(array[np.argmax(np.abs(array))])
    return float(np.mean(array)), float(np.std(array, ddof=1)), worst


def seed_range(seeds):
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


# Markdown

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def replace_section(text, title, heading, body, intro="", order=()):
    """Return the document with section heading set to body.

    A new section goes before the first present one that comes after it in order, else at the end.
    """
    if not text.strip():
        text = f"# {title}\n" + (f"\n{intro.strip()}\n" if intro else "")
    block = f"## {heading}\n\n{body.strip()}\n"
    pattern = re.compile(rf"(?ms)^## {re.escape(heading)}\n.*?(?=^## |\Z)")
    if pattern.search(text):
        return pattern.sub(lambda _: block + "\n", text, count=1).rstrip() + "\n"
    later = list(order)[list(order).index(heading) + 1:] if heading in order else []
    for name in later:
        match = re.search(rf"(?m)^## {re.escape(name)}\n", text)
        if match:
            return text[:match.start()] + block + "\n" + text[match.start():]
    return text.rstrip() + "\n\n" + block


def write_section(path, title, heading, body, intro="", order=()):
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    path.write_text(replace_section(text, title, heading, body, intro, order))
    progress(f"wrote section '{heading}' of {path}")


def origin(command, extracted=False):
    if extracted:
        return f"This section is generated by `sweeps/plan.py` from the run of `{command}`. {EXTRACTED}"
    return (f"This section is generated by `sweeps/plan.py` from the run of `{command}` "
            f"on the schematic. {SCHEMATIC}")


# Offset by device group

def offset_groups(rundir, corner, command):
    from sweeps import offset_groups as groups
    folders = sample_folders(rundir, "offset_groups", corner)
    keys = list(groups.GROUPS) + list(groups.CELL_GROUPS) + [groups.ALL]
    names = [f"offset_in_{key}_uv" for key in keys] + [f"offset_out_{key}_mv" for key in keys]
    samples = [need(folder_figures(folder), names, str(folder)) for folder in folders.values()]
    simulated = groups.devices((next(iter(folders.values())) / "cells.spice").read_text())
    members = groups.classify(simulated)
    product = groups.devices((ROOT / "spice" / "so_opamp.sp").read_text())
    if simulated[groups.OPAMP] != product.get(groups.OPAMP):
        source = ("The op-amp in this run is not the one now in `spice/so_opamp.sp`, whose instance names differ. "
                  "Its netlist is the one the command names with `-D netlists`.")
    else:
        source = "The op-amp in this run has the instance names of `spice/so_opamp.sp`."

    # input sigma in uV, output sigma in mV, per group
    rows = []
    sigmas = {}
    for key in keys:
        _, sigma_in, _ = statistics([sample[f"offset_in_{key}_uv"] for sample in samples])
        _, sigma_out, _ = statistics([sample[f"offset_out_{key}_mv"] for sample in samples])
        sigmas[key] = (sigma_in, sigma_out)
        label = groups.GROUPS[key] if key in groups.GROUPS else groups.CELL_GROUPS.get(key, (None, "all devices"))[1]
        count = len(set().union(*members.values())) if key == groups.ALL else len(members[key])
        name = "all" if key == groups.ALL else f"`{key}`"
        rows.append([name, label, count, f"{sigma_in:.0f}", f"{sigma_out:.2f}"])
    squares = math.sqrt(sum(sigmas[key][0] ** 2 for key in keys if key != groups.ALL))

    # compare the two widest groups seed by seed
    first, second = sorted((key for key in keys if key != groups.ALL), key=lambda key: -sigmas[key][0])[:2]
    correlation = float(np.corrcoef([sample[f"offset_in_{first}_uv"] for sample in samples],
                                    [sample[f"offset_in_{second}_uv"] for sample in samples])[0, 1])
    systematic = statistics([sample["offset_in_XC_uv"] for sample in samples])[0]

    body = "\n\n".join([
        f"SO1 is solved at its DC operating point in the trim bench's fixture (tail on `vbt1`, trim DAC at code "
        f"{trimbench.MIDDLE}, feedback divider of beta 1/3 without mismatch) at {corner}, 1.1 V, 27 C. Each row "
        f"gives one group its mismatch and sets `mm_ok=0` on every other device of `so_opamp`, `bias` and "
        f"`trim_dac`. The input offset is -v(inp, inn) with the loop closed, as in the trim bench, so it reads "
        f"low by 1/(1 + A beta), a few percent. The output offset is the input offset times "
        f"{-trimbench.OUTPUT_GAIN:.2f}, the gain from SO1's input to the filter output.",
        table(["Prefix", "Devices", "Count", "Input sigma (uV)", "Output sigma (mV)"], rows),
        f"The samples are seeds {seed_range(folders)} ({len(folders)} of them). The capacitors cannot move a DC "
        f"offset, so their row is a null check, and its mean, {systematic:+.0f} uV, is the systematic input offset.",
        f"Note that the group runs of one seed are not independent. The two widest groups (`{first}` and "
        f"`{second}`) correlate at {correlation:.4f} over the seeds, so each group's devices take the same first "
        f"random draws of the seed, as they would if a device with `mm_ok=0` drew no number. The rows therefore "
        f"rank the groups closely, but they share one sampling error (about "
        f"{100 / math.sqrt(2 * (len(samples) - 1)):.0f}% of a sigma for {len(samples)} samples). Their quadrature "
        f"sum ({squares:.0f} uV) need not match the {sigmas[groups.ALL][0]:.0f} uV of the run with every device "
        f"mismatched, whose draws fall on other devices.",
        source,
        origin(command),
    ])
    return body


# Common mode under mismatch

def cm_mismatch(rundir, points, command):
    """Record settle's and startup's common mode over the seeds at each point, (corner, folder, label).

    Every point must have run its nominal run and the same seeds on both benches."""
    rows = []
    seeds = set()
    draws = []
    misses = total = 0
    for corner, folder, label in points:
        settles = sample_folders(Path(rundir) / "settle" / corner, "settle", folder)
        startups = sample_folders(Path(rundir) / "startup" / corner, "startup", folder)
        if set(settles) != set(startups):
            raise MeasureError(f"{corner}: settle and startup ran different seeds")
        seeds |= set(settles)
        settle_names = [f"cm_error_{amplifier}_mv" for amplifier in AMPLIFIERS] + [
            f"cm_end_{amplifier}_mv" for amplifier in AMPLIFIERS] + ["settle_ns"]
        startup_names = [f"cm_error_{amplifier}_mv" for amplifier in AMPLIFIERS]
        settle = {seed: need(folder_figures(folder), settle_names, str(folder)) for seed, folder in settles.items()}
        startup = {seed: need(folder_figures(folder), startup_names, str(folder))
                   for seed, folder in startups.items()}
        nominal_settle = need(folder_figures(point_folder(Path(rundir) / "settle" / corner, "settle", folder)),
                              settle_names, f"{corner} settle")
        nominal_startup = need(folder_figures(point_folder(Path(rundir) / "startup" / corner, "startup", folder)),
                               startup_names, f"{corner} startup")

        # one row per op-amp
        for amplifier in AMPLIFIERS:
            errors = [settle[seed][f"cm_error_{amplifier}_mv"] for seed in settle]
            mean, sigma, worst = statistics(errors)
            _, end_sigma, end_worst = statistics([settle[seed][f"cm_end_{amplifier}_mv"] for seed in settle])
            start_worst = max(startup[seed][f"cm_error_{amplifier}_mv"] for seed in startup)
            missed = sum(error > CM_LIMIT_MV for error in errors) + sum(
                startup[seed][f"cm_error_{amplifier}_mv"] > CM_LIMIT_MV for seed in startup)
            rows.append([amplifier.upper(), label, len(errors), f"{nominal_settle[f'cm_error_{amplifier}_mv']:.2f}",
                         f"{mean:.2f}", f"{sigma:.2f}", f"{worst:.2f}", f"{end_sigma:.2f}", f"{end_worst:+.2f}",
                         f"{nominal_startup[f'cm_error_{amplifier}_mv']:.2f}", f"{start_worst:.2f}", missed])

        # every draw's worst op-amp, either bench
        for seed in settle:
            for bench, figures in (("settle", settle[seed]), ("startup", startup[seed])):
                amplifier = max(AMPLIFIERS, key=lambda name: figures[f"cm_error_{name}_mv"])
                draws.append((figures[f"cm_error_{amplifier}_mv"], seed, label, bench, amplifier))
                misses += figures[f"cm_error_{amplifier}_mv"] > CM_LIMIT_MV
                total += 1
    value, seed, label, bench, amplifier = max(draws)
    body = "\n\n".join([
        "The settle and startup benches (`benches/settle.sp`, `benches/startup.sp`, unchanged) run with every "
        "device's mismatch. `cm_error` is the largest distance of an op-amp's output common mode from VDD/2 from "
        f"100 ns after each of its on phases starts to 5 ns before it ends, from cycle {settle_post.FIRST_CYCLE} "
        f"on in settle and cycle {startup_post.FIRST_CYCLE} on in startup. `cm_end` is the "
        "common mode 5 ns before each phase end, averaged over the phases, as the settle bench prints it.",
        "Nominal is the run without mismatch at the same point.",
        table(["Op-amp", "Point", "Samples", "Settle nominal (mV)", "Settle mean (mV)", "Sigma (mV)",
               "Worst (mV)", "cm_end sigma (mV)", "cm_end worst (mV)", "Startup nominal (mV)",
               "Startup worst (mV)", "Runs over"], rows),
        f"The specification's limit is {CM_LIMIT_MV} mV. The worst draw is seed {seed} at {label}, where "
        f"{bench} read {value:.2f} mV on {amplifier.upper()}. {misses} of {total} runs went over the limit. "
        f"The samples are seeds {seed_range(seeds)}.",
        origin(command, extracted=True),
    ])
    return body


# Untrimmed offset over many draws

def offset_sigma(rundir, point, label, command, groups=3):
    """Record the trim bench's untrimmed offset and range over the draws of one point."""
    folders = sample_folders(rundir, "trim", point)
    names = ["untrimmed_mv", "range_mv", "step_mv", "dnl_mid_lsb"]
    samples = [need(folder_figures(folder), names, str(folder)) for folder in folders.values()]
    mean, sigma, worst = statistics([sample["untrimmed_mv"] for sample in samples])
    reach, _, _ = statistics([sample["range_mv"] for sample in samples])
    smallest = min(sample["range_mv"] for sample in samples)

    # split the draws in equal groups to show the spread of a smaller sample's sigma
    size = len(samples) // groups
    rows = [["all", len(samples), f"{mean:+.2f}", f"{sigma:.2f}", f"{worst:+.2f}", f"{reach:.2f}",
             f"{reach / sigma:.2f}"]]
    seeds = list(folders)
    for index in range(groups if size >= 2 else 0):
        part = samples[index * size:(index + 1) * size]
        part_mean, part_sigma, part_worst = statistics([sample["untrimmed_mv"] for sample in part])
        part_reach = float(np.mean([sample["range_mv"] for sample in part]))
        rows.append([f"seeds {seed_range(seeds[index * size:(index + 1) * size])}", len(part),
                     f"{part_mean:+.2f}", f"{part_sigma:.2f}", f"{part_worst:+.2f}", f"{part_reach:.2f}",
                     f"{part_reach / part_sigma:.2f}"])
    error = 100 / math.sqrt(2 * (len(samples) - 1))
    return "\n\n".join([
        f"The trim bench (`benches/trim.py`, unchanged) runs at {label} with every device's mismatch. It measures "
        "the filter's settled output offset at the middle code on a short transient and refers it to code 31.5 "
        "with the bit weights of its DC deck (`untrimmed_mv`), and gives the trim reach on the smaller side "
        "(`range_mv`). The goal is a range of four sigma of the untrimmed offset.",
        table(["Draws", "Count", "Mean (mV)", "Sigma (mV)", "Worst (mV)", "Range mean (mV)", "Range in sigma"], rows),
        f"The smallest range of a draw is {smallest:.2f} mV. A sigma from {len(samples)} draws is known to about "
        f"{error:.0f}%, and one from {size} draws to about {100 / math.sqrt(2 * (size - 1)):.0f}%.",
        origin(command, extracted=True),
    ])


# Common mode by device group

def cm_groups(rundir, corner, label, command):
    from sweeps import cm_groups as groups
    folders = sample_folders(rundir, "cm_groups", corner)
    cells = groups.offset_groups.devices((next(iter(folders.values())) / "cells.spice").read_text())
    members = groups.classify(cells)
    names = [f"cm_{window}_{key}_{amplifier}_mv" for key in members for window in groups.WINDOWS
             for amplifier in AMPLIFIERS]
    samples = [need(folder_figures(folder), names, str(folder)) for folder in folders.values()]
    if len(samples) < 2:
        raise MeasureError("a spread needs at least two samples")
    columns = [(amplifier, window) for amplifier in AMPLIFIERS for window in groups.WINDOWS]

    # spread of each group about the same seed's run without mismatch, widest first
    def figure(sample, key, column):
        amplifier, window = column
        return sample[f"cm_{window}_{key}_{amplifier}_mv"]

    keys = [key for key in members if key != groups.NOMINAL]
    spreads = {(key, column): math.sqrt(np.mean([(figure(sample, key, column) - figure(sample, groups.NOMINAL, column))
                                                 ** 2 for sample in samples]))
               for key in keys for column in columns}
    order = sorted(keys, key=lambda key: -max(spreads[key, column] for column in columns))
    rows = []
    for key in order:
        group, devices = members[key]
        rows.append([f"`{key}`", group, "/".join(sorted({cell for cell, _ in devices})), len(devices)]
                    + [f"{spreads[key, column]:.2f}" for column in columns])
    rows.append(["", "quadrature sum", "", sum(len(members[key][1]) for key in keys)]
                + [f"{math.sqrt(sum(spreads[key, column] ** 2 for key in keys)):.2f}" for column in columns])
    nominal = [f"{statistics([figure(sample, groups.NOMINAL, column) for sample in samples])[0]:+.2f}"
               for column in columns]
    header = ["Group", "Devices", "Cell", "Count"] + [f"{amplifier.upper()} {window.replace('ns', ' ns')} (mV)"
                                                       for amplifier, window in columns]
    body = "\n\n".join([
        f"The whole filter (`benches/fixture.sp` around `rajah`) runs {groups.LAST_CYCLE + 1} clock cycles at "
        f"{label} with both inputs at the 0.2 V common mode. Each op-amp's output common mode, (p + n)/2 - VDD/2, "
        f"is sampled 100 ns after each of its on phases starts and 5 ns before it ends, and averaged over cycles "
        f"{groups.FIRST_CYCLE} to {groups.LAST_CYCLE}. Each row gives one group its mismatch and sets `mm_ok=0` on "
        f"every other device of the filter, the fixture's included. The op-amp groups are those of the offset-group "
        f"run, with the switches split by their job, and hold the devices of all three op-amps. The bias cell is "
        f"split by mirror, and its decoupling capacitors are left out because a capacitor to a rail cannot move a "
        f"held level.",
        "Each figure is the RMS distance in mV of a group's run from the same seed's run without mismatch, over "
        "the samples, widest group first. It estimates the group's sigma with as many degrees of freedom as "
        "samples.",
        table(header, rows),
        table(["Run"] + header[4:], [["without mismatch"] + nominal]),
        f"The samples are seeds {seed_range(folders)} ({len(samples)} of them), so each figure carries a sampling "
        f"error of about {100 / math.sqrt(2 * len(samples)):.0f}%.",
        origin(command),
    ])
    return body


# Coupling from cmfb to on

def cm_coupling(rundir, corner, label, command):
    from sweeps import cm_coupling as bench
    from sweeps import cm_groups as groups
    folder = point_folder(rundir, "cm_coupling", corner)
    names = ([f"cm_{window}_{amplifier}_mv" for amplifier in AMPLIFIERS for window in groups.WINDOWS]
             + [f"shift_{window}_{amplifier}_mv_per_ff" for amplifier in AMPLIFIERS for window in groups.WINDOWS])
    values = need(folder_figures(folder), names, str(folder))
    rows = [[amplifier.upper()] + [f"{values[f'cm_{window}_{amplifier}_mv']:+.2f}" for window in groups.WINDOWS]
            + [f"{values[f'shift_{window}_{amplifier}_mv_per_ff']:+.3f}" for window in groups.WINDOWS]
            for amplifier in AMPLIFIERS]
    worst = max(abs(values[name]) for name in names if name.startswith("shift_"))
    body = "\n\n".join([
        f"A copy of the netlist, written into the run folder, adds a {bench.COUPLING_FF:g} fF wire capacitance "
        f"(`cparasitic`) from `cmfb` to `on` inside every op-amp. The whole filter runs {groups.LAST_CYCLE + 1} "
        f"clock cycles at {label} with both inputs at the 0.2 V common mode, once with each netlist. Each op-amp's "
        f"output common mode is averaged over cycles {groups.FIRST_CYCLE} to {groups.LAST_CYCLE}, 100 ns after "
        f"turn-on and 5 ns before the phase end. The shift is the difference of the two runs over the added "
        f"capacitance, per fF of the wire model's nominal value.",
        table(["Op-amp", "Level at 100 ns (mV)", "Level at the end (mV)", "Shift at 100 ns (mV/fF)",
               "Shift at the end (mV/fF)"], rows),
        f"The largest shift is {worst:.2f} mV/fF.",
        origin(command),
    ])
    return body


# Loop under mismatch

def signed_dc_gains(folder, bench):
    """Return {op-amp: differential T at the lowest frequency, in dB with the sign of Re T} from the run tables."""
    data = bench.load(folder)
    gains = {}
    for amplifier in bench.AMPLIFIERS:
        differential, _ = bench.loops(data, amplifier)
        low = differential[0]
        gains[amplifier] = math.copysign(20 * math.log10(abs(low)), low.real)
    return gains


def loop_samples(rundir, corner):
    """Return {seed: {'gain': {op-amp: signed dB}, 'figures': {...} or None}} of a loop mismatch run."""
    from benches import loop as bench
    samples = {}
    for seed, folder in sample_folders(rundir, "loop", corner).items():
        gains = signed_dc_gains(folder, bench)
        try:
            names = [f"pm_{mode}_{amplifier}_deg" for mode in ("diff", "cm") for amplifier in AMPLIFIERS]
            figures = need(folder_figures(folder), names, str(folder))
        except MeasureError:
            figures = None
        samples[seed] = {"gain": gains, "figures": figures}
    return samples


def latched(samples):
    """Return {seed: reason} of samples whose differential DC gain changed sign or collapsed."""
    found = {}
    for amplifier in AMPLIFIERS:
        median = float(np.median([sample["gain"][amplifier] for sample in samples.values()]))
        for seed, sample in samples.items():
            gain = sample["gain"][amplifier]
            if gain < 0:
                found.setdefault(seed, f"{amplifier.upper()} loop gain changed sign")
            elif gain < median - COLLAPSE_DB:
                found.setdefault(seed, f"{amplifier.upper()} loop gain {gain:.1f} dB, {median - gain:.1f} dB under "
                                       f"the median")
    return found


def pilot_spread(rundir, corner):
    """Return the largest sigma in dB of any op-amp's differential DC gain over a pilot run."""
    samples = loop_samples(rundir, corner)
    return max(statistics([sample["gain"][amplifier] for sample in samples.values()])[1]
               for amplifier in AMPLIFIERS)


def choose_point(rundir, corners):
    """Return (chosen corner, {corner: spread}) with the widest DC gain spread over the pilot corners."""
    spreads = {corner: pilot_spread(Path(rundir) / corner, corner) for corner in corners}
    return max(spreads, key=spreads.get), spreads


def loop_mismatch(pilot_dir, pilot_corners, rundir, corner, labels, seconds, command):
    chosen, spreads = choose_point(pilot_dir, pilot_corners)
    if chosen != corner:
        raise MeasureError(f"the main run is at {corner}, but the pilot's widest spread is at {chosen}")
    samples = loop_samples(rundir, corner)
    failed = [seed for seed, sample in samples.items() if sample["figures"] is None]
    judged = {seed: sample for seed, sample in samples.items() if sample["figures"] is not None}

    rows = []
    for amplifier in AMPLIFIERS:
        gains = [sample["gain"][amplifier] for sample in samples.values()]
        row = [amplifier.upper(), f"{min(gains):+.1f}", f"{np.mean(gains):+.1f}"]
        for mode in ("diff", "cm"):
            margins = [sample["figures"][f"pm_{mode}_{amplifier}_deg"] for sample in judged.values()]
            row += [f"{min(margins):.1f}", f"{np.mean(margins):.1f}"] if margins else ["none", "none"]
        rows.append(row)
    latches = latched(samples)

    pilot_rows = [[labels[name], f"{spread:.2f}"] for name, spread in spreads.items()]
    ranked = sorted(spreads.values(), reverse=True)
    pilot_samples = len(sample_folders(Path(pilot_dir) / chosen, "loop", chosen))
    lead = (f"The widest spread leads the next by {100 * (ranked[0] / ranked[1] - 1):.0f}%, against a sampling "
            f"error of about {100 / math.sqrt(2 * (pilot_samples - 1)):.0f}% of a sigma for {pilot_samples} "
            f"samples, which the shared seeds partly cancel.")
    if latches:
        latch_text = (f"{len(latches)} of {len(samples)} samples latched or collapsed: " +
                      "; ".join(f"seed {seed}, {reason}" for seed, reason in latches.items()) + ".")
    else:
        latch_text = (f"None of the {len(samples)} samples latched: every differential DC loop gain kept its sign "
                      f"and stayed within {COLLAPSE_DB:.0f} dB of its op-amp's median.")
    failed_text = (f" The loop bench failed on seeds {', '.join(map(str, failed))}, so their margins are missing and "
                   f"their gains come from the run tables (loop_dv.txt and the others)." if failed else "")
    body = "\n\n".join([
        "The first-stage load is a diode with a cross-coupled pair at 0.9 of its width, so mismatch between the "
        "two can raise the cross gain to the diode's and latch the stage. The loop then shows a differential DC "
        "gain that collapses or changes sign. The ratio of the two devices' gm moves with their threshold "
        "mismatch times gm/Id, which is highest in weak inversion and at low temperature, so the least margin is "
        "expected at 0 C. A pilot of loop runs over mismatch picks the point, as the one where some op-amp's "
        "differential DC gain spreads most. Every pilot point uses the same seeds, so the points are compared on the "
        "same draws:",
        table(["Point", "Widest gain sigma (dB)"], pilot_rows),
        lead + f" The main run is at {labels[corner]}, over {len(samples)} samples (seeds {seed_range(samples)}). The DC "
        f"gain is |T| at 1 kHz in dB, negative where Re T has turned negative. The loop bench takes the four "
        f"injection runs of a sample from one copy of each op-amp's setup, so they share one mismatch draw.",
        table(["Op-amp", "DC gain min (dB)", "DC gain mean (dB)", "PM diff min (deg)", "PM diff mean (deg)",
               "PM cm min (deg)", "PM cm mean (deg)"], rows),
        latch_text + failed_text,
        f"One sample took {seconds:.1f} s of CPU (one ngspice thread, one copy of each op-amp's setup and four ac "
        f"runs).",
        origin(command, extracted=True),
    ])
    return body


# Held offset

def caps_ratios():
    from tools import caps as module
    units = {}
    for name, (_, rows) in module.CELLS.items():
        if module.render(name) != (ROOT / "spice" / f"{name}.sp").read_text():
            raise MeasureError(f"spice/{name}.sp is not what tools/caps.py writes, so the ratios are unknown")
        for label, count, _, _ in rows:
            units[label] = count
    return units


def held_offset(outdir, command):
    offsets = offset_drift.read_summary(Path(outdir) / "summary.csv")
    drift, sigma, drift_sigma = offset_drift.summary(offsets)
    units = caps_ratios()

    def count(label):
        value = units[label]
        return f"{value:g}"

    rows = [[seed, f"{pair['1.1']:+.3f}", f"{pair['1.3']:+.3f}", f"{drift[seed]:+.3f}"]
            for seed, pair in offsets.items()]
    return "\n\n".join([
        "# Offset drift from capacitor mismatch",
        "The balanced capacitor pairs (Cf and Cq, C3 and C4, C6 and Cc6) cancel the op-amps' VDD/2 steps at each "
        "virtual ground only on average. Side-to-side mismatch leaves a differential charge every cycle that grows "
        "with VDD, so a code trimmed at 1.1 V drifts when the supply moves. The budget for this term is three sigma "
        "of the drift from 1.1 V to 1.3 V, against the 1 mV limit of the held-offset row, which also carries the "
        f"trim residue (up to {TRIM_RESIDUE_MV:g} mV), the temperature drift ({TEMPERATURE_DRIFT_MV:g} mV) and the "
        f"trim step's change with supply ({STEP_SUPPLY_MV:g} mV, below). That leaves about {HELD_BUDGET_MV:g} mV.",
        "`tools/cap_drift.sh` runs `benches/offset.sp` (inputs at the common mode, code 32, 51 cycles, settled "
        "offset extrapolated with the filter's two known modes) with nominal MOS and resistors and the capacitors' "
        "mismatch models, at 1.1 V and 1.3 V, 27 C. The arrays in this run hold "
        f"Cin {count('cinp')}, Cf {count('cfp')}, Cq {count('cqp')}, Cint1 {count('cint1p')}, C3 and C4 "
        f"{count('c3p')}, C6 {count('c6p')}, Cc6 {count('cc6p')} and Cint3 {count('cint3p')} units "
        "(`tools/caps.py`).",
        table(["Seed", "1.1 V (mV)", "1.3 V (mV)", "Drift (mV)"], rows),
        f"Over {len(offsets)} seeds the capacitor term has a sigma of {sigma['1.1']:.2f} mV at 1.1 V and "
        f"{sigma['1.3']:.2f} mV at 1.3 V. The drift has a sigma of {drift_sigma:.3f} mV, so three sigma is "
        f"{3 * drift_sigma:.2f} mV, " + (f"more than the {HELD_BUDGET_MV:g} mV that the budget leaves. Meeting it "
                                         f"needs the balanced pairs' mismatch cut by {3 * drift_sigma / HELD_BUDGET_MV:.1f}"
                                         f", which takes {(3 * drift_sigma / HELD_BUDGET_MV) ** 2:.0f} times their area "
                                         f"because mismatch falls with the square root of area."
                                         if 3 * drift_sigma > HELD_BUDGET_MV
                                         else f"within the {HELD_BUDGET_MV:g} mV that the budget leaves."),
        "## Trim step against supply",
        "A held code also moves when the trim step changes with the supply. The trim bench solves each sample's DC "
        "deck at its point's supply and again at 1.1 V in the same session, and prints the change of the largest "
        "step (`step_supply_pct`) and of the mean step (`lsb_supply_pct`). The mean step scales the whole "
        "correction, so it sets this term. The table gives the mean step's largest change over 20 samples (seeds 1 "
        "to 20) at each point, from the runs of `" + STEP_SUPPLY_RUN + " on the schematic. The largest step moved "
        f"by {STEP_SUPPLY_LARGEST_PCT:g}% at most.",
        table(["Corner", "0.95 V, 0 C (%)", "0.95 V, 70 C (%)", "1.3 V, 0 C (%)", "1.3 V, 70 C (%)"],
              [[corner] + [f"{value:+.2f}" for value in values] for corner, values in LSB_SUPPLY_PCT.items()]),
        f"A part at three sigma of the untrimmed offset holds {CORRECTION_MV:.1f} mV of correction, which then "
        f"moves by up to {STEP_SUPPLY_MV:g} mV at a supply end. "
        "By operating points of the circuit of commit 80f74fc, about a third of the change comes from the 50 MOhm "
        "output resistance of the reference current's source, a third from the cascode bias of the `itrim` mirror, "
        "which follows `vbt`, and a third from the DAC units' own drain voltage.",
        f"This file is generated by `sweeps/plan.py` from the run of `{command}` on the schematic. "
        f"{SCHEMATIC}",
    ]) + "\n"


# Settling at the trim code ends

def settle_codes(rundir, points, command):
    names = ["settle_ns", "cm_error_mv"] + [f"cm_end_{amplifier}_mv" for amplifier in AMPLIFIERS]
    rows = []
    seen = {}
    for corner, folder_name, label, code in points:
        values = need(folder_figures(point_folder(Path(rundir) / corner, "settle", folder_name)), names, folder_name)

        # A code that never reached the deck would leave both ends with the same figures.
        same = [other for other, figures in seen.get(corner, {}).items() if figures == values]
        if same:
            raise MeasureError(f"{corner}: codes {same[0]} and {code} give identical figures, so the code had no effect")
        seen.setdefault(corner, {})[code] = values
        rows.append([label, code] + [f"{values[name]:.1f}" if name == "settle_ns" else f"{values[name]:+.2f}"
                                     if name.startswith("cm_end") else f"{values[name]:.2f}" for name in names])
    # compare the two ends at each point
    shifts = {name: max(abs(figures[0][name] - figures[63][name]) for figures in seen.values() if len(figures) == 2)
              for name in ("settle_ns", "cm_end_so1_mv")} if any(len(figures) == 2 for figures in seen.values()) else {}
    runs = [values for corner in seen.values() for values in corner.values()]
    slow = sum(values["settle_ns"] > SETTLE_LIMIT_NS for values in runs)
    wide = sum(values["cm_error_mv"] > CM_LIMIT_MV for values in runs)
    comparison = (f"Between the two codes SO1's common mode at the phase ends moves by {shifts['cm_end_so1_mv']:.2f} mV "
                  f"at most, and the settling time by {shifts['settle_ns']:.1f} ns. " if shifts else "")
    verdict = (f"Settling misses in {slow} of {len(runs)} runs and the common mode in {wide}, which is the "
               f"`cm_turn_on` miss that the pending list carries." if wide else
               f"Settling misses in {slow} of {len(runs)} runs and the common mode in none.")
    return "\n\n".join([
        "The settle bench (`benches/settle.sp`, unchanged) runs with the trim code set to each end by `--at code`, "
        "which signoff places after the deck's own `.param code=32`, so the later value holds. At code 0 or 63 the "
        "trim DAC puts its whole current into one side of SO1's pair, where the trim current can move SO1's output "
        "common mode most.",
        table(["Point", "Code", "settle_ns", "cm_error_mv", "cm_end_so1_mv", "cm_end_so2_mv", "cm_end_so3_mv"],
              rows),
        comparison + f"The specification's limits are {SETTLE_LIMIT_NS:g} ns for settling and {CM_LIMIT_MV:g} mV "
        f"for the common mode 100 ns after turn-on (`cm_error_mv`). " + verdict,
        origin(command),
    ])


# Crossings

def crossings(rundir, cases, command):
    """cases: (block, bench, corner, folder, point label, figure, (low, high), basis) per row."""
    rows = []
    misses = 0
    for block, bench, corner, folder_name, label, name, (low, high), basis in cases:
        try:
            folder = point_folder(Path(rundir) / corner, bench, folder_name)
            value = need(folder_figures(folder), [name], folder_name)[name]
        except MeasureError as error:
            rows.append([block, bench, label, f"`{name}`", f"failed to run: {error}", basis])
            misses += 1
            continue
        inside = (low is None or value >= low) and (high is None or value <= high)
        misses += not inside
        bounds = (f"{low:g} to {high:g}" if low is not None and high is not None else
                  f"{low:g} or more" if low is not None else f"{high:g} or less")
        rows.append([block, bench, label, f"`{name}`", f"{value:.4g}, {'met' if inside else 'missed'}",
                     f"{bounds} ({basis})"])
    return "\n\n".join([
        "# Crossings",
        "Each block runs its shortest bench at the crossings that the ranges allow: slow and cold (ss, 0.95 V, "
        "0 C), fast and hot at low supply (ff, 0.95 V, 70 C), and the passives against the transistors at 1.1 V "
        "and 27 C (ss MOS with bcs resistors and capacitors, ff MOS with wcs ones). The loop bench stands for the "
        "op-amps and the capacitor arrays, and `sweeps/bias_op.sp` (an operating point of the bias cell with the "
        "DAC on `itrim`) for the bias cell. Where the specification sets no limit, the expected range is the block's "
        "own design value from its schematic, with 20% either side for the bias currents and the DAC's unit.",
        table(["Block", "Bench", "Point", "Figure", "Result", "Expected"], rows),
        f"{misses} of {len(rows)} rows missed." if misses else f"Every one of the {len(rows)} rows is met.",
        f"This file is generated by `sweeps/plan.py` from the run of `{command}`. {EXTRACTED}",
    ]) + "\n"
