"""Held-code bench helpers on known inputs."""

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
