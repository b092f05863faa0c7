"""Correlation-sweep measurements."""

import numpy as np

from . import pulses


class MeasurementError(ValueError):
    pass


def _clean(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise MeasurementError(f"{name} needs at least three points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not a number")
    return array


def match(delays, measured, echo="fifth", max_lag=20e-12, lag_step=0.5e-12):
    """Best cosine similarity with the ideal correlation over lags within max_lag, the lag that gives
    it, and the largest point error against the ideal scaled to the sweep at that lag, as a share of
    the scaled ideal's peak."""
    delays = _clean(delays, "delays")
    measured = _clean(measured, "measured sweep")
    if delays.size != measured.size:
        raise MeasurementError(f"{delays.size} delays but {measured.size} measured points")
    if np.any(np.diff(delays) <= 0):
        raise MeasurementError("delays must rise")
    norm = np.linalg.norm(measured)
    if norm == 0:
        raise MeasurementError("measured sweep is all zero")
    best, best_lag, best_ideal = -np.inf, 0.0, None
    for lag in np.arange(-max_lag, max_lag + lag_step / 2, lag_step):
        ideal = pulses.ideal_correlation(delays + lag, echo)
        score = float(np.dot(measured, ideal) / (norm * np.linalg.norm(ideal)))
        if score > best:
            best, best_lag, best_ideal = score, float(lag), ideal
    scaled = best_ideal * np.dot(measured, best_ideal) / np.dot(best_ideal, best_ideal)
    point_error = float(np.max(np.abs(measured - scaled)) / np.max(np.abs(scaled)))
    return best, best_lag, point_error


def fidelity(delays, measured, echo="fifth", max_lag=20e-12, lag_step=0.5e-12):
    """Largest cosine similarity of a measured sweep with the ideal correlation over lags within max_lag."""
    return match(delays, measured, echo, max_lag, lag_step)[0]


def integral(times, values, centre, window=3e-9):
    """Trapezoidal integral of a waveform over a window around centre."""
    times = _clean(times, "times")
    values = _clean(values, "values")
    if times.size != values.size:
        raise MeasurementError("times and values differ in length")
    inside = (times >= centre - window / 2) & (times <= centre + window / 2)
    if inside.sum() < 3:
        raise MeasurementError("the window holds fewer than three samples")
    if times[0] > centre - window / 2 or times[-1] < centre + window / 2:
        raise MeasurementError("the waveform does not cover the window")
    return float(np.trapezoid(values[inside], times[inside]))


def worst(values, bound="max"):
    """The worst of several figures: the largest against a max bound, the smallest against a min bound."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError("no finite figures to choose from")
    if bound == "max":
        return float(array.max())
    if bound == "min":
        return float(array.min())
    raise MeasurementError(f"unknown bound {bound!r}")
