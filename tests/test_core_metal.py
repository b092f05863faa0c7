"""Emitter metal put back into the extracted core."""

import json

import pytest

from amacorrelator import core_metal, kit

NETLIST = """* gilbert, extracted by Magic
.subckt gilbert rfp rfn lop lon outp outn vtail vcc gnd
X0 qb2 colln gnd rppd l=1.06u w=16u b=0
X1 qa2 collp gnd rppd l=1.06u w=16u b=0
X2 vcc outp gnd rppd l=7.42u w=8u b=0
X3 qb1 colln gnd rppd l=1.06u w=16u b=0
X4 qb2 colln cap_cmim l=23.5u w=23.5u
X5 qb1 colln cap_cmim l=23.5u w=23.5u
X6 qa2 collp cap_cmim l=23.5u w=23.5u
X7 emitn tail cap_cmim l=23.5u w=23.5u
X8 collp qa1 cap_cmim l=23.5u w=23.5u
X9 emitp tail cap_cmim l=23.5u w=23.5u
X10 emitn tail gnd rppd l=1.055u w=16u b=0
X11 emitp tail gnd rppd l=1.055u w=16u b=0
X12 qa1 collp gnd rppd l=1.06u w=16u b=0
X13 outn lop qa1 gnd npn13G2
C0 qa1 gnd 12f
.ends
"""
PATHS = {"qa1": 2.23, "qa2": 2.24, "qb1": 2.30, "qb2": 2.31, "emitp": 2.39, "emitn": 2.40}


def test_metal_goes_between_each_emitter_net_and_its_network():
    print("moving the emitter networks behind the metal")
    text = core_metal.with_metal(NETLIST, PATHS)
    lines = text.splitlines()
    for name, ohms in PATHS.items():
        assert f"Rmetal_{name} {name} {name}_metal {ohms:.4f}" in lines
    assert "X8 collp qa1_metal cap_cmim l=23.5u w=23.5u" in lines
    assert "X12 qa1_metal collp gnd rppd l=1.06u w=16u b=0" in lines

    # the units and the extracted wiring stay on the units' side, and the loads are untouched
    assert "X13 outn lop qa1 gnd npn13G2" in lines and "C0 qa1 gnd 12f" in lines
    assert "X2 vcc outp gnd rppd l=7.42u w=8u b=0" in lines
    assert lines.index("Rmetal_qa1 qa1 qa1_metal 2.2300") < lines.index(".ends")


def test_a_net_without_its_resistor_and_capacitor_fails():
    print("checking a netlist that lost Rq of qb1")
    broken = NETLIST.replace("X3 qb1 colln gnd rppd l=1.06u w=16u b=0\n", "")
    with pytest.raises(kit.SimulationError):
        core_metal.with_metal(broken, PATHS)


def test_metal_table_is_read_and_checked(tmp_path):
    print("reading the layout script's metal table")
    path = tmp_path / "metal.json"
    path.write_text(json.dumps({"emitter_ohms": PATHS, "bus_ohms": {}}))
    assert core_metal.load_metal(path) == PATHS
    with pytest.raises(kit.SimulationError):
        core_metal.load_metal(tmp_path / "missing.json")
    path.write_text("{not json")
    with pytest.raises(kit.SimulationError):
        core_metal.load_metal(path)
    path.write_text(json.dumps({"emitter_ohms": {**PATHS, "emitn": -1.0}}))
    with pytest.raises(kit.SimulationError):
        core_metal.load_metal(path)
    path.write_text(json.dumps({"emitter_ohms": {name: PATHS[name] for name in list(PATHS)[:5]}}))
    with pytest.raises(kit.SimulationError):
        core_metal.load_metal(path)


def test_flatness_is_the_spread_in_either_order():
    print("checking the flatness of known gains")
    assert core_metal.flatness({"3g5": 15.0, "6g85": 14.0, "10g": 12.5}) == pytest.approx(2.5)
    assert core_metal.flatness({"3g5": 12.5, "6g85": 14.0, "10g": 15.0}) == pytest.approx(2.5)


