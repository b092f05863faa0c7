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


# decisions of the threshold deck at tt on nominal devices
SEARCH_LOG = """Circuit: comparator threshold
decision 0 trial_v 0 cmp_share 2.94379E-08
decision 1 trial_v 0.0015 cmp_share 1
decision 2 trial_v 0.00075 cmp_share 1
decision 3 trial_v 0.000375 cmp_share 1
decision 4 trial_v 0.0001875 cmp_share 1
decision 5 trial_v 9.375E-05 cmp_share 1
decision 6 trial_v 4.6875E-05 cmp_share 1
decision 7 trial_v 2.34375E-05 cmp_share 2.94379E-08
decision 8 trial_v 3.51563E-05 cmp_share 1
"""


def search_log(threshold):
    low, high = offset.SEARCH_LOW, offset.SEARCH_HIGH
    lines = ["ngspice banner"]
    for index in range(offset.SEARCH_DECISIONS):
        trial = (low + high) / 2
        share = 1.0 if trial > threshold else 3e-8
        lines.append(f"decision {index} trial_v {trial:g} cmp_share {share:g}")
        if share > 0.5:
            high = trial
        else:
            low = trial
    return "\n".join(lines) + "\n"


def test_threshold_from_canned_search():
    # the last trials bracket 23.4 and 35.2 uV
    assert offset.threshold_from_search(SEARCH_LOG) == pytest.approx(29.297e-6, abs=0.01e-6)


@pytest.mark.parametrize("threshold", [0.41e-3, -0.41e-3, 1.37e-3, -2.9e-3])
def test_threshold_search_finds_a_known_threshold(threshold):
    found = offset.threshold_from_search(search_log(threshold))
    assert found == pytest.approx(threshold, abs=6e-6)


def test_threshold_search_resolves_20_microvolts():
    assert offset.threshold_from_search(search_log(0.02e-3)) != pytest.approx(
        offset.threshold_from_search(search_log(0.04e-3)), abs=10e-6)


def swap_decisions(text):
    return text.replace("cmp_share 1\n", "cmp_share x\n").replace("cmp_share 2.94379E-08", "cmp_share 1").replace(
        "cmp_share x", "cmp_share 2.94379E-08")


@pytest.mark.parametrize("text", [
    "",
    swap_decisions(SEARCH_LOG),
    SEARCH_LOG.replace("decision 4 trial_v 0.0001875 cmp_share 1\n", ""),
    SEARCH_LOG.replace("decision 8", "decision 9"),
    SEARCH_LOG.replace("trial_v 0.000375", "trial_v -0.000375"),
    SEARCH_LOG.replace("cmp_share 2.94379E-08\ndecision 8", "cmp_share 0.55\ndecision 8"),
    SEARCH_LOG.replace("trial_v 9.375E-05 cmp_share 1", "trial_v 9.375E-05 cmp_share nan"),
    SEARCH_LOG.replace("trial_v 0.00075", "trial_v 0.0007.5"),
    SEARCH_LOG.replace("decision 6 trial_v 4.6875E-05 cmp_share 1", "decision 6 trial_v 4.6875E-05"),
    SEARCH_LOG + "decision 9 trial_v 2.92969E-05 cmp_share 1\n",
])
def test_threshold_search_with_a_missing_swapped_or_garbled_decision_fails(text):
    with pytest.raises(kit.SimulationError):
        offset.threshold_from_search(text)


@pytest.mark.parametrize("threshold", [3.2e-3, -3.2e-3])
def test_threshold_outside_the_searched_range_fails(threshold):
    with pytest.raises(kit.SimulationError):
        offset.threshold_from_search(search_log(threshold))


def test_threshold_deck_reads_each_trial_after_two_decisions():
    stops = [line for line in offset.THRESHOLD.splitlines() if line.startswith("stop when time")]
    assert stops[0] == "stop when time = 107.5n"
    assert stops[-1] == f"stop when time = {107.5 + 100 * (offset.SEARCH_DECISIONS - 1):g}n"
    assert offset.THRESHOLD.count("resume") == offset.SEARCH_DECISIONS - 1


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


def canned_decks(pre_v, threshold_log, noise_v=0):
    answers = {
        "pre_trim": f"pre_trim_v = {pre_v}\n",
        "dac": dac_log(zero=-32 * LSB, half=-LSB / 2),
        "noise": f"noise_v = {noise_v}\n",
        "threshold": threshold_log,
    }
    return lambda deck, folder, name: answers[name]


def test_calibrate_searches_what_the_decks_measured(tmp_path, monkeypatch):
    # +10 mV with an ideal DAC ends on code 25, as the search alone does
    monkeypatch.setattr(kit, "run", canned_decks(0.010, SEARCH_LOG))
    settings = {"header": tmp_path / "h", "netlist": tmp_path / "n", "folder": tmp_path, "seed": 3, "corner": "tt"}
    found = offset.calibrate(settings)
    assert found["code"] == 25
    assert found["residual_mv"] == pytest.approx(10.0 - 7 * LSB * 1e3, abs=1e-6)
    assert found["pre"] == pytest.approx(0.010)
    assert found["threshold"] == pytest.approx(0.0293e-3, abs=1e-6)

    # the opposite offset ends on the mirrored code
    monkeypatch.setattr(kit, "run", canned_decks(-0.010, SEARCH_LOG))
    found = offset.calibrate(settings)
    assert found["code"] == 39
    assert found["residual_mv"] == pytest.approx(-10.0 + 7 * LSB * 1e3, abs=1e-6)


def test_calibrate_without_a_threshold_fails(tmp_path, monkeypatch):
    answers = canned_decks(0.010, SEARCH_LOG)
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: "" if name == "threshold" else answers(deck, folder, name))
    settings = {"header": tmp_path / "h", "netlist": tmp_path / "n", "folder": tmp_path, "seed": 3, "corner": "tt"}
    with pytest.raises(kit.SimulationError):
        offset.calibrate(settings)


def test_calibrate_draws_the_measured_noise_once_a_decision(tmp_path, monkeypatch):
    settings = {"header": tmp_path / "h", "netlist": tmp_path / "n", "folder": tmp_path, "seed": 5, "corner": "tt"}
    monkeypatch.setattr(kit, "run", canned_decks(0.010, SEARCH_LOG))
    quiet = offset.calibrate(settings)["decisions"]
    monkeypatch.setattr(kit, "run", canned_decks(0.010, SEARCH_LOG, noise_v=0.3e-3))
    noisy = offset.calibrate(settings)["decisions"]
    draws = np.random.default_rng(5).normal(0.0, 0.3, size=len(noisy))
    assert noisy[0][0] == quiet[0][0]
    assert noisy[0][1] - quiet[0][1] == pytest.approx(draws[0], abs=1e-9)
