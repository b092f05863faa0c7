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
