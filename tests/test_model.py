"""Model of errors and noise against known answers."""

import numpy as np
import pytest

from amacorrelator import model, pulses

LSB = 1.52


def parameters(gain=1.0, steps=None, density=1e-9, **changes):
    """A channel with a flat conversion gain, an ideal lowpass and a binary DAC."""
    frequencies = np.array(model.BURST_FREQUENCIES)
    values = dict(
        frequencies=frequencies,
        gain=np.full(frequencies.size, gain, dtype=complex),
        lowpass_gain=2.5,
        lowpass_frequencies=np.array([0.0, 1e9]),
        lowpass_response=np.array([1.0, 1.0]),
        noise_density=(np.array([100.0, 1e6]), np.array([density, density])),
        pre_trim_mv=10.0,
        dac_zero_mv=-32 * LSB,
        dac_steps_mv=np.array(steps if steps is not None else LSB * 2 ** np.arange(6)),
        half_step_mv=-LSB / 2,
        threshold_mv=0.0,
        noise_total_mv=0.0,
    )
    values.update(changes)
    return model.Parameters(**values)


def test_flat_gain_gives_the_ideal_correlation():
    delays = np.array([-40e-12, 0.0, 25e-12])
    found = model.correlation(parameters(), delays)
    ideal = model.TEMPLATE_SOURCE * model.ECHO_SOURCE * pulses.ideal_correlation(delays)
    assert np.allclose(found, ideal, atol=1e-3 * ideal.max())


def test_correlation_peaks_at_zero_delay_and_scales_with_gain():
    grid = np.arange(-30, 30.5, 0.5) * 1e-12
    one = model.correlation(parameters(), grid)
    assert grid[np.argmax(one)] == pytest.approx(0.0, abs=0.6e-12)
    two = model.correlation(parameters(gain=2.0), grid)
    assert np.max(two) == pytest.approx(2 * np.max(one), rel=1e-6)


def test_inverted_gain_turns_the_peak_negative():
    grid = np.arange(-30, 30.5, 0.5) * 1e-12
    assert np.min(model.correlation(parameters(gain=-1.0), grid)) < -0.9 * np.max(
        model.correlation(parameters(), grid))


@pytest.mark.parametrize("gain", [0.8 - 0.3j, -0.2 + 0.6j])
def test_bursts_give_back_a_known_complex_gain(gain):
    frequency = 6.0e9
    shift = model.BURST_CENTRE

    def area(quadrature):
        frequencies, echo, template = model.spectra(
            lambda t: model.burst(t + shift, frequency, model.ECHO_SOURCE, quadrature),
            lambda t: model.burst(t + shift, frequency, model.TEMPLATE_SOURCE), step=0.5e-12, points=16384)
        return model.bilinear_area(frequencies, echo, template, np.full(frequencies.size, gain), [0.0])[0]

    found = model.gain_from_bursts(frequency, area(False), area(True))
    assert found.real == pytest.approx(gain.real, abs=0.01)
    assert found.imag == pytest.approx(gain.imag, abs=0.01)


def test_peak_refines_between_points():
    delays = np.array([-20.0, -10.0, 0.0, 10.0, 20.0])
    lag, top = model.peak(delays, 100 - (delays - 3.0) ** 2)
    assert lag == pytest.approx(3.0)
    assert top == pytest.approx(100.0)


def test_peak_at_the_end_of_a_sweep_fails():
    with pytest.raises(model.ModelError):
        model.peak([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])


def test_static_target_is_found_within_a_tenth_of_the_resolution(monkeypatch):
    monkeypatch.setattr(model, "TARGET_SWING", 0.0)
    resolution = model.C0 * model.SAMPLE_TIME * model.OFFSET_FREQUENCY / (2 * model.F_REP)
    samples, truth, step = model.record(parameters(), seconds=1.0, noise_mv=0.0)
    ranges = model.track(samples, step)
    assert truth == pytest.approx(np.full(truth.size, model.TARGET_RANGE))
    assert np.max(np.abs(ranges - model.TARGET_RANGE)) < 0.1 * resolution


def test_line_fit_narrows_the_spread_of_a_noisy_static_target(monkeypatch):
    monkeypatch.setattr(model, "TARGET_SWING", 0.0)
    samples, truth, step = model.record(parameters(), seconds=4.0, seed=4, noise_mv=0.005)
    spreads = {}
    for points in (1, 4):
        monkeypatch.setattr(model, "SLOPE_POINTS", points)
        ranges = model.track(samples, step)
        assert abs(np.nanmedian(ranges) - model.TARGET_RANGE) < 0.05e-3
        spreads[points] = np.nanstd(ranges)
    assert spreads[4] < 0.7 * spreads[1]


def test_slope_crossing_of_a_known_line():
    # falling through zero at sample 10.25 after a peak at sample 5
    values = np.concatenate([np.linspace(0, 1, 6), 1 - (np.arange(6, 20) - 5) / 5.25])
    assert model.slope_crossing(values, 1.0, (0, 8)) == pytest.approx(10.25)
    assert model.slope_crossing(values, 2.0, (0, 16), points=1) == pytest.approx(20.5)


def test_moving_target_is_tracked_with_its_sign():
    error, ranges, truth = model.tracking_error(parameters(), seed=3, seconds=4.0, noise_mv=0.0)
    moved = ranges - ranges.mean()
    assert np.corrcoef(moved, truth)[0, 1] > 0.99
    assert np.max(np.abs(error)) < 0.05e-3


