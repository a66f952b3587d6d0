#!/usr/bin/env python3
"""Simulator setting comparison"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.post import response  # noqa: E402
from measure.wave import read  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
POINT = re.compile(r"^(\w+)_temp_(-?[\d.]+)_vdd_([\d.]+)$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PERIOD = 1e-6


def progress(message):
    print(message, file=sys.stderr, flush=True)


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", word.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_figures(folder):
    """Return {name: value} from every 'name = number' line of a point's deck and post logs."""
    figures = {}
    for log in (folder / "run.log", folder / "post.log"):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise SystemExit(f"error: {log}: unreadable figure in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise SystemExit(f"error: {log}: {match.group(1)} is {match.group(2)}")
            figures[match.group(1)] = value
    if not figures:
        raise SystemExit(f"error: {folder} printed no figure")
    return figures


def read_transient(folder, stop):
    """Return the time points, the time reached and the simulator's stop message (None for a whole run)."""
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"error: {log} is missing")
    text = log.read_text(errors="replace")
    rows = re.search(r"^No\. of Data Rows\s*:\s*(\d+)", text, re.M)
    if not rows:
        raise SystemExit(f"error: {log} holds no 'No. of Data Rows' line")
    stopped = re.search(r"^doAnalyses:\s*(.*)$", text, re.M)
    if not stopped:
        if not (folder / "post.log").is_file():
            raise SystemExit(f"error: {folder} has a whole transient but no post.log")
        return int(rows.group(1)), stop, None
    reached = re.search(r"time = (\S+?),", stopped.group(1))
    if not reached:
        raise SystemExit(f"error: {log}: no time in {stopped.group(1)!r}")
    return int(rows.group(1)), float(reached.group(1)), stopped.group(1).strip()


def read_deck(folder):
    """Return the options line, the clock start and the stop time of a point's deck (s)."""
    text = (folder / "run.sp").read_text()
    options = re.search(r"^\.option\s+(.*)$", text, re.M)
    tran = re.search(r"^\.tran\s+(\S+)\s+(\S+)", text, re.M)
    start = re.search(r"\bclk_start\s*=\s*(\S+)", text)
    if not (options and tran and start):
        raise SystemExit(f"error: {folder / 'run.sp'} lacks .option, .tran or clk_start")
    words = [word for word in options.group(1).split() if not word.startswith("seed=")]
    return " ".join(words), spice_number(start.group(1)), spice_number(tran.group(2))


def read_cpu(path):
    """Return the user plus system CPU seconds and the wall seconds from a time(1) record."""
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing")
    fields = dict(re.findall(r"(\w+)=([\d.]+)", path.read_text()))
    if not {"cpu_user", "cpu_sys", "wall"} <= set(fields):
        raise SystemExit(f"error: {path} is not a 'cpu_user=%U cpu_sys=%S wall=%e' record")
    return float(fields["cpu_user"]) + float(fields["cpu_sys"]), float(fields["wall"])


def read_run(bench, folder):
    """Return one signoff sim run: options, whole cycles, CPU and each point's figures or stop message."""
    points_folder = folder / "spec" / bench
    if not points_folder.is_dir():
        raise SystemExit(f"error: {points_folder} is missing")
    points, options, whole = {}, set(), set()
    for point in sorted(points_folder.iterdir()):
        match = POINT.match(point.name)
        if not match:
            continue
        line, start, stop = read_deck(point)
        options.add(line)
        whole.add(round((stop - start) / PERIOD, 3))
        time_points, reached, stopped = read_transient(point, stop)
        points[(float(match.group(3)), float(match.group(2)))] = {
            "folder": point,
            "vdd": float(match.group(3)),
            "figures": {} if stopped else read_figures(point),
            "stopped": stopped,
            "time_points": time_points,
            "cycles": max(0.0, (reached - start) / PERIOD),
        }
    if not points:
        raise SystemExit(f"error: {points_folder} holds no point")
    if len(options) != 1 or len(whole) != 1:
        raise SystemExit(f"error: {folder} mixes options {sorted(options)} or lengths {sorted(whole)}")
    cpu, wall = read_cpu(folder.with_name(folder.name + ".time"))
    return {"options": options.pop(), "cycles": whole.pop(), "cpu": cpu, "wall": wall, "points": points}


