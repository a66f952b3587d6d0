"""ngspice runs and waveform files"""

import math
import os
import subprocess
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or a figure that cannot be measured."""


# Words of an ngspice log line that mean the run cannot be read, matched in lower case.
FAILURES = ("error", "aborted", "singular matrix", "timestep too small", "no convergence", "iteration limit")


def ngspice(directory, deck, log):
    """Run ngspice in batch on the deck `deck` in `directory`, keep its output in `log` there and return it.

    A non-zero exit, or a line that names one of FAILURES, raises MeasureError, so that the figures of a run that
    stopped or failed are never read."""
    directory = Path(directory)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"ngspice could not run: {error}") from None
    text = result.stdout + result.stderr
    (directory / log).write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with status {result.returncode}, see {directory / log}")
    for line in text.lower().splitlines():
        if any(word in line for word in FAILURES):
            raise MeasureError(f"ngspice reported: {line.strip()}")
    return text


def read(path, names):
    """Read the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} rows, too short to measure")

    # check the header
    header = [name.lower() for name in lines[0].split()]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names in the header")
    wanted = [name.lower() for name in names if name.lower() != "time"]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")

    # parse the rows
    width = len(header)
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, the header has {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise MeasureError(f"{path}: line {row} holds a value that is not finite")

    # Drop the first of two rows with the same time, which ngspice writes at some breakpoints,
    # and refuse time that goes back.
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 3
        raise MeasureError(f"{path}: time goes back at line {row}")
    table = table[np.append(steps > 0, True)]
    if len(table) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    time = table[:, 0]

    columns = {"time": time}
    for name in wanted:
        columns[name] = table[:, header.index(name)]
    return columns


def write(path, columns):
    """Write columns (time first) in the layout that read expects."""
    names = list(columns)
    if not names or names[0] != "time":
        raise MeasureError("the first column must be time")
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15s}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def finite(value, what):
    """Return value as a float, raising if it is missing or not finite."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite")
    return number


class Run:
    """The run that `signoff` hands a command bench, read from its SIGNOFF_* environment."""

    def __init__(self, environ, temperature=False):
        try:
            self.directory = Path(environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        self.vdd = finite(environ.get("SIGNOFF_VDD"), "SIGNOFF_VDD")
        self.temp = finite(environ.get("SIGNOFF_TEMP"), "SIGNOFF_TEMP") if temperature else None
        self.corner = environ.get("SIGNOFF_CORNER", "?")
        self.seed = environ.get("SIGNOFF_SEED", "?")
        self.temp_label = environ.get("SIGNOFF_TEMP", "?")


def open_run(environ, temperature, progress):
    """The Run of a command bench, or None after `progress` has told why its environment cannot start one."""
    try:
        return Run(environ, temperature=temperature)
    except MeasureError as error:
        progress(f"error: {error}")
        return None
