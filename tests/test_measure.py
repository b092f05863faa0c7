"""Correlation measurements on pulses with known answers."""

import numpy as np
import pytest

from amacorrelator import measure, pulses

DELAYS = np.arange(-150e-12, 151e-12, 10e-12)


def test_fifth_pulse_peak_and_zero():
    t = np.linspace(-0.5e-9, 0.5e-9, 20001)
    shape = pulses.fifth(t)
    assert np.max(np.abs(shape)) == pytest.approx(1.0, abs=1e-3)
    assert pulses.fifth(0.0) == pytest.approx(0.0, abs=1e-12)


def test_autocorrelation_peak_is_pulse_energy():
    step = 0.05e-12
    t = np.arange(-1.2e-9, 1.2e-9, step)
    energy = np.sum(pulses.fifth(t) ** 2) * step
    assert pulses.ideal_correlation([0.0])[0] == pytest.approx(energy, rel=1e-3)


def test_side_lobe_at_67_ps_is_minus_0_8():
    peak = pulses.ideal_correlation([0.0])[0]
    lobes = pulses.ideal_correlation([-67e-12, 67e-12]) / peak
    assert lobes == pytest.approx([-0.80, -0.80], abs=0.02)


def test_seventh_echo_correlates_positive():
    assert pulses.ideal_correlation([0.0], "seventh")[0] > 0


def test_ideal_sweep_scores_one_at_any_scale():
    ideal = pulses.ideal_correlation(DELAYS)
    assert measure.fidelity(DELAYS, ideal) == pytest.approx(1.0, abs=1e-6)
    assert measure.fidelity(DELAYS, 2 * ideal) == pytest.approx(1.0, abs=1e-6)


def test_swapped_sign_gives_negative_fidelity():
    ideal = pulses.ideal_correlation(DELAYS)
    assert measure.fidelity(DELAYS, -ideal) == pytest.approx(-0.63, abs=0.02)


def test_shift_inside_lag_window_is_forgiven_and_outside_is_not():
    near = pulses.ideal_correlation(DELAYS + 15e-12)
    far = pulses.ideal_correlation(DELAYS + 45e-12)
    assert measure.fidelity(DELAYS, near) > 0.999
    assert measure.fidelity(DELAYS, far) < 0.9


def test_wrong_echo_shape_scores_lower():
    seventh = pulses.ideal_correlation(DELAYS, "seventh")
    assert measure.fidelity(DELAYS, seventh, "seventh") > measure.fidelity(DELAYS, seventh, "fifth")


def test_integral_of_known_window():
    t = np.linspace(0, 10e-9, 10001)
    one_volt = np.ones_like(t)
    assert measure.integral(t, one_volt, 5e-9) == pytest.approx(3e-9, rel=1e-3)
    ramp = t - 5e-9
    assert measure.integral(t, ramp, 5e-9) == pytest.approx(0.0, abs=1e-21)


def test_integral_misses_pulse_outside_window():
    t = np.linspace(0, 20e-9, 40001)
    pulse = np.where(np.abs(t - 15e-9) < 0.5e-9, 1.0, 0.0)
    assert measure.integral(t, pulse, 5e-9) == 0.0
    assert measure.integral(t, pulse, 15e-9) == pytest.approx(1e-9, rel=0.01)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


@pytest.mark.parametrize("bad", [[0.1, float("nan"), 0.3], [], [0.1, 0.2]])
def test_garbled_sweep_fails(bad):
    with pytest.raises(measure.MeasurementError):
        measure.fidelity(np.arange(len(bad)) * 1e-11, bad)


def test_mismatched_lengths_fail():
    with pytest.raises(measure.MeasurementError):
        measure.fidelity(DELAYS, np.ones(DELAYS.size - 1))


def test_all_zero_sweep_fails():
    with pytest.raises(measure.MeasurementError):
        measure.fidelity(DELAYS, np.zeros(DELAYS.size))


def test_unknown_bound_and_empty_worst_fail():
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0], "mean")
    with pytest.raises(measure.MeasurementError):
        measure.worst([], "max")


@pytest.mark.parametrize("shape, sigma, roots", [
    ("fifth", 51e-12, [1.355626, 2.856970]),
    ("seventh", 65e-12, [1.154405, 2.366759, 3.750440]),
])
def test_pulse_zeros_sit_at_the_hermite_roots(shape, sigma, roots):
    pulse = pulses.ECHOES[shape]
    for root in roots:
        assert abs(pulse(root * sigma)) < 1e-4
    assert abs(pulse(0.5 * roots[0] * sigma)) > 0.1