def read_limits(path):
    """Return {(bench, figure): [(row, min, max)]} from a limits file."""
    rows = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        bench, _, name = row["figure"].partition(".")
        rows.setdefault((bench, name), []).append((row["name"], row.get("min"), row.get("max")))
    return rows


def margin(values, low, high):
    """Return the smallest distance inside the limits (negative when outside)."""
    distances = []
    if low is not None:
        distances += [value - low for value in values]
    if high is not None:
        distances += [high - value for value in values]
    return min(distances)


def number(value):
    return f"{value:.4g}"


def label(point):
    vdd, temp = point
    return f"{vdd:g} V, {temp:g} C"


def figure_table(bench, runs, settings):
    points = sorted(runs[settings[0]]["points"])
    names = list(dict.fromkeys(name for run in runs.values() for point in run["points"].values() for name in point["figures"]))
    header = ["Figure", "Point", *settings, *(f"{setting} - {settings[0]}" for setting in settings[1:])]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name in names:
        for point in points:
            values = []
            for setting in settings:
                found = runs[setting]["points"][point]
                if not found["stopped"] and name not in found["figures"]:
                    raise SystemExit(f"error: {bench} {setting} has no {name} at {label(point)}")
                values.append(found["figures"].get(name))
            shown = [number(value) if value is not None else "stopped" for value in values]
            differences = [f"{value - values[0]:+.3g}" if None not in (value, values[0]) else "" for value in values[1:]]
            lines.append("| " + " | ".join([f"`{name}`", label(point), *shown, *differences]) + " |")
    return lines


def fit_offset(folder):
    """Return the fitted output offset (mV) and fit residual (uV) that the response post printed."""
    text = (folder / "post.log").read_text(errors="replace")
    match = re.search(r"fit residual ([-\d.]+) uV, offset ([-\d.]+) mV", text)
    if not match:
        raise SystemExit(f"error: {folder / 'post.log'} holds no 'fit residual ... offset ...' line")
    return float(match.group(2)), float(match.group(1))