def test_fwhm_of_a_gaussian():
    values = np.random.default_rng(5).normal(0.0, 1.0, 20000)
    assert model.fwhm(values) == pytest.approx(2.355, rel=0.08)
    assert model.fwhm(2 * values) == pytest.approx(4.71, rel=0.08)


def test_logger_noise_integrates_the_density():
    density = 50e-9
    found = parameters(density=density).logger_noise_mv(bandwidth=1e5)
    assert found == pytest.approx(density * np.sqrt(1e5 - 100) * 1e3, rel=1e-3)


def test_binary_dac_trims_every_offset_within_half_an_lsb():
    assert np.max(np.abs(model.trim_residuals(parameters()))) <= LSB / 2 + 1e-9


def test_bit_at_half_weight_leaves_offsets_untrimmed():
    steps = LSB * 2 ** np.arange(6)
    steps[4] /= 2
    assert np.max(np.abs(model.trim_residuals(parameters(steps=steps)))) > 3.0


def test_temperature_step_adds_the_drift():
    channel = parameters(drift_mv_per_k=0.05)
    assert model.offset_after_step(channel, 0.4, 40.0) == pytest.approx(2.4)
    assert model.offset_after_step(channel, 0.4, -40.0) == pytest.approx(-1.6)


@pytest.mark.parametrize("change", [
    {"gain": np.full(8, np.nan)},
    {"lowpass_gain": None},
    {"threshold_mv": float("inf")},
    {"dac_steps_mv": np.ones(5)},
    {"noise_density": (np.array([100.0]), np.array([1e-9]))},
])
def test_garbled_parameter_fails(change):
    with pytest.raises(model.ModelError):
        parameters(**change)


def test_missing_parameter_fails():
    values = dict(frequencies=np.array(model.BURST_FREQUENCIES))
    with pytest.raises(TypeError, match="missing"):
        model.Parameters(**values)


BURSTS = """burst 6e+09 baseline 1e-15
burst 6e+09 in_phase {in_phase}
burst 6e+09 quadrature 1e-15
"""


def test_bursts_parse_to_gain_less_baseline():
    product = model.burst_product(6e9)
    frequencies, gains = model.parse_bursts(BURSTS.format(in_phase=1e-15 + 2 * product))
    assert frequencies.tolist() == [6e9]
    assert gains[0] == pytest.approx(2.0 + 0j)


@pytest.mark.parametrize("text", [
    BURSTS.format(in_phase=1e-15).replace("burst 6e+09 quadrature 1e-15\n", ""),
    BURSTS.format(in_phase="nan_value"),
    BURSTS.format(in_phase=1e-15) + "burst 6e+09 baseline 2e-15\n",
])
def test_incomplete_or_garbled_bursts_fail(text):
    with pytest.raises(model.ModelError):
        model.parse_bursts(text)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_columns(tmp_path / "lowpass.txt", 3)
    (tmp_path / "noise.txt").write_text("1 2\nthree 4\n")
    with pytest.raises(model.ModelError):
        model.read_columns(tmp_path / "noise.txt", 2)


def test_lowpass_corner_of_a_single_pole():
    frequencies = np.logspace(4, 8.5, 200)
    response = 1 / (1 + 1j * frequencies / 5e6)
    assert model.lowpass_corner(frequencies, response) == pytest.approx(5e6, rel=0.02)


@pytest.mark.parametrize("f0, q", [(5.1e6, 0.59), (2.55e6, 0.59), (5.1e6, 1.18)])
def test_lowpass_pole_of_a_known_second_order_section(f0, q):
    frequencies = np.logspace(4, 8.5, 200)
    x = frequencies / f0
    response = 1 / (1 - x ** 2 + 1j * x / q)
    assert model.lowpass_pole(frequencies, response) == pytest.approx((f0, q), rel=0.01)
    # a Q of 0.59 puts the -3 dB point at 0.78 f0
    if q == 0.59:
        assert model.lowpass_corner(frequencies, response) == pytest.approx(0.809 * f0, rel=0.02)


@pytest.mark.parametrize("response", [
    np.array([1.0, 1.0, 1.0, 1.0]),
    np.array([1.0, 1.0 + 0.1j, np.nan, 0.5]),
    1 / (1 + 1j * np.array([1e4, 1e5, 1e6, 2e6]) / 5e6) ** -1,
])
def test_lowpass_pole_of_a_flat_garbled_or_rising_response_fails(response):
    with pytest.raises(model.ModelError):
        model.lowpass_pole(np.array([1e4, 1e5, 1e6, 2e6]), response)


def test_dice_carry_the_noise_free_code(tmp_path):
    path = model.write_dice(tmp_path / "dice.txt", count=60, seed=2)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 60 and all(len(row) == 14 for row in rows)
    for row in rows:
        base, *rest = map(float, row[1:11])
        steps, half, threshold = rest[:6], rest[6], rest[7]
        low, code, high = map(int, row[11:])
        assert low <= code <= high
        table = model.step_table(base, steps)
        assert model.binary_search(model.table_output(table, half, 0.0), threshold)[0] == code


def test_expected_codes_widen_only_with_noise():
    steps = LSB * 2 ** np.arange(6)
    base = -32 * LSB + 10.0
    assert model.expected_codes(base, steps, -LSB / 2, 0.0, 0.0) == (25, 25, 25)
    low, code, high = model.expected_codes(base, steps, -LSB / 2, 0.0, 0.3)
    assert code == 25 and low <= 24 and high >= 25
    assert model.expected_codes(base, steps, -LSB / 2, 0.0, 0.02) == (25, 25, 25)
    assert model.expected_codes(base, steps, -LSB / 2, 0.0, 0.05) == (25, 25, 26)
