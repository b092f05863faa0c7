"""Offset command helpers on known inputs."""

import numpy as np
import pytest

from amacorrelator import kit, offset, template

LSB = 1.52e-3


def dac_log(zero=-0.05, lsb=LSB, half=-0.76e-3):
    lines = [f"dac 0 {zero:.6e}"]
    lines += [f"bit {bit} {zero + (1 << bit) * lsb:.6e}" for bit in range(6)]
    lines.append(f"half 0 {zero + half:.6e}")
    return "\n".join(["ngspice banner"] + lines)


def test_dac_table_rebuilds_every_code_from_bit_steps():
    zero, bits, half = offset.parse_dac(dac_log())
    table, steps = offset.dac_table(zero, bits)
    assert steps == pytest.approx([LSB * (1 << bit) for bit in range(6)])
    assert table == pytest.approx(-0.05 + np.arange(64) * LSB)
    assert half - zero == pytest.approx(-0.76e-3)


def test_dac_table_keeps_a_bit_error():
    zero, bits, _ = offset.parse_dac(dac_log())
    bits[4] += 0.5 * LSB
    table, _ = offset.dac_table(zero, bits)
    assert table[16] - table[15] == pytest.approx(1.5 * LSB)
    assert table[48] - table[32] == pytest.approx(16.5 * LSB)


@pytest.mark.parametrize("text", [
    "",
    dac_log().replace("bit 5", "bit 6"),
    dac_log().replace("half 0", "halves 0"),
    dac_log().replace("dac 0 ", "dac 0 0 "),
    dac_log().replace("bit 3 ", "bit three "),
])
def test_dac_log_with_a_missing_or_garbled_point_fails(text):
    with pytest.raises(kit.SimulationError):
        offset.parse_dac(text)


def test_threshold_from_trip_time():
    # the ramp crosses 0.6 V at 1.525 us; a trip just after the fall at 1.5375 us means +0.003 mV
    fall = offset.CLOCK_FALLS + 30 * offset.CLOCK_PERIOD
    expected = 0.597 + 0.006 * fall / 3.05e-6 - 0.6
    assert offset.threshold_from_trip(fall + 2e-9) == pytest.approx(expected)
    assert offset.threshold_from_trip(fall + 2e-9) == pytest.approx(0.0, abs=1e-4)
    later = offset.threshold_from_trip(fall + offset.CLOCK_PERIOD + 2e-9)
    assert later - offset.threshold_from_trip(fall + 2e-9) == pytest.approx(0.006 * 50e-9 / 3.05e-6)


@pytest.mark.parametrize("trip", [10e-9, offset.CLOCK_FALLS + 2e-9])
def test_trip_at_or_before_first_decision_fails(trip):
    with pytest.raises(kit.SimulationError):
        offset.threshold_from_trip(trip)


def test_missing_figure_fails():
    with pytest.raises(kit.SimulationError):
        offset.value("pre_trim_v = 1e-3\n", "noise_v")
    assert offset.value("pre_trim_v = 1e-3\n", "pre_trim_v") == pytest.approx(1e-3)


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(kit.SimulationError):
        offset.environment()


def test_template_source_peaks_at_twice_178_mv_and_repeats():
    points = template.points()
    values = np.array([value for _, value in points])
    times = np.array([time for time, _ in points])
    assert np.max(np.abs(values)) == pytest.approx(2 * 0.17783, rel=0.01)
    assert times[-1] == pytest.approx(50e-9)
    assert values[0] == values[-1] == 0.0
    assert np.all(np.diff(times) > 0)
    lines = template.source_lines()
    assert lines[-2].endswith("r=0")
    assert lines[-1] == "Rtmpl tmpl_source tmpl 50"