def output_table(runs, settings):
    """Compare out3 sampled at each ph2 end, and the fitted offset, with the first setting's run."""
    header = ["Point", "Setting", "Fitted offset (mV)", "Fit residual (uV)", "Largest out3 difference (mV)",
              "Last out3 difference (mV)"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for point in sorted(runs[settings[0]]["points"]):
        outputs = {}
        for setting in settings:
            found = runs[setting]["points"][point]
            if found["stopped"]:
                lines.append(f"| {label(point)} | {setting} | stopped | | | |")
                continue
            progress(f"sampling out3 of response {setting} at {label(point)}")
            data = read(str(found["folder"] / "response.txt"), response.COLUMNS)
            outputs[setting] = response.sequences(data, found["vdd"])[1]
            offset, residual = fit_offset(found["folder"])
            cells = [label(point), setting, f"{offset:+.3f}", f"{residual:.1f}"]
            if setting == settings[0] or settings[0] not in outputs:
                cells += ["", ""]
            else:
                count = min(len(outputs[setting]), len(outputs[settings[0]]))
                difference = (outputs[setting][:count] - outputs[settings[0]][:count]) * 1e3
                cells += [f"{difference[abs(difference).argmax()]:+.3f}", f"{difference[-1]:+.3f}"]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def stop_table(benches):
    lines = ["| Bench | Setting | Point | Stopped at (us) | Message |", "|---|---|---|---|---|"]
    for bench, runs in benches.items():
        for setting, run in runs.items():
            for point, found in sorted(run["points"].items()):
                if found["stopped"]:
                    reached = re.search(r"time = (\S+?),", found["stopped"]).group(1)
                    lines.append(f"| `{bench}` | {setting} | {label(point)} | {float(reached) * 1e6:.2f} | "
                                 f"{found['stopped'].replace('|', '/')} |")
    return lines if len(lines) > 2 else []


def limit_table(benches, limits, settings):
    header = ["Row", "Figure", "Limit", *(f"{setting} worst, margin" for setting in settings)]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for (bench, name), rows in limits.items():
        if bench not in benches:
            continue
        for row, low, high in rows:
            if low is not None and high is not None:
                limit = f"{low} to {high}"
            else:
                limit = f"{low} or more" if low is not None else f"{high} or less"
            cells = [f"`{row}`", f"`{bench}.{name}`", limit]
            for setting in settings:
                if setting not in benches[bench]:
                    cells.append("not run")
                    continue
                points = benches[bench][setting]["points"].values()
                values = [point["figures"][name] for point in points if not point["stopped"]]
                if not values:
                    cells.append("no point ran")
                    continue
                found = min(values, key=lambda value: margin([value], low, high))
                part = f" ({len(values)} of {len(points)} points)" if len(values) < len(points) else ""
                cells.append(f"{number(found)}, {margin(values, low, high):+.3g}{part}")
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def cpu_table(benches, settings):
    header = ["Bench", "Setting", "Points run whole", "CPU (s)", "Cycles simulated", "CPU per cycle (s)",
              "Time points per cycle", "CPU per cycle against the first"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for bench, runs in benches.items():
        first = None
        for setting in settings:
            if setting not in runs:
                continue
            run = runs[setting]
            points = run["points"].values()
            whole = sum(1 for point in points if not point["stopped"])
            cycles = sum(point["cycles"] for point in points)
            per_cycle = run["cpu"] / cycles
            steps = sum(point["time_points"] for point in points) / cycles
            first = per_cycle if first is None else first
            lines.append(f"| `{bench}` | {setting} | {whole} of {len(points)} | {run['cpu']:.0f} | {cycles:.0f} | "
                         f"{per_cycle:.2f} | {steps:.0f} | {per_cycle / first:.2f} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Tabulate signoff sim runs of one bench at several simulator settings.")
    parser.add_argument("--limits", required=True, help="the specification's limits file")
    parser.add_argument("runs", nargs="+", metavar="BENCH:SETTING=FOLDER",
                        help="a signoff sim --out folder, with its time(1) record in FOLDER.time")
    args = parser.parse_args()

    # read every run
    benches = {}
    for word in args.runs:
        match = re.fullmatch(r"(\w+):(\w+)=(.+)", word)
        if not match:
            raise SystemExit(f"error: {word!r} is not BENCH:SETTING=FOLDER")
        bench, setting, folder = match.groups()
        progress(f"reading {bench} at setting {setting} from {folder}")
        benches.setdefault(bench, {})[setting] = read_run(bench, Path(folder))
    settings = list(dict.fromkeys(setting for runs in benches.values() for setting in runs))
    limits = read_limits(args.limits)

    # list the settings
    print("| Setting | Options |\n|---|---|")
    for setting in settings:
        options = {runs[setting]["options"] for runs in benches.values() if setting in runs}
        if len(options) != 1:
            raise SystemExit(f"error: setting {setting} ran with different options {sorted(options)}")
        print(f"| {setting} | `{options.pop()}` |")

    # compare the figures of benches run at two settings or more
    compared = {bench: runs for bench, runs in benches.items() if len(runs) > 1}
    for bench, runs in compared.items():
        order = [setting for setting in settings if setting in runs]
        points = {setting: sorted(runs[setting]["points"]) for setting in order}
        if len({tuple(value) for value in points.values()}) != 1:
            raise SystemExit(f"error: {bench} ran at different points {points}")
        print(f"\n### `{bench}`\n")
        print("\n".join(figure_table(bench, runs, order)))
        if bench == "response":
            print(f"\n### `{bench}` output against setting {order[0]}\n")
            print("\n".join(output_table(runs, order)))
    stops = stop_table(benches)
    if stops:
        print("\n### Stopped runs\n")
        print("\n".join(stops))
    print("\n### Limits\n")
    print("\n".join(limit_table(compared, limits, settings)))
    print("\n### CPU\n")
    print("\n".join(cpu_table(benches, settings)))
    progress("done")


if __name__ == "__main__":
    main()
