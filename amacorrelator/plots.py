"""Datasheet plots from the runs of the benches."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import kit, measure, pulses, sweep

SIM = Path("build/signoff")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def sweep_plot(log, out):
    plt = pyplot()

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
    plt = pyplot()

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


def read_model(path):
    curves = json.loads(Path(path).read_text())
    for key in ("delays_ps", "model_fifth", "model_seventh", "frequencies_hz", "gain_real",
                "lowpass_gain", "template_source_v", "tracked_mm", "true_mm", "sweep_seconds"):
        if key not in curves:
            raise ValueError(f"{path} has no {key}")
    return curves


def correlation_plot(log, model_json, out):
    """Correlation against delay: transistors, model and ideal, for both echo shapes."""
    plt = pyplot()
    sweeps = sweep.read_points(Path(log).read_text())
    curves = read_model(model_json)
    delays = np.asarray(curves["delays_ps"])
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 2.8), sharey=True)
    for axis, shape in zip(axes, ("fifth", "seventh")):
        if shape not in sweeps:
            raise ValueError(f"the sweep log has no {shape} sweep")
        points, values = sweeps[shape]
        modelled = np.asarray(curves[f"model_{shape}"])
        ideal = pulses.ideal_correlation(delays * 1e-12, shape)
        axis.plot(delays, ideal / ideal.max() * modelled.max() * 1e12, color="0.7", label="ideal")
        axis.plot(delays, modelled * 1e12, label="model")
        axis.plot(points * 1e12, values * 1e12, "o", markersize=3, label="transistors")
        axis.set_title(f"{shape}-derivative echo, tt", fontsize=9)
        axis.set_xlabel("echo delay (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("outp - outn area (pV s)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def gain_plot(model_json, gain_log, out):
    """Channel gain against frequency: the model's conversion gain and the gain bench's three tones."""
    plt = pyplot()
    curves = read_model(model_json)
    found = kit.values(Path(gain_log).read_text())
    tones = {3.5: "gain_3g5_db", 6.85: "gain_6g85_db", 10.0: "gain_10g_db"}
    missing = [name for name in tones.values() if name not in found]
    if missing:
        raise ValueError(f"{gain_log} has no {', '.join(missing)}")
    frequencies = np.asarray(curves["frequencies_hz"]) / 1e9
    gain = curves["lowpass_gain"] * np.asarray(curves["gain_real"]) * curves["template_source_v"]
    figure, axis = plt.subplots(figsize=(5.0, 2.8))
    axis.plot(frequencies, 20 * np.log10(np.abs(gain)), "-s", markersize=3, label="model, tone bursts")
    axis.plot(list(tones), [found[name] for name in tones.values()], "o", label="gain bench, tones")
    axis.axvspan(3.1, 10.6, color="0.92")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("template -5 dBm in phase, tt, extracted core", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def tracking_plot(model_json, out):
    """The model's slope-to-slope track of the 1 mm target against its true movement."""
    plt = pyplot()
    curves = read_model(model_json)
    seconds = np.asarray(curves["sweep_seconds"])

    # show the first 5 s of the 20 s record, so that single sweeps stay apart
    shown = seconds <= 5.0
    figure, axis = plt.subplots(figsize=(7.5, 2.6))
    axis.plot(seconds[shown], np.asarray(curves["tracked_mm"])[shown], ".-", markersize=3, linewidth=0.4,
              label="tracked, one point a sweep")
    axis.plot(seconds[shown], np.asarray(curves["true_mm"])[shown], linewidth=1.2, label="true")
    axis.set_xlabel("time (s)")
    axis.set_ylabel("range change (mm)")
    axis.set_title("target at 20 cm moving 1 mm at 1.3 Hz, model at tt", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the runs of the benches for the datasheet")
    parser.add_argument("folder", nargs="?", default="build/plots")
    parser.add_argument("--sweep-log", default=str(SIM / "amacorrelator.sim.sweep/spec/sweep/tt/run.log"))
    parser.add_argument("--calib-data", default=str(SIM / "amacorrelator.sim.calib/spec/calib/tt/calib.txt"))
    parser.add_argument("--model-json", default=str(SIM / "amacorrelator.sim.model/spec/model/tt/model.json"))
    parser.add_argument("--gain-log", default=str(SIM / "amacorrelator.sim.gain/spec/gain/tt/run.log"))
    parser.add_argument("--only", nargs="+", choices=["sweep", "calib", "correlation", "gain", "tracking"])
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    plots = [
        ("sweep.png", lambda out: sweep_plot(args.sweep_log, out)),
        ("calib.png", lambda out: calib_plot(args.calib_data, out)),
        ("correlation.png", lambda out: correlation_plot(args.sweep_log, args.model_json, out)),
        ("gain.png", lambda out: gain_plot(args.model_json, args.gain_log, out)),
        ("tracking.png", lambda out: tracking_plot(args.model_json, out)),
    ]
    if args.only:
        plots = [(name, plot) for name, plot in plots if name[:-4] in args.only]
    try:
        for name, plot in plots:
            plot(folder / name)
            print(f"plots: wrote {folder / name}")
    except (OSError, ValueError, measure.MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
