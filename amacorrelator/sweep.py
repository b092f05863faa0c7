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

# delay grids of the decks, in ps; sweep.sp is dense near the peak and coarse on the tails
GRIDS = {
    "sweep": [-150, -125, -100, -80, -60, -50, -40, -30, -20, -10, 0, 10, 20, 30, 40, 50, 60, 80, 100, 125, 150],
    "corr": [-150, -125, -100, -75, -50, -25, 0, 25, 50, 75, 100, 125, 150],
}


def read_points(text, grid=None):
    """Delay sweeps by echo shape, each less the echo-absent baseline, from 'point' lines.

    With a grid (delays in ps), every shape must hold exactly those delays, each once.
    """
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
        if grid is not None:
            expected = np.asarray(grid, dtype=float) * 1e-12
            if delays.size != expected.size or not np.allclose(delays, expected, rtol=0, atol=0.05e-12):
                raise measure.MeasurementError(
                    f"the {shape} sweep holds {delays.size} delays that are not the grid's {expected.size}")
        values = np.array([value for _, value in points]) - baseline
        sweeps[shape] = (delays, values)
    return sweeps


def figures(sweeps):
    """Fidelity, lag in ps and worst point error of each shape."""
    found = {}
    for shape, (delays, values) in sweeps.items():
        score, lag, point_error = measure.match(delays, values, shape)
        order = SHAPES[shape]
        found[f"fidelity{order}"] = score
        found[f"lag{order}_ps"] = lag * 1e12
        found[f"point_error{order}"] = point_error
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="fidelity of a correlation sweep")
    parser.add_argument("log", nargs="?", help="deck log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--expect", nargs="+", default=["fifth"], choices=sorted(SHAPES))
    parser.add_argument("--grid", required=True, choices=sorted(GRIDS), help="the deck's delay grid")
    args = parser.parse_args(argv)
    path = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        sweeps = read_points(path.read_text(), GRIDS[args.grid])
        missing = [shape for shape in args.expect if shape not in sweeps]
        if missing:
            raise measure.MeasurementError(f"no sweep for {', '.join(missing)}")
        found = figures(sweeps)
    except (OSError, measure.MeasurementError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(f"sweep: shapes {', '.join(sweeps)} on the {args.grid} grid", file=sys.stderr)
    if len(sweeps) == 1:
        order = SHAPES[next(iter(sweeps))]
        print(f"fidelity = {found[f'fidelity{order}']:.4f}")
        print(f"lag_ps = {found[f'lag{order}_ps']:.1f}")
        print(f"lag_abs_ps = {abs(found[f'lag{order}_ps']):.1f}")
        print(f"point_error = {found[f'point_error{order}']:.4f}")
        return 0
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    orders = [SHAPES[shape] for shape in sweeps]
    print(f"fidelity_min = {measure.worst([found[f'fidelity{o}'] for o in orders], 'min'):.4f}")
    print(f"lag_max_ps = {measure.worst([abs(found[f'lag{o}_ps']) for o in orders], 'max'):.1f}")
    print(f"point_error_max = {measure.worst([found[f'point_error{o}'] for o in orders], 'max'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
