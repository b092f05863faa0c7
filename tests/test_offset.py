"""Offset command helpers on known inputs."""

import re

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


def joint_run(answers):
    """Stand-in for kit.run that answers a joint run's master deck with each sourced deck's text."""
    def run(deck, folder, name):
        parts = []
        for line in deck.splitlines():
            if line.startswith("source "):
                deck_name = line.split()[1].removesuffix(".sp")
                parts += [f"deck {deck_name}", answers[deck_name]]
        return "\n".join(parts + ["deck end", ""])
    return run


def canned_decks(pre_v, threshold_log, noise_v=0):
    return joint_run({
        "pre_trim": f"pre_trim_v = {pre_v}\n",
        "dac": dac_log(zero=-32 * LSB, half=-LSB / 2),
        "noise": f"noise_v = {noise_v}\n",
        "threshold": threshold_log,
    })


def settings_in(folder, seed=3):
    return {"header": folder / "h", "netlist": folder / "n", "folder": folder, "seed": seed, "corner": "tt"}


def test_calibrate_searches_what_the_decks_measured(tmp_path, monkeypatch):
    # +10 mV with an ideal DAC ends on code 25, as the search alone does
    monkeypatch.setattr(kit, "run", canned_decks(0.010, SEARCH_LOG))
    found = offset.calibrate(settings_in(tmp_path))
    assert found["code"] == 25
    assert found["residual_mv"] == pytest.approx(10.0 - 7 * LSB * 1e3, abs=1e-6)
    assert found["pre"] == pytest.approx(0.010)
    assert found["threshold"] == pytest.approx(0.0293e-3, abs=1e-6)

    # the opposite offset ends on the mirrored code
    monkeypatch.setattr(kit, "run", canned_decks(-0.010, SEARCH_LOG))
    found = offset.calibrate(settings_in(tmp_path))
    assert found["code"] == 39
    assert found["residual_mv"] == pytest.approx(-10.0 + 7 * LSB * 1e3, abs=1e-6)


def test_calibrate_runs_every_deck_in_one_process_with_the_signoff_files(tmp_path, monkeypatch):
    runs = []
    answer = canned_decks(0.010, SEARCH_LOG)
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: runs.append(deck) or answer(deck, folder, name))
    offset.calibrate(settings_in(tmp_path))
    assert len(runs) == 1
    assert [line.split()[1] for line in runs[0].splitlines() if line.startswith("source ")] == [
        "pre_trim.sp", "dac.sp", "noise.sp", "threshold.sp"]
    for name in ("pre_trim", "dac", "noise", "threshold"):
        text = (tmp_path / f"{name}.sp").read_text()
        assert f".include {tmp_path / 'h'}" in text and f".include {tmp_path / 'n'}" in text
        assert text.rstrip().endswith(".end")
    assert offset.THRESHOLD in (tmp_path / "threshold.sp").read_text()

    # the template runs in the pre-trim read alone, the echo is quiet in every read
    texts = {name: (tmp_path / f"{name}.sp").read_text() for name in ("pre_trim", "dac", "noise", "threshold")}
    assert "template.inc" in texts["pre_trim"] and "Rrf rf 0 50" in texts["pre_trim"]
    assert "template.inc" not in texts["dac"] and "Rtmpl tmpl 0 50" in texts["dac"]
    assert "template.inc" not in texts["noise"] and "Vrf rf_source 0 dc 0 ac 1" in texts["noise"]
    assert all("fixture.inc" in texts[name] for name in ("pre_trim", "noise"))
    assert "channel.spice" in texts["dac"]


def test_calibrate_without_a_threshold_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "run", joint_run({
        "pre_trim": "pre_trim_v = 0.01\n", "dac": dac_log(), "noise": "noise_v = 0\n", "threshold": ""}))
    with pytest.raises(kit.SimulationError):
        offset.calibrate(settings_in(tmp_path))


def test_calibrate_reads_each_figure_from_its_own_deck(tmp_path, monkeypatch):
    # a pre-trim offset printed by the noise deck alone must not be taken
    monkeypatch.setattr(kit, "run", joint_run({
        "pre_trim": "", "dac": dac_log(), "noise": "noise_v = 0\npre_trim_v = 0.01\n",
        "threshold": SEARCH_LOG}))
    with pytest.raises(kit.SimulationError):
        offset.calibrate(settings_in(tmp_path))


