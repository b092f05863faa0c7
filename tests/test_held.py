"""Held-code bench helpers on known inputs."""

import re
from pathlib import Path

import numpy as np
import pytest

from amacorrelator import held, kit, offset

HEADER = """* tt
.lib models/cornerMOSlv.lib mos_tt_mismatch
.option seed=7 reltol=1e-4
.temp 27
.param vdd=3.3
.param vddd=1.2
"""


def readback(code, half=False, rail=1.2, held_v=-2.5e-3):
    lines = ["ngspice banner", f"held_v = {held_v:.6e}"]
    for bit in range(6):
        lines.append(f"line code{bit} {rail if code >> bit & 1 else 0.001:.6e} {rail:.6e}")
    lines.append(f"line half {rail if half else 0.0:.6e} {rail:.6e}")
    return "\n".join(lines) + "\n"


def test_header_moves_temperature_alone():
    text = held.header_at(HEADER, temp=85)
    assert ".temp 85\n" in text
    assert ".temp 27" not in text
    assert ".param vdd=3.3\n" in text
    assert ".param vddd=1.2\n" in text
    assert ".option seed=7 reltol=1e-4\n" in text


def test_header_moves_supply_alone():
    text = held.header_at(HEADER, vdd=3.6)
    assert ".param vdd=3.6\n" in text
    assert ".param vddd=1.2\n" in text
    assert ".temp 27\n" in text


def test_header_moves_logic_supply_alone():
    text = held.header_at(HEADER, vddd=1.08)
    assert ".param vddd=1.08\n" in text
    assert ".param vddd=1.2" not in text
    assert ".param vdd=3.3\n" in text
    assert ".temp 27\n" in text


@pytest.mark.parametrize("text", [
    HEADER.replace(".temp 27\n", ""),
    HEADER.replace(".param vdd=3.3\n", ""),
    HEADER.replace(".param vddd=1.2\n", ""),
    HEADER + ".temp 85\n",
    HEADER + ".param vddd=1.32\n",
])
def test_header_without_one_temperature_and_supply_fails(text):
    with pytest.raises(kit.SimulationError):
        held.header_at(text, temp=-20)


def test_code_read_back_from_the_lines():
    assert held.code_from_lines(readback(45)) == (45, False)
    assert held.code_from_lines(readback(18)) == (18, False)
    assert held.code_from_lines(readback(0, half=True)) == (0, True)
    assert held.code_from_lines(readback(63, rail=1.32)) == (63, False)


@pytest.mark.parametrize("text", [
    "",
    readback(45).replace("line code3", "line code9"),
    readback(45).replace("line half", "lane half"),
    readback(45).replace("line code2 1.2", "line code2 1.2x"),
    readback(45).replace("line code0 1.200000e+00", "line code0 6.000000e-01"),
    readback(45, rail=0.0),
])
def test_missing_garbled_or_undriven_code_line_fails(text):
    with pytest.raises(kit.SimulationError):
        held.code_from_lines(text)