def test_bench_runs_at_the_asked_tone():
    print("checking the core bench at 3.5 GHz")
    body = core_metal.bench(3.5e9)
    assert ".param ftone=3.5e+09 " in body and "6.85e9" not in body
    assert ".include fixture.inc" not in body and "../spice" not in body
    assert "\n.end\n" not in body


def test_bench_keeps_its_control_block_and_drops_only_the_final_end():
    print("checking the end of the core bench's body")
    lines = core_metal.bench(6.85e9).splitlines()
    assert ".endc" in lines and "c" not in lines
    assert lines[-1] == ".endc" and ".end" not in lines


def test_zero_or_missing_metal_is_refused(tmp_path):
    print("checking a zero, a missing and an empty path resistance")
    path = tmp_path / "metal.json"
    for broken in ({**PATHS, "qa1": 0.0}, {**PATHS, "emitp": None}, {**PATHS, "qb2": ""},
                   {name: ohms for name, ohms in PATHS.items() if name != "emitn"}):
        path.write_text(json.dumps({"emitter_ohms": broken}))
        with pytest.raises(kit.SimulationError):
            core_metal.load_metal(path)


TONES = {"core_3g5": 3.5e9, "core_6g85": 6.85e9, "core_10g": 10e9}
GAINS = {"core_3g5": 14.3, "core_6g85": 14.1, "core_10g": 12.9}


class CannedSimulator:
    """Stands in for ngspice: checks each deck's header, netlist and tone, and answers with a gain."""

    def __init__(self, settings, log=""):
        self.settings, self.log, self.decks = settings, log, []

    def __call__(self, deck, folder, name):
        lines = deck.splitlines()
        assert lines[1] == f".include {self.settings['header']}", "the corner header is not included first"
        assert lines[2] == f".include {folder / 'metal.spice'}", "the plain extracted netlist was included"
        netlist = (folder / "metal.spice").read_text()
        for path, ohms in PATHS.items():
            assert f"Rmetal_{path} {path} {path}_metal {ohms:.4f}" in netlist
        tones = [line for line in lines if line.startswith(".param ftone=")]
        assert len(tones) == 1 and float(tones[0].split()[1].split("=")[1]) == pytest.approx(TONES[name])
        assert lines.count(".endc") == 1 and "c" not in lines and lines[-1] == ".end"
        self.decks.append(name)
        return f"Circuit: core\ngain_6g85_db = {GAINS[name]}\n{self.log}"


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.inc", tmp_path / "gilbert.spice"
    header.write_text("* corner header\n")
    netlist.write_text(NETLIST)
    metal = tmp_path / "gilbert_metal.json"
    metal.write_text(json.dumps({"emitter_ohms": PATHS, "bus_ohms": {}}))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return {"header": header, "folder": tmp_path, "metal": metal}


def test_main_runs_three_tones_on_the_metal_netlist(bench_folder, capsys):
    print("running core_metal's main on a canned simulator")
    simulator = CannedSimulator(bench_folder)
    assert core_metal.entry(simulator, bench_folder["metal"]) == 0
    assert simulator.decks == list(TONES)
    printed = kit.values(capsys.readouterr().out)
    assert printed["metal_gain_3g5_db"] == pytest.approx(14.3)
    assert printed["metal_gain_10g_db"] == pytest.approx(12.9)
    assert printed["metal_flatness_db"] == pytest.approx(1.4)


@pytest.mark.parametrize("log", ["foo: no such command", "Warning: Missing .endc statement"])
def test_a_refused_line_fails_with_no_figure(bench_folder, capsys, log):
    print(f"checking a deck whose log says {log!r}")
    assert core_metal.entry(CannedSimulator(bench_folder, log), bench_folder["metal"]) == 1
    assert "metal_" not in capsys.readouterr().out


def test_zero_metal_stops_main_before_any_deck(bench_folder, capsys):
    print("checking that a zero emitter path stops the bench")
    bench_folder["metal"].write_text(json.dumps({"emitter_ohms": {**PATHS, "qb1": 0}}))
    simulator = CannedSimulator(bench_folder)
    assert core_metal.entry(simulator, bench_folder["metal"]) == 1
    assert simulator.decks == [] and "metal_" not in capsys.readouterr().out