@pytest.mark.parametrize("output", [
    "deck pre_trim\npre_trim_v = 1\ndeck dac\n",
    "deck pre_trim\npre_trim_v = 1\ndeck end\n",
    "",
])
def test_joint_run_that_stopped_early_fails(output):
    with pytest.raises(kit.SimulationError):
        offset.sections(output, ["pre_trim", "dac"])


def test_calibrate_draws_the_measured_noise_once_a_decision(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "run", canned_decks(0.010, SEARCH_LOG))
    quiet = offset.calibrate(settings_in(tmp_path, seed=5))["decisions"]
    monkeypatch.setattr(kit, "run", canned_decks(0.010, SEARCH_LOG, noise_v=0.3e-3))
    noisy = offset.calibrate(settings_in(tmp_path, seed=5))["decisions"]
    draws = np.random.default_rng(5).normal(0.0, 0.3, size=len(noisy))
    assert noisy[0][0] == quiet[0][0]
    assert noisy[0][1] - quiet[0][1] == pytest.approx(draws[0], abs=1e-9)


def test_dac_deck_reads_each_setting_at_the_end_of_its_own_window():
    text = offset.dac_steps_deck()
    ends = np.cumsum([window for _, _, window in offset.DAC_SETTINGS])
    reads = [line.split() for line in text.splitlines() if line.startswith("meas tran level_")]
    assert [word[5] for word in reads] == [f"from={end - offset.DAC_READ_NS}n" for end in ends]
    assert [word[6] for word in reads] == [f"to={end}n" for end in ends]

    # each source is high through its own window alone
    for index, (_, source, _) in enumerate(offset.DAC_SETTINGS):
        if source is None:
            continue
        line = next(line for line in text.splitlines() if line.startswith(f"V{source} "))
        points = line[line.index("(") + 1:line.rindex(")")].split()
        high = [float(time.rstrip("n")) for time, level in zip(points[::2], points[1::2]) if level == "{vddd}"]
        assert min(high) == ends[index] - offset.DAC_SETTINGS[index][2] + 1
        assert max(high) == ends[index]


def test_weight_errors_of_a_binary_dac_are_zero():
    errors, lsb = offset.weight_errors([LSB * (1 << bit) for bit in range(6)])
    assert errors == pytest.approx(np.zeros(6), abs=1e-12)
    assert lsb == pytest.approx(LSB)


@pytest.mark.parametrize("first, second", [(3, 4), (4, 3)])
def test_weight_errors_show_two_crossed_code_lines(first, second):
    steps = [LSB * (1 << bit) for bit in range(6)]
    steps[first], steps[second] = steps[second], steps[first]
    errors, _ = offset.weight_errors(steps)
    expected = np.zeros(6)
    expected[first] = (1 << second) - (1 << first)
    expected[second] = (1 << first) - (1 << second)
    assert errors == pytest.approx(expected)


def test_weight_errors_of_a_half_weight_bit():
    steps = [LSB * (1 << bit) for bit in range(6)]
    steps[4] /= 2
    errors, lsb = offset.weight_errors(steps)
    assert lsb == pytest.approx(LSB * 55 / 63)
    assert errors[4] == pytest.approx(8 * 63 / 55 - 16)
    assert errors[5] == pytest.approx(32 * 63 / 55 - 32)


@pytest.mark.parametrize("steps", [[LSB] * 5, [LSB, 2 * LSB, np.nan, 8 * LSB, 16 * LSB, 32 * LSB],
                                   [-LSB * (1 << bit) for bit in range(6)], [0.0] * 6])
def test_weight_errors_of_missing_garbled_or_reversed_steps_fail(steps):
    with pytest.raises(kit.SimulationError):
        offset.weight_errors(steps)