@pytest.mark.parametrize("values, expected", [
    ([-6.84, 4.25], -6.84),
    ([4.25, -6.84], -6.84),
    ([1.5, -0.4], 1.5),
    ([-0.4, 1.5], 1.5),
])
def test_worst_absolute_keeps_the_sign(values, expected):
    assert held.worst_absolute(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf"), 0.2]])
def test_worst_of_nothing_or_not_a_number_fails(values):
    with pytest.raises(kit.SimulationError):
        held.worst_absolute(values)


def test_body_forces_the_code_with_the_half_cell_off():
    body = held.held_body(45)
    assert ".param code=45 half=0" in body
    assert "fixture.inc" in body
    assert "echo \"line half $&half_end $&rail_end\"" in body
    with pytest.raises(ValueError):
        held.held_body(64)
    with pytest.raises(ValueError):
        held.held_body(-1)


def settings(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    return {"header": header, "netlist": Path("cells.spice"), "folder": tmp_path, "seed": 7, "corner": "tt"}


def test_held_offset_reads_the_moved_deck(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        return readback(45)

    monkeypatch.setattr(kit, "run", fake_run)
    assert held.held_offset(settings(tmp_path), 45, "hot", temp=85) == pytest.approx(-2.5e-3)
    assert ".temp 85" in (tmp_path / "header_hot.spice").read_text()
    assert str(tmp_path / "header_hot.spice") in decks[0]


def test_held_offset_refuses_a_deck_that_drove_another_code(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: readback(44))
    with pytest.raises(kit.SimulationError):
        held.held_offset(settings(tmp_path), 45, "hot", temp=85)
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: readback(45, half=True))
    with pytest.raises(kit.SimulationError):
        held.held_offset(settings(tmp_path), 45, "cold", temp=-20)


NODES = """* Intermediate Transient Solution
* Circuit: held code, found
* Recorded at simulation time: 0
.ic v(vcc) = 3.3
.ic v(xchannel.xopamp.mirror) = 0.873881
.ic v(xchannel.xports.xrtrf.dt) = -2.5e-03
"""


def test_recorded_nodes_become_nodesets():
    lines = held.nodesets(NODES).splitlines()
    assert lines == [".nodeset v(vcc)=3.3", ".nodeset v(xchannel.xopamp.mirror)=0.873881",
                     ".nodeset v(xchannel.xports.xrtrf.dt)=-2.5e-03"]


@pytest.mark.parametrize("text", [
    "",
    "* comments alone\n",
    NODES.replace("= 0.873881", "= 0.87x"),
    NODES.replace(".ic v(vcc)", ".ic i(vcc)"),
    NODES + "garbage\n",
])
def test_missing_or_garbled_nodes_fail(text):
    with pytest.raises(kit.SimulationError):
        held.nodesets(text)


def test_body_runs_the_template_and_records_or_starts_from_nodes():
    recorded = held.held_body(45, record="nodes_found.txt")
    assert "template.inc" in recorded
    assert "Rtmpl" not in recorded
    assert "op\nwrnodev nodes_found.txt\ntran" in recorded
    assert ".nodeset" not in recorded
    started = held.held_body(45, nodeset=NODES)
    assert ".nodeset v(xchannel.xopamp.mirror)=0.873881" in started
    assert started.index(".nodeset") < started.index(".control")
    assert "wrnodev" not in started


def fake_channel(tmp_path, reads):
    """A kit.run stand-in that answers each held read with its own offset in volts."""
    decks = {}

    def run(deck, folder, name):
        decks[name] = deck
        if "wrnodev" in deck:
            (tmp_path / deck.split("wrnodev ")[1].split()[0]).write_text(NODES)
        return readback(45, held_v=reads[name])

    return run, decks


def test_held_offset_starts_a_moved_read_from_the_found_one(tmp_path, monkeypatch):
    run, decks = fake_channel(tmp_path, {"held_found": 1e-3, "held_cold": -2e-3})
    monkeypatch.setattr(kit, "run", run)
    assert held.held_offset(settings(tmp_path), 45, "found") == pytest.approx(1e-3)
    assert held.held_offset(settings(tmp_path), 45, "cold", temp=-20, start="found") == pytest.approx(-2e-3)
    assert ".nodeset v(vcc)=3.3" in decks["held_cold"]
    assert ".temp -20" in (tmp_path / "header_cold.spice").read_text()


def test_held_offset_without_a_recorded_start_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: readback(45))
    with pytest.raises(kit.SimulationError):
        held.held_offset(settings(tmp_path), 45, "hot", temp=85, start="found")


def found_sample(code=45):
    table = np.linspace(-0.048, 0.046, 64)
    return {"code": code, "residual_mv": 0.4, "pre": table[32] + 0.2e-3, "table": table}


READS_MV = {"held_found": 0.4, "held_cold": -1.2, "held_hot": 2.4, "held_vdd3.0": 0.3,
            "held_vdd3.6": -0.2, "held_vddd1.08": -1.7, "held_vddd1.32": 0.9}


def run_main(tmp_path, monkeypatch, reads_mv):
    run, decks = fake_channel(tmp_path, {name: value * 1e-3 for name, value in reads_mv.items()})
    monkeypatch.setattr(kit, "run", run)
    monkeypatch.setattr(offset, "environment", lambda: settings(tmp_path))
    monkeypatch.setattr(offset, "calibrate", lambda found_settings, label: found_sample())
    monkeypatch.delenv("HELD_FOUND_AT", raising=False)
    return decks


def test_main_reads_every_temperature_and_supply(tmp_path, monkeypatch, capsys):
    decks = run_main(tmp_path, monkeypatch, READS_MV)
    assert held.main() == 0
    figures = kit.values(capsys.readouterr().out)
    assert figures["held_offset_mv"] == pytest.approx(2.4)
    assert figures["held_supply_mv"] == pytest.approx(1.7)
    assert figures["held_cold_mv"] == pytest.approx(-1.2)
    assert figures["template_mv"] == pytest.approx(0.2)
    assert figures["held_model_error_mv"] == pytest.approx(0.0)
    assert sorted(decks) == sorted(READS_MV)
    assert ".param vddd=1.08" in (tmp_path / "header_vddd1.08.spice").read_text()


def test_main_picks_the_worst_in_either_order(tmp_path, monkeypatch, capsys):
    reads = dict(READS_MV, **{"held_cold": -2.6, "held_hot": 1.1, "held_vddd1.08": 0.5, "held_vdd3.6": -1.9})
    run_main(tmp_path, monkeypatch, reads)
    assert held.main() == 0
    figures = kit.values(capsys.readouterr().out)
    assert figures["held_offset_mv"] == pytest.approx(2.6)
    assert figures["held_supply_mv"] == pytest.approx(1.9)


def test_main_fails_on_a_read_that_printed_nothing(tmp_path, monkeypatch):
    run_main(tmp_path, monkeypatch, READS_MV)
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: readback(45).replace("held_v", "heldv"))
    with pytest.raises(kit.SimulationError):
        held.main()


