"""Correlation figures from a delay-sweep deck's log."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

POINT = re.compile(r"^\s*point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SHAPES = {"fifth": "5", "seventh": "7"}


def read_points(text):
    """Delay sweeps by echo shape, each less the echo-absent baseline, from 'point' lines."""
    raw = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("point"):
            continue
        match = POINT.match(line)
        if not match:
            raise measure.MeasurementError(f"unreadable point line: {line.strip()!r}")
        shape, delay, value = match.groups()
        try:
            raw.setdefault(shape, []).append((float(delay), float(value)))
        except ValueError as error:
            raise measure.MeasurementError(f"unreadable number in {line.strip()!r}") from error
    if "baseline" not in raw:
        raise measure.MeasurementError("the log has no echo-absent baseline")
    if len(raw["baseline"]) != 1:
        raise measure.MeasurementError("the log has more than one baseline")
    baseline = raw.pop("baseline")[0][1]
    if not raw:
        raise measure.MeasurementError("the log has no sweep points")
    sweeps = {}
    for shape, points in raw.items():
        if shape not in SHAPES:
            raise measure.MeasurementError(f"unknown echo shape {shape!r}")
        points.sort()
        delays = np.array([delay for delay, _ in points])
        values = np.array([value for _, value in points]) - baseline
        sweeps[shape] = (delays, values)
    return sweeps


def figures(sweeps):
    found = {}
    for shape, (delays, values) in sweeps.items():
        found[f"fidelity{SHAPES[shape]}"] = measure.fidelity(delays, values, shape)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="fidelity of a correlation sweep")
    parser.add_argument("log", nargs="?", help="deck log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--expect", nargs="+", default=["fifth"], choices=sorted(SHAPES))
    args = parser.parse_args(argv)
    path = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        sweeps = read_points(path.read_text())
        missing = [shape for shape in args.expect if shape not in sweeps]
        if missing:
            raise measure.MeasurementError(f"no sweep for {', '.join(missing)}")
        found = figures(sweeps)
    except (OSError, measure.MeasurementError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    if len(found) == 1:
        print(f"fidelity = {next(iter(found.values())):.4f}")
        return 0
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"fidelity_min = {measure.worst(list(found.values()), 'min'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