def test_trim_yield_counts_offsets_beyond_the_span():
    found = offset.trim_yield([-3.0, 1.0, -1.0, 3.0], 2.0)
    assert found["sigma_mv"] == pytest.approx(np.sqrt(20 / 3))
    assert found["mean_mv"] == pytest.approx(0.0)
    assert found["span_sigma"] == pytest.approx(2.0 / np.sqrt(20 / 3))
    assert found["out_of_range"] == 2
    assert found["worst_mv"] == pytest.approx(3.0)

    # a negative offset beyond the span counts as one out of range, in either order
    for values in ([-5.0, 0.0, 1.0], [1.0, 0.0, -5.0]):
        found = offset.trim_yield(values, 4.0)
        assert found["out_of_range"] == 1
        assert found["worst_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("values, span", [([1.0], 2.0), ([1.0, np.nan], 2.0), ([1.0, 2.0], 0.0), ([], 2.0)])
def test_trim_yield_of_too_few_or_garbled_figures_fails(values, span):
    with pytest.raises(kit.SimulationError):
        offset.trim_yield(values, span)


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_yield_report_tables_each_corner(tmp_path):
    pre = write_values(tmp_path / "pre.csv", [("pre_trim_yield", f"slow sample {index + 1}", value)
                                              for index, value in enumerate([-3.0, 1.0, -1.0, 3.0])]
                       + [("pre_trim_yield", "fast sample 1", 10.0), ("pre_trim_yield", "fast sample 2", -10.0)])
    span = write_values(tmp_path / "span.csv", [("trim_span_yield", "slow", 2.0), ("trim_span_yield", "fast", 20.0),
                                                ("dac_weight_error", "slow", 0.01)])
    table = offset.yield_report([pre], [span]).splitlines()
    assert table[2].split("|")[1:-1] == [" slow ", " 4 ", " 0.00 ", " 2.58 ", " 3.00 ", " 2.00 ", " 0.77 ", " 2 "]
    assert table[3].split("|")[1:-1] == [" fast ", " 2 ", " 0.00 ", " 14.14 ", " 10.00 ", " 20.00 ", " 1.41 ", " 0 "]


def test_yield_report_without_a_span_or_with_a_garbled_value_fails(tmp_path):
    pre = write_values(tmp_path / "pre.csv", [("pre_trim_yield", "slow sample 1", 1.0),
                                              ("pre_trim_yield", "slow sample 2", 2.0)])
    fast_span = write_values(tmp_path / "fast.csv", [("trim_span_yield", "fast", 20.0)])
    with pytest.raises(kit.SimulationError):
        offset.yield_report([pre], [fast_span])
    garbled = write_values(tmp_path / "garbled.csv", [("pre_trim_yield", "slow sample 1", "x1.0")])
    slow_span = write_values(tmp_path / "slow.csv", [("trim_span_yield", "slow", 20.0)])
    with pytest.raises(kit.SimulationError):
        offset.yield_report([garbled], [slow_span])
    with pytest.raises(kit.SimulationError):
        offset.yield_report([slow_span], [slow_span])

    # a corner whose run failed leaves an empty file, which must not drop out of the table
    empty = write_values(tmp_path / "empty.csv", [])
    with pytest.raises(kit.SimulationError):
        offset.yield_report([pre, empty], [slow_span])


def test_yield_needs_a_span():
    with pytest.raises(SystemExit):
        offset.main(["--yield", "pre.csv"])


def test_threshold_search_keeps_its_vectors_where_every_plot_sees_them():
    print("checking that the bisection defines its vectors in the const plot")
    lines = offset.THRESHOLD.splitlines()
    assert lines.index("setplot const") < min(index for index, line in enumerate(lines) if line.startswith("let "))


# Stand-in circuits for the decks' own analyses, run in ngspice
# Each replaces the channel with a few sources or resistors whose answer is known, so a changed
# sign, window, band or level in a deck moves its figure.

STUB_HEADER = ".param vdd=3.3 vddd=1.2\n"


def stub_settings(folder, circuit):
    (folder / "stub_header.spice").write_text(STUB_HEADER)
    (folder / "stub_netlist.spice").write_text(circuit)
    return {"header": folder / "stub_header.spice", "netlist": folder / "stub_netlist.spice",
            "folder": folder, "seed": 1, "corner": "tt"}


# out sits 5 mV above ref from 50 ns on, and 100 mV below it before 45 ns
PRE_TRIM_STUB = """Vref ref 0 0.6
Vout out 0 pwl(0 0.5 45n 0.5 46n 0.605 200n 0.605)
"""


def test_pre_trim_deck_reads_out_less_ref_after_settling(tmp_path):
    settings = stub_settings(tmp_path, PRE_TRIM_STUB)
    output = kit.run(offset.deck("pre-trim stub", settings, offset.PRE_TRIM), tmp_path, "pre_trim")
    assert offset.value(output, "pre_trim_v") == pytest.approx(5e-3, abs=2e-6)


def test_pre_trim_deck_averages_a_whole_template_period():
    window = re.search(r"meas tran pre_trim avg offset from=(\d+)n to=(\d+)n", offset.PRE_TRIM)
    start, end = int(window.group(1)), int(window.group(2))
    assert end - start == 50
    assert start >= 50


# 1 kohm between out and ref: 4kTR over 1 kHz to 20 MHz gives 18.2 uV at 27 C
NOISE_STUB = """Vref ref 0 0.6
Rout out ref 1k
Rrf_load rf 0 50
"""


def test_noise_deck_integrates_from_1_khz_to_20_mhz(tmp_path):
    settings = stub_settings(tmp_path, NOISE_STUB)
    output = kit.run(offset.deck("noise stub", settings, offset.NOISE), tmp_path, "noise")
    expected = np.sqrt(4 * 1.380649e-23 * 300.15 * 1e3 * (20e6 - 1e3))
    assert offset.value(output, "noise_v") == pytest.approx(expected, rel=0.02)


def comparator_stub(threshold):
    """A clocked comparator that decides on inp - ref against a known threshold."""
    return f""".subckt comparator inp ref clk cmp vddd vcc gnd
Bdecide cmp gnd v = v(vddd) * (v(inp) - v(ref) > {threshold} ? 1 : 0)
.ends comparator
"""


@pytest.mark.parametrize("threshold", [0.73e-3, -1.21e-3])
def test_threshold_deck_bisects_against_ref_at_0v6(tmp_path, threshold):
    settings = stub_settings(tmp_path, comparator_stub(threshold))
    output = kit.run(offset.deck("threshold stub", settings, offset.THRESHOLD), tmp_path, "threshold")
    step = (offset.SEARCH_HIGH - offset.SEARCH_LOW) / 2 ** offset.SEARCH_DECISIONS
    assert offset.threshold_from_search(output) == pytest.approx(threshold, abs=step)


@pytest.mark.parametrize("threshold", [1.37e-3, -1.37e-3, 0.9e-3, -0.6e-3])
def test_calibrate_compares_against_the_measured_threshold(tmp_path, monkeypatch, threshold):
    # the held code is the largest whose trial level does not exceed the threshold
    monkeypatch.setattr(kit, "run", canned_decks(0.010, search_log(threshold)))
    found = offset.calibrate(settings_in(tmp_path))
    trial_mv = lambda code: (code - 32) * LSB * 1e3 + 10.0 - LSB / 2 * 1e3
    measured_mv = offset.threshold_from_search(search_log(threshold)) * 1e3
    assert trial_mv(found["code"]) <= measured_mv < trial_mv(found["code"] + 1)


def run_offset_main(tmp_path, monkeypatch, capsys, pre_v, arguments=None, dac=None):
    monkeypatch.setattr(kit, "run", canned_decks(pre_v, SEARCH_LOG) if dac is None else lambda deck, folder, name: dac)
    monkeypatch.setattr(offset, "environment", lambda: settings_in(tmp_path))
    assert offset.main(arguments or []) == 0
    return kit.values(capsys.readouterr().out)


@pytest.mark.parametrize("pre_v, code, residual_mv", [(-0.010, 39, -10.0 + 7 * LSB * 1e3),
                                                      (0.010, 25, 10.0 - 7 * LSB * 1e3)])
def test_main_prints_magnitudes_of_offsets_of_either_sign(tmp_path, monkeypatch, capsys, pre_v, code, residual_mv):
    # +-10 mV ends 7 LSB from mid-scale with the rest of the offset left, of the opposite sign
    figures = run_offset_main(tmp_path, monkeypatch, capsys, pre_v)
    assert figures["pre_trim_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["residual_mv"] == pytest.approx(abs(residual_mv), abs=1e-3)
    assert figures["code"] == code
    assert figures["span_mv"] == pytest.approx(63 * LSB * 1e3 / 2, abs=1e-3)


def test_weights_main_prints_the_magnitude_of_a_short_bit(tmp_path, monkeypatch, capsys):
    # bit 4 a quarter LSB short of its weight
    zero, bits, half = offset.parse_dac(dac_log())
    text = dac_log().replace(f"bit 4 {bits[4]:.6e}", f"bit 4 {bits[4] - LSB / 4:.6e}")
    figures = run_offset_main(tmp_path, monkeypatch, capsys, 0, ["--weights"], dac=text)
    errors, _ = offset.weight_errors([bits[bit] - LSB / 4 * (bit == 4) - zero for bit in range(6)])
    assert errors[4] < 0
    assert figures["weight_error_lsb"] == pytest.approx(abs(errors[4]), abs=1e-4)
    assert figures["weight_error_lsb"] > 0.15