@pytest.mark.parametrize("text, expected", [("", None), ("-20", -20), ("85", 85), (" 85.0 ", 85)])
def test_calibration_temperature_from_the_environment(monkeypatch, text, expected):
    monkeypatch.setenv("HELD_FOUND_AT", text)
    assert held.calibration_temperature() == expected


@pytest.mark.parametrize("text", ["27", "cold", "-2O"])
def test_calibration_temperature_other_than_an_end_fails(monkeypatch, text):
    monkeypatch.setenv("HELD_FOUND_AT", text)
    with pytest.raises(ValueError):
        held.calibration_temperature()


@pytest.mark.parametrize("moved, other, reads", [(-20, 85, {"held_found": 0.3, "held_moved": -2.1}),
                                                 (85, -20, {"held_found": -0.6, "held_moved": 1.7})])
def test_cross_reads_the_code_at_the_other_end(tmp_path, monkeypatch, capsys, moved, other, reads):
    headers = []
    run, decks = fake_channel(tmp_path, {name: value * 1e-3 for name, value in reads.items()})
    monkeypatch.setattr(kit, "run", run)
    monkeypatch.setattr(offset, "environment", lambda: settings(tmp_path))
    monkeypatch.setattr(offset, "calibrate", lambda found_settings, label: headers.append(found_settings["header"].read_text()) or found_sample())
    monkeypatch.setenv("HELD_FOUND_AT", str(moved))
    assert held.main() == 0
    figures = kit.values(capsys.readouterr().out)
    assert f".temp {moved}\n" in headers[0]
    assert f".temp {other}\n" in (tmp_path / "header_moved.spice").read_text()
    assert figures["held_cross_mv"] == pytest.approx(abs(reads["held_moved"]))
    assert figures["held_found_mv"] == pytest.approx(reads["held_found"])
    assert ".nodeset" in decks["held_moved"]


# A canned channel whose held offset follows the conditions in each read's own header
def offset_at(temp, vdd, vddd):
    return 1e-3 * (0.02 * (temp - 27) + 1.5 * (vdd - 3.3) - 4.0 * (vddd - 1.2) + 0.3)


def conditions(header_text):
    temp = float(re.search(r"^\.temp\s+(\S+)", header_text, re.M).group(1))
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header_text, re.M).group(1))
    vddd = float(re.search(r"^\.param\s+vddd\s*=\s*(\S+)", header_text, re.M).group(1))
    return temp, vdd, vddd


def physical_channel(tmp_path, seen):
    """A kit.run stand-in that checks each read's includes and answers from its header."""
    def run(deck, folder, name):
        includes = [line.split(None, 1)[1] for line in deck.splitlines() if line.startswith(".include ")]
        assert includes[1] == "cells.spice"
        assert str(offset.BENCHES / "fixture.inc") in includes
        assert str(offset.BENCHES / "template.inc") in deck
        header = conditions(Path(includes[0]).read_text())
        seen[name] = header
        if "wrnodev" in deck:
            (tmp_path / deck.split("wrnodev ")[1].split()[0]).write_text(NODES)
        return readback(45, held_v=offset_at(*header))
    return run


def test_main_reads_each_condition_under_its_own_header(tmp_path, monkeypatch, capsys):
    seen = {}
    monkeypatch.setattr(kit, "run", physical_channel(tmp_path, seen))
    monkeypatch.setattr(offset, "environment", lambda: settings(tmp_path))
    monkeypatch.setattr(offset, "calibrate", lambda found_settings, label: found_sample())
    monkeypatch.delenv("HELD_FOUND_AT", raising=False)
    assert held.main() == 0
    figures = kit.values(capsys.readouterr().out)
    assert seen == {"held_found": (27, 3.3, 1.2), "held_cold": (-20, 3.3, 1.2), "held_hot": (85, 3.3, 1.2),
                    "held_vdd3.0": (27, 3.0, 1.2), "held_vdd3.6": (27, 3.6, 1.2),
                    "held_vddd1.08": (27, 3.3, 1.08), "held_vddd1.32": (27, 3.3, 1.32)}
    assert figures["held_cold_mv"] == pytest.approx(offset_at(-20, 3.3, 1.2) * 1e3)
    assert figures["held_hot_mv"] == pytest.approx(offset_at(85, 3.3, 1.2) * 1e3)
    assert figures["held_offset_mv"] == pytest.approx(abs(offset_at(85, 3.3, 1.2)) * 1e3)
    supplies = [offset_at(27, vdd, 1.2) for vdd in (3.0, 3.6)] + [offset_at(27, 3.3, vddd) for vddd in (1.08, 1.32)]
    assert figures["held_supply_mv"] == pytest.approx(max(abs(item) for item in supplies) * 1e3)

    # the search left 0.4 mV, the read where it was found gives 0.3 mV
    assert figures["held_model_error_mv"] == pytest.approx(0.1)


