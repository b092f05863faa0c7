"""The model bench's measurement, dice and tracking record against known answers."""

import numpy as np
import pytest

from amacorrelator import model, offset

from test_model import LSB, parameters
from test_offset import search_log

ZERO_V = -0.0480
HALF_V = -0.0488
STEPS_V = [0.0015, 0.0030, 0.0061, 0.0121, 0.0242, 0.0485]


def dac_log():
    lines = [f"dac 0 {ZERO_V}"] + [f"bit {bit} {ZERO_V + step}" for bit, step in enumerate(STEPS_V)]
    return "\n".join(lines + [f"half 0 {HALF_V}"])


def burst_log(frequencies):
    lines = []
    for frequency in frequencies:
        product = model.burst_product(frequency)
        lines += [f"burst {frequency:.6g} baseline 1e-13", f"burst {frequency:.6g} in_phase {product + 1e-13}",
                  f"burst {frequency:.6g} quadrature 1e-13"]
    return "\n".join(lines)


def peak_log():
    lines = ["point baseline 0 2e-13"]
    for delay in model.PEAK_DELAYS:
        lines.append(f"point fifth {delay}e-12 {2e-13 + 1e-12 * (1 - (delay / 40) ** 2)}")
    return "\n".join(lines)


def canned(tmp_path, threshold_log):
    """What run_decks would return from a bench whose answers are known."""
    outputs = {f"bursts{index}": burst_log(model.BURST_FREQUENCIES[index::3]) for index in range(3)}
    outputs.update({
        "peak": peak_log(),
        "pre_trim": "pre_trim_v = 0.0123",
        "dac": dac_log(),
        "threshold": threshold_log,
        "lowpass": "lowpass_dc_gain = 2.5",
        "noise": "noise_total_v = 2.1e-4",
    })
    runs = {}
    for name, output in outputs.items():
        folder = tmp_path / name
        folder.mkdir()
        runs[name] = (folder, output)
    frequencies = np.logspace(4, np.log10(3e8), 40)
    ratio = frequencies / 5.1e6
    response = 2.5 / (1 - ratio ** 2 + 1j * ratio / 0.59)
    np.savetxt(tmp_path / "lowpass" / "lowpass.txt", np.column_stack([frequencies, response.real, response.imag]))
    noise = np.logspace(2, np.log10(2e7), 40)
    np.savetxt(tmp_path / "noise" / "noise.txt", np.column_stack([noise, np.full(noise.size, 60e-9)]))
    return runs


# a comparator that trips 1.0 mV above ref, as the bisection deck reports it
THRESHOLD_LOG = search_log(1.0e-3)
THRESHOLD_MV = 1.0


def measured(tmp_path, monkeypatch, threshold_log=THRESHOLD_LOG):
    runs = canned(tmp_path, threshold_log)
    monkeypatch.setattr(model, "run_decks", lambda settings, decks: {name: runs[name] for name in decks})
    return model.measure({"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "seed": 1})


def test_measure_reads_each_deck_into_its_parameter(tmp_path, monkeypatch):
    print("feeding canned deck logs to the model's measurement")
    found = measured(tmp_path, monkeypatch)
    assert found.pre_trim_mv == pytest.approx(12.3)
    assert found.threshold_mv == pytest.approx(THRESHOLD_MV, abs=0.01)
    assert found.half_step_mv == pytest.approx((HALF_V - ZERO_V) * 1e3)
    assert found.dac_zero_mv == pytest.approx(ZERO_V * 1e3)
    assert found.dac_steps_mv == pytest.approx(np.array(STEPS_V) * 1e3)
    assert found.noise_total_mv == pytest.approx(0.21)
    assert found.lowpass_gain == pytest.approx(2.5)
    assert found.extra["corner_hz"] == pytest.approx(0.809 * 5.1e6, rel=0.03)
    assert found.extra["f0_hz"] == pytest.approx(5.1e6, rel=0.01)
    assert found.extra["q"] == pytest.approx(0.59, rel=0.01)
    assert np.allclose(found.gain, 1.0, atol=1e-6)


def test_measure_fails_on_a_missing_deck_figure(tmp_path, monkeypatch):
    print("dropping the pre-trim figure from its log")
    runs = canned(tmp_path, THRESHOLD_LOG)
    runs["pre_trim"] = (runs["pre_trim"][0], "pre_trim_v = nan")
    monkeypatch.setattr(model, "run_decks", lambda settings, decks: runs)
    with pytest.raises(model.ModelError):
        model.measure({"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "seed": 1})


def test_trim_is_judged_over_negative_offsets_too(monkeypatch):
    print("checking the pre-trim offsets that the trim row tries")
    tried = []
    original = model.table_output

    def spy(codes_mv, half_step_mv, template_mv):
        tried.append(codes_mv[model.MID])
        return original(codes_mv, half_step_mv, template_mv)

    monkeypatch.setattr(model, "table_output", spy)
    residuals = model.trim_residuals(parameters())
    assert residuals.size == len(tried) == 121
    assert min(tried) == pytest.approx(-model.TRIM_RANGE_MV) and max(tried) == pytest.approx(model.TRIM_RANGE_MV)
    assert model.TRIM_RANGE_MV == 30.0


def test_dice_spread_over_the_codes(tmp_path):
    print("writing 64 dice and reading their codes")
    path = model.write_dice(tmp_path / "dice.txt", 64, 1)
    rows = np.array([[float(field) for field in line.split()] for line in path.read_text().splitlines()
                     if not line.startswith("#")])
    codes = rows[:, 12]
    assert len(set(codes)) >= 15
    assert 26 <= codes.mean() <= 38
    assert np.sum((codes == 0) | (codes == 63)) <= 2

    # the half-LSB cell lowers out by half of bit 0's step on every die
    half, bit0 = rows[:, 8], rows[:, 2]
    assert np.all(half < 0)
    assert np.median(half / bit0) == pytest.approx(-0.5, abs=0.05)


def test_baseband_is_lowpass_gain_times_f_rep_times_the_correlation():
    print("checking the baseband of a flat channel")
    delays = np.array([-30e-12, 0.0, 20e-12])
    channel = parameters()
    ideal = model.correlation(channel, delays, sweep_ratio=model.OFFSET_FREQUENCY / model.F_REP)
    assert model.baseband(channel, delays) == pytest.approx(2.5 * model.F_REP * ideal, rel=1e-9)
    assert np.max(model.baseband(channel, delays)) > 0


def test_logger_step_and_resolution():
    print("checking the logger's delay step and range resolution")
    _, _, step = model.record(parameters(), seconds=0.08, noise_mv=0.0)
    assert step == pytest.approx(3.75e-12)
    assert model.resolution_m() == pytest.approx(0.5621e-3, rel=1e-3)


def test_record_with_an_offset_still_tracks():
    print("tracking a record that carries 5 mV of offset")
    error, ranges, _ = model.tracking_error(parameters(), seed=3, seconds=4.0, noise_mv=0.0, offset_mv=5.0)
    assert np.isnan(ranges).sum() == 0
    assert np.max(np.abs(error)) < 0.05e-3


def test_lost_sweeps_fail_past_the_allowance():
    print("checking the allowance for lost sweeps")
    ranges = np.ones(500)
    ranges[:model.LOST_SWEEPS] = np.nan
    assert model.lost_sweeps(ranges) == model.LOST_SWEEPS
    ranges[model.LOST_SWEEPS] = np.nan
    with pytest.raises(model.ModelError):
        model.lost_sweeps(ranges)
