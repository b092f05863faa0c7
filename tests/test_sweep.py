"""Sweep log reading and figures."""

import numpy as np
import pytest

from amacorrelator import measure, pulses, sweep

GRID = sweep.GRIDS["sweep"]
DELAYS = np.array(GRID) * 1e-12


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
        assert sweep.main([str(path), "--expect", "fifth", "seventh", "--grid", "sweep"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["fidelity5"]) == pytest.approx(1.0, abs=1e-4)
        assert float(printed["fidelity_min"]) == pytest.approx(float(printed["fidelity7"]))
        assert float(printed["fidelity_min"]) < 0.9


def test_swapped_sign_in_log_gives_negative(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_of({"fifth": -pulses.ideal_correlation(DELAYS)}))
    assert sweep.main([str(path), "--grid", "sweep"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["fidelity", "lag_ps", "lag_abs_ps", "point_error"]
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
    assert sweep.main([str(tmp_path / "absent.log"), "--grid", "sweep"]) == 1
    path = tmp_path / "run.log"
    path.write_text(log_of({"fifth": pulses.ideal_correlation(DELAYS)}))
    assert sweep.main([str(path), "--expect", "fifth", "seventh", "--grid", "sweep"]) == 1


def test_two_baselines_fail():
    text = log_of({"fifth": pulses.ideal_correlation(DELAYS)}) + "\npoint baseline 0 0.2"
    with pytest.raises(measure.MeasurementError, match="more than one baseline"):
        sweep.read_points(text)


def test_truncated_sweep_fails_on_the_grid():
    ideal = pulses.ideal_correlation(DELAYS)
    text = log_of({"fifth": ideal})
    kept = "\n".join(text.splitlines()[:2 + 15])
    assert sweep.read_points(kept)["fifth"][0].size == 15
    with pytest.raises(measure.MeasurementError, match="grid"):
        sweep.read_points(kept, GRID)


def test_garbled_delay_fails_on_the_grid():
    text = log_of({"fifth": pulses.ideal_correlation(DELAYS)}).replace("point fifth 5.0000e-11", "point fifth 5.0000e-10")
    assert "5.0000e-10" in text
    with pytest.raises(measure.MeasurementError, match="grid"):
        sweep.read_points(text, GRID)


def test_clean_sweep_passes_the_grid():
    sweeps = sweep.read_points(log_of({"fifth": pulses.ideal_correlation(DELAYS)}), GRID)
    assert sweeps["fifth"][0] == pytest.approx(DELAYS, abs=1e-15)


def test_one_flipped_value_shows_as_point_error():
    ideal = pulses.ideal_correlation(DELAYS)
    flipped = ideal.copy()
    flipped[GRID.index(0)] *= -1
    score, lag, clean_error = measure.match(DELAYS, ideal)
    assert score == pytest.approx(1.0, abs=1e-6) and clean_error < 1e-3
    score, lag, point_error = measure.match(DELAYS, flipped)
    assert score > 0.5
    assert point_error > 1.0


def test_seventh_is_scored_against_its_own_ideal():
    seventh = pulses.ideal_correlation(DELAYS, "seventh")
    assert measure.fidelity(DELAYS, seventh, "seventh") > 0.9999
    assert measure.fidelity(DELAYS, seventh, "fifth") < 0.995
    found = sweep.figures({"seventh": (DELAYS, seventh)})
    assert found["fidelity7"] > 0.9999


@pytest.mark.parametrize("shift_ps", [-12.0, 7.5])
def test_lag_is_found_with_its_sign(shift_ps):
    measured = pulses.ideal_correlation(DELAYS + shift_ps * 1e-12)
    score, lag, _ = measure.match(DELAYS, measured)
    assert score == pytest.approx(1.0, abs=1e-5)
    assert lag * 1e12 == pytest.approx(shift_ps, abs=0.3)


def test_shift_beyond_the_lag_window_stops_at_its_edge():
    measured = pulses.ideal_correlation(DELAYS + 30e-12)
    score, lag, _ = measure.match(DELAYS, measured)
    assert lag == pytest.approx(20e-12, abs=1e-15)
    assert score < 0.95


def test_falling_delays_fail():
    ideal = pulses.ideal_correlation(DELAYS)
    with pytest.raises(measure.MeasurementError, match="rise"):
        measure.fidelity(DELAYS[::-1], ideal[::-1])


def test_worst_lag_and_point_error_in_both_orders(tmp_path, capsys):
    fifth = pulses.ideal_correlation(DELAYS + 4e-12)
    seventh = pulses.ideal_correlation(DELAYS - 9e-12, "seventh")
    for order in ({"fifth": fifth, "seventh": seventh}, {"seventh": seventh, "fifth": fifth}):
        path = tmp_path / "run.log"
        path.write_text(log_of(order))
        assert sweep.main([str(path), "--expect", "fifth", "seventh", "--grid", "sweep"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["lag5_ps"]) == pytest.approx(4.0, abs=0.3)
        assert float(printed["lag7_ps"]) == pytest.approx(-9.0, abs=0.3)
        assert float(printed["lag_max_ps"]) == pytest.approx(9.0, abs=0.3)
