"""Offset drift with supply from capacitor mismatch"""

import math
import pathlib
import sys

import numpy as np

from measure import trimbench, wave
from measure.wave import MeasureError

CLOCK_START = 1e-6
LAST_CYCLE = 49
FIT_START = 10
SUPPLIES = ("1.1", "1.3")


def settled(path, vdd):
    """Return the settled output offset in mV of one offset bench run."""
    data = wave.read(path, ["v(outp)", "v(outn)", "v(xdut.ph2)"])
    samples = trimbench.out3_samples(data, vdd, CLOCK_START, LAST_CYCLE)
    return trimbench.settled_mv(samples[: LAST_CYCLE + 1], FIT_START)


def summary(offsets):
    """Return (drift per seed, sigma at each supply, sigma of the drift) from {seed: {supply: mV}}."""
    if len(offsets) < 2:
        raise MeasureError("at least two seeds are needed for a sigma")
    drift = {}
    for seed, pair in offsets.items():
        if set(pair) != set(SUPPLIES):
            raise MeasureError(f"seed {seed} lacks a supply: {sorted(pair)}")
        for value in pair.values():
            wave.finite(value, f"offset of seed {seed}")
        drift[seed] = pair["1.3"] - pair["1.1"]
    sigma = {supply: float(np.std([pair[supply] for pair in offsets.values()], ddof=1)) for supply in SUPPLIES}
    return drift, sigma, float(np.std(list(drift.values()), ddof=1))


def write_summary(path, offsets, drift):
    """Write one row per seed: seed, offset at each supply and drift, all in mV."""
    lines = ["seed,offset_1v1_mv,offset_1v3_mv,drift_mv"]
    for seed, pair in offsets.items():
        lines.append(f"{seed},{pair['1.1']:.6f},{pair['1.3']:.6f},{drift[seed]:.6f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_summary(path):
    """Return {seed: {supply: mV}} from a summary written by write_summary."""
    rows = [line.split(",") for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if not rows or rows[0] != ["seed", "offset_1v1_mv", "offset_1v3_mv", "drift_mv"]:
        raise MeasureError(f"{path}: not an offset drift summary")
    offsets = {}
    for row in rows[1:]:
        if len(row) != 4:
            raise MeasureError(f"{path}: row {','.join(row)} has {len(row)} fields")
        seed, low, high, drift = row
        if seed in offsets:
            raise MeasureError(f"{path}: seed {seed} appears twice")
        offsets[seed] = {"1.1": wave.finite(low, f"seed {seed} at 1.1 V"),
                         "1.3": wave.finite(high, f"seed {seed} at 1.3 V")}
        if not math.isclose(offsets[seed]["1.3"] - offsets[seed]["1.1"], wave.finite(drift, f"seed {seed} drift"),
                            abs_tol=1e-5):
            raise MeasureError(f"{path}: seed {seed} drift does not match its offsets")
    return offsets


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m measure.offset_drift OUTDIR SEED SEED...", file=sys.stderr)
        return 2
    root = pathlib.Path(argv[0])
    try:
        offsets = {}
        for seed in argv[1:]:
            offsets[seed] = {}
            for supply in SUPPLIES:
                path = root / f"seed{seed}_vdd{supply}" / "offset.txt"
                offsets[seed][supply] = settled(path, float(supply))
                print(f"seed {seed}, {supply} V: {offsets[seed][supply]:+.3f} mV", file=sys.stderr)
        drift, sigma, drift_sigma = summary(offsets)
        write_summary(root / "summary.csv", offsets, drift)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for seed in offsets:
        print(f"seed {seed}: {offsets[seed]['1.1']:+.3f} mV at 1.1 V, {offsets[seed]['1.3']:+.3f} mV at 1.3 V, "
              f"drift {drift[seed]:+.3f} mV")
    print(f"sigma at 1.1 V = {sigma['1.1']:.3f} mV")
    print(f"sigma at 1.3 V = {sigma['1.3']:.3f} mV")
    print(f"drift sigma = {drift_sigma:.3f} mV")
    print(f"drift 3 sigma = {3 * drift_sigma:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