@pytest.mark.parametrize("found_mv, expected", [(1.1, 0.7), (-0.5, 0.9)])
def test_main_bounds_the_found_read_against_the_search_in_either_direction(tmp_path, monkeypatch, capsys, found_mv, expected):
    run_main(tmp_path, monkeypatch, dict(READS_MV, held_found=found_mv))
    assert held.main() == 0
    assert kit.values(capsys.readouterr().out)["held_model_error_mv"] == pytest.approx(expected)


# The held read in ngspice on a stand-in for the channel: code 45 on the lines, the half cell off,
# and out 2 mV above ref from 100 ns on after a larger excursion before it
HELD_STUB = """Vref ref 0 0.6
Vvddd vddd 0 1.2
Vcode0 code0 0 1.2
Vcode1 code1 0 0
Vcode2 code2 0 1.2
Vcode3 code3 0 1.2
Vcode4 code4 0 0
Vcode5 code5 0 1.2
Vhalf half 0 0
Vout out 0 pwl(0 0.55 95n 0.55 96n 0.602 200n 0.602)
"""


def test_held_deck_averages_out_less_ref_once_settled(tmp_path):
    (tmp_path / "stub_header.spice").write_text(".param vdd=3.3 vddd=1.2\n")
    (tmp_path / "stub_netlist.spice").write_text(HELD_STUB)
    stub = {"header": tmp_path / "stub_header.spice", "netlist": tmp_path / "stub_netlist.spice"}
    body = held.held_body(45).split("\n", 1)[1]
    assert "fixture.inc" not in body
    output = kit.run(offset.deck("held stub", stub, body), tmp_path, "held_stub")
    assert held.code_from_lines(output) == (45, False)
    assert offset.value(output, "held_v") == pytest.approx(2e-3, abs=2e-6)


def test_held_deck_averages_a_whole_template_period():
    window = re.search(r"meas tran held avg offset from=(\d+)n to=(\d+)n", held.HELD)
    start, end = int(window.group(1)), int(window.group(2))
    assert end - start == 50
    assert start >= 100


def held_log(folder, name, cold, hot):
    path = folder / name
    path.write_text(f"held: corner tt\nheld_cold_mv = {cold}\nheld_hot_mv = {hot}\nheld_offset_mv = 0\n")
    return path


def test_yield_summary_counts_reads_over_3_mv_at_each_end(tmp_path):
    logs = [held_log(tmp_path, "a.log", -1.0, 3.2), held_log(tmp_path, "b.log", -3.5, 0.5),
            held_log(tmp_path, "c.log", 2.0, -3.1), held_log(tmp_path, "d.log", 0.1, 0.2)]
    table, failed = held.yield_summary(logs)
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in table.splitlines() if line.startswith("| -20") or line.startswith("| 85")}
    assert rows["-20 C"][0] == "4" and rows["-20 C"][2] == "-3.500" and rows["-20 C"][3] == "1 (25.0 %)"
    assert rows["85 C"][2] == "+3.200" and rows["85 C"][3] == "2 (50.0 %)"
    assert failed == []


def test_yield_summary_lists_a_sample_that_printed_nothing(tmp_path):
    broken = tmp_path / "broken.log"
    broken.write_text("held: the transient stopped\n")
    logs = [held_log(tmp_path, "a.log", -1.0, 1.2), held_log(tmp_path, "b.log", 0.4, -0.3), broken,
            tmp_path / "missing.log"]
    table, failed = held.yield_summary(logs)
    assert failed == [str(broken), str(tmp_path / "missing.log")]
    assert "failed runs: 2" in table


def test_yield_summary_of_no_reads_fails(tmp_path):
    with pytest.raises(kit.SimulationError):
        held.yield_summary([tmp_path / "missing.log"])


def test_main_can_leave_out_the_supply_reads_for_a_temperature_record(tmp_path, monkeypatch, capsys):
    decks = run_main(tmp_path, monkeypatch, READS_MV)
    monkeypatch.setenv("HELD_SUPPLY_READS", "0")
    assert held.main() == 0
    figures = kit.values(capsys.readouterr().out)
    assert sorted(decks) == ["held_cold", "held_found", "held_hot"]
    assert figures["held_offset_mv"] == pytest.approx(2.4)
    assert "held_supply_mv" not in figures
