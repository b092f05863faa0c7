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


def canned_decks(pre_v, trip_s, noise_v=0):
    answers = {
        "pre_trim": f"pre_trim_v = {pre_v}\n",
        "dac": dac_log(zero=-32 * LSB, half=-LSB / 2),
        "noise": f"noise_v = {noise_v}\n",
        "threshold": f"trip_s = {trip_s}\n",
    }
    return lambda deck, folder, name: answers[name]


def test_calibrate_searches_what_the_decks_measured(tmp_path, monkeypatch):
    # +10 mV with an ideal DAC ends on code 25, as the search alone does
    fall = offset.CLOCK_FALLS + 30 * offset.CLOCK_PERIOD
    monkeypatch.setattr(kit, "run", canned_decks(0.010, fall + 2e-9))
    settings = {"header": tmp_path / "h", "netlist": tmp_path / "n", "folder": tmp_path, "seed": 3, "corner": "tt"}
    found = offset.calibrate(settings)
    assert found["code"] == 25
    assert found["residual_mv"] == pytest.approx(10.0 - 7 * LSB * 1e3, abs=1e-6)
    assert found["pre"] == pytest.approx(0.010)
    assert found["threshold"] == pytest.approx(0.0246e-3, abs=1e-6)

    # the opposite offset ends on the mirrored code
    monkeypatch.setattr(kit, "run", canned_decks(-0.010, fall + 2e-9))
    found = offset.calibrate(settings)
    assert found["code"] == 39
    assert found["residual_mv"] == pytest.approx(-10.0 + 7 * LSB * 1e3, abs=1e-6)


def test_calibrate_without_a_threshold_fails(tmp_path, monkeypatch):
    answers = canned_decks(0.010, 1e-6)
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: "" if name == "threshold" else answers(deck, folder, name))
    settings = {"header": tmp_path / "h", "netlist": tmp_path / "n", "folder": tmp_path, "seed": 3, "corner": "tt"}
    with pytest.raises(kit.SimulationError):
        offset.calibrate(settings)


def test_calibrate_draws_the_measured_noise_once_a_decision(tmp_path, monkeypatch):
    fall = offset.CLOCK_FALLS + 30 * offset.CLOCK_PERIOD
    settings = {"header": tmp_path / "h", "netlist": tmp_path / "n", "folder": tmp_path, "seed": 5, "corner": "tt"}
    monkeypatch.setattr(kit, "run", canned_decks(0.010, fall + 2e-9))
    quiet = offset.calibrate(settings)["decisions"]
    monkeypatch.setattr(kit, "run", canned_decks(0.010, fall + 2e-9, noise_v=0.3e-3))
    noisy = offset.calibrate(settings)["decisions"]
    draws = np.random.default_rng(5).normal(0.0, 0.3, size=len(noisy))
    assert noisy[0][0] == quiet[0][0]
    assert noisy[0][1] - quiet[0][1] == pytest.approx(draws[0], abs=1e-9)
