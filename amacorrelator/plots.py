"""Plots of the correlation sweep and the calibration transient."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure, pulses, sweep

SIM = Path("build/signoff")


def sweep_plot(log, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweeps = sweep.read_points(Path(log).read_text())
    figure, axes = plt.subplots(1, len(sweeps), figsize=(7.5, 2.8), squeeze=False)
    for axis, (shape, (delays, values)) in zip(axes[0], sorted(sweeps.items())):
        fine = np.linspace(delays[0], delays[-1], 301)
        ideal = pulses.ideal_correlation(fine, shape)
        scale = np.max(np.abs(values))
        axis.plot(fine * 1e12, ideal / np.max(np.abs(ideal)), color="0.6", label="ideal")
        axis.plot(delays * 1e12, values / scale, "o", markersize=3, label="schematic, tt")
        axis.set_title(f"{shape} echo, fidelity {measure.fidelity(delays, values, shape):.3f}", fontsize=9)
        axis.set_xlabel("echo delay (ps)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("correlation (normalised)")
    axes[0][0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def calib_plot(data, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] < 26:
        raise ValueError(f"{data} does not hold the calib bench's thirteen signals")
    time = table[:, 0] * 1e6
    out_mv = (table[:, 1] - table[:, 3]) * 1e3
    done = table[:, 5]
    code = sum((table[:, 15 + 2 * bit] > 0.5 * np.max(done)).astype(int) << bit for bit in range(6))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.5, 3.6), sharex=True)
    upper.plot(time, out_mv, linewidth=0.8)
    upper.set_ylim(-30, 30)
    upper.set_ylabel("out - ref (mV)")
    upper.grid(alpha=0.3)
    lower.step(time, code, where="post", label="code")
    lower.plot(time, done / np.max(done) * 63, linewidth=0.8, label="done")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us), tt, extracted core")
    lower.legend(fontsize=8, loc="center right")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the sweep and calibration runs")
    parser.add_argument("folder", nargs="?", default="build/plots")
    parser.add_argument("--sweep-log", default=str(SIM / "amacorrelator.sim.sweep/spec/sweep/tt/run.log"))
    parser.add_argument("--calib-data", default=str(SIM / "amacorrelator.sim.calib/spec/calib/tt/calib.txt"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sweep_plot(args.sweep_log, folder / "sweep.png")
        print(f"plots: wrote {folder / 'sweep.png'}")
        calib_plot(args.calib_data, folder / "calib.png")
        print(f"plots: wrote {folder / 'calib.png'}")
    except (OSError, ValueError, measure.MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
