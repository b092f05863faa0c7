"""Held-code bench helpers on known inputs."""

from pathlib import Path

import pytest

from amacorrelator import held, kit

HEADER = """* tt
.lib models/cornerMOSlv.lib mos_tt_mismatch
.option seed=7 reltol=1e-4
.temp 27
.param vdd=3.3
.param vddd=1.2
"""


def readback(code, half=False, rail=1.2):
    lines = ["ngspice banner", "held_v = -2.5e-03"]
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


@pytest.mark.parametrize("text", [
    HEADER.replace(".temp 27\n", ""),
    HEADER.replace(".param vdd=3.3\n", ""),
    HEADER + ".temp 85\n",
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
