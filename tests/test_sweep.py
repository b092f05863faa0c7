"""Sweep log reading and figures."""

import numpy as np
import pytest

from amacorrelator import measure, pulses, sweep

DELAYS = np.arange(-150e-12, 151e-12, 10e-12)


def log_of(shape_values, baseline=0.5):
    shape_values = {shape: np.asarray(values) * 1e12 for shape, values in shape_values.items()}
    lines = ["ngspice banner", f"point baseline 0 {baseline}"]
    for shape, values in shape_values.items():
        lines += [f"point {shape} {delay:.4e} {value + baseline:.6e}" for delay, value in zip(DELAYS, values)]
    return "\n".join(lines)


def test_baseline_is_taken_off():
    ideal = pulses.ideal_correlation(DELAYS)
    sweeps = sweep.read_points(log_of({"fifth": ideal}, baseline=3.0))
    delays, values = sweeps["fifth"]
    assert values == pytest.approx(ideal * 1e12, rel=1e-4, abs=1e-6)


def test_figures_pick_the_worse_shape_in_both_orders(tmp_path, capsys):
    good = pulses.ideal_correlation(DELAYS)
    poor = pulses.ideal_correlation(DELAYS + 45e-12, "seventh")
    for order in ({"fifth": good, "seventh": poor}, {"seventh": poor, "fifth": good}):
        path = tmp_path / "run.log"
        path.write_text(log_of(order))
        assert sweep.main([str(path), "--expect", "fifth", "seventh"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["fidelity5"]) == pytest.approx(1.0, abs=1e-4)
        assert float(printed["fidelity_min"]) == pytest.approx(float(printed["fidelity7"]))
        assert float(printed["fidelity_min"]) < 0.9


def test_swapped_sign_in_log_gives_negative(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_of({"fifth": -pulses.ideal_correlation(DELAYS)}))
    assert sweep.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["fidelity"]
    assert float(printed["fidelity"]) < -0.5


@pytest.mark.parametrize("text", [
    "",
    "point fifth 1e-11 0.3\npoint fifth 2e-11 0.4\npoint fifth 3e-11 0.5",
    "point baseline 0 0.1\npoint fifth 1e-11 zero\n",
    "point baseline 0 0.1\npoint fifth 1e-11\n",
    "point baseline 0 0.1\npoint ninth 1e-11 0.2\npoint ninth 2e-11 0.2\npoint ninth 3e-11 0.3",
])
def test_garbled_logs_fail(text):
    with pytest.raises(measure.MeasurementError):
        sweep.read_points(text)


def test_missing_log_and_missing_shape_fail(tmp_path):
    assert sweep.main([str(tmp_path / "absent.log")]) == 1
    path = tmp_path / "run.log"
    path.write_text(log_of({"fifth": pulses.ideal_correlation(DELAYS)}))
    assert sweep.main([str(path), "--expect", "fifth", "seventh"]) == 1
