"""SAR logic in Icarus and its cell netlist."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "synth"))

import spice_netlist  # noqa: E402

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.M)
DICE = "tests/cases/sar_dice.txt"


def need(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed"
    return path


def cell_models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    assert folder.is_dir(), f"no sg13g2 cell models under {root}"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def run_bench(folder, sources, options=()):
    """Compile and run the testbench, and return its output, pass and fail counts and exit code."""
    binary = folder / "sar_tb.vvp"
    print(f"compiling {' '.join(str(source) for source in sources)}")
    subprocess.run([need("iverilog"), "-g2012", *options, "-o", str(binary), *map(str, sources)],
                   check=True, cwd=ROOT, capture_output=True, text=True)
    print("running the testbench")
    done = subprocess.run([need("vvp"), "-n", str(binary), f"+dice={DICE}"], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    summary = SUMMARY.findall(done.stdout)
    assert len(summary) == 1, f"expected one summary line, got {len(summary)}:\n{done.stdout[-2000:]}"
    passed, failed = map(int, summary[0])
    unknown = UNKNOWN.findall(done.stdout)
    assert len(unknown) == 1, "no unknown_outputs line"
    print(f"{passed} passed, {failed} failed, {unknown[0]} unknown outputs, exit {done.returncode}")
    return done.stdout, passed, failed, int(unknown[0]), done.returncode


def mutant(folder, old, new, what):
    """A copy of the RTL with one deliberate bug."""
    text = (ROOT / "rtl" / "sar.sv").read_text()
    assert old in text, f"{old!r} is no longer in rtl/sar.sv"
    path = folder / "sar_mutant.sv"
    path.write_text(f"// Deliberate test bug: {what}\n" + text.replace(old, new))
    return path


def test_rtl_bench_passes(tmp_path):
    output, passed, failed, unknown, status = run_bench(tmp_path, ["tb/sar_tb.sv", "rtl/sar.sv"])
    assert failed == 0
    assert unknown == 0
    assert passed > 1000
    assert status == 0
    assert "search +10.000 mV: code 25, residual -0.640 mV, done after 37 cycles" in output


def test_bench_fails_on_swapped_comparator_sense(tmp_path):
    source = mutant(tmp_path, "{6{cmp}}", "{6{~cmp}}", "comparator sense swapped")
    _, _, failed, _, status = run_bench(tmp_path, ["tb/sar_tb.sv", source])
    assert failed > 0
    assert status != 0


def test_bench_fails_on_one_stage_synchroniser(tmp_path):
    source = mutant(tmp_path, "active <= sync & (vcc_ok | done)", "active <= 1'b1 & (vcc_ok | done)",
                    "synchroniser of one stage")
    output, _, failed, _, status = run_bench(tmp_path, ["tb/sar_tb.sv", source])
    assert failed > 0
    assert "done after 36 cycles" in output
    assert status != 0


@pytest.mark.parametrize("new, what", [
    ("trial_wait = TIMER_BITS'(4'd3);", "every trial window four cycles long"),
    ("trial_wait = TIMER_BITS'(WINDOWS[4 * (4 - b) +: 4] - 4'd1);", "windows taken in reverse order"),
])
def test_bench_fails_on_wrong_trial_windows(tmp_path, new, what):
    source = mutant(tmp_path, "trial_wait = TIMER_BITS'(WINDOWS[4 * b +: 4] - 4'd1);", new, what)
    output, _, failed, _, status = run_bench(tmp_path, ["tb/sar_tb.sv", source])
    assert failed > 0
    assert "not under trial" in output
    assert status != 0


def test_reset_test_fails_on_synchronous_reset(tmp_path):
    source = mutant(tmp_path, "always_ff @(posedge clk or negedge run)", "always_ff @(posedge clk)",
                    "synchroniser reset made synchronous")
    _, _, failed, unknown, status = run_bench(tmp_path, ["tb/sar_tb.sv", source])
    assert unknown > 0
    assert failed >= unknown
    assert status != 0


@pytest.mark.parametrize("old, new, what", [
    ("vcc_sync <= {vcc_sync[0], vcc_good};", "vcc_sync <= {vcc_sync[0], 1'b1};", "vcc_good ignored"),
    ("assign run = en & vddd_good;", "assign run = en;", "vddd_good ignored"),
    ("end else if (agree == COUNT_BITS'(D - 1)) begin", "end else if (1'b1) begin", "no deglitch"),
    ("active <= sync & (vcc_ok | done)", "active <= sync & vcc_ok", "held code cleared by a vcc dip"),
    ("~(done & recal_sync[1] & ~recal_sync[2])", "1'b1", "recalibration request ignored"),
    ("~(done & recal_sync[1] & ~recal_sync[2])", "~(done & recal_sync[1])", "request taken as a level"),
])
def test_bench_fails_on_flag_mutants(tmp_path, old, new, what):
    source = mutant(tmp_path, old, new, what)
    _, _, failed, _, status = run_bench(tmp_path, ["tb/sar_tb.sv", source])
    assert failed > 0
    assert status != 0


def test_netlist_runs_the_bench_and_converts(tmp_path):
    need("yosys")
    models = cell_models()
    print("synthesising rtl/sar.sv")
    subprocess.run([need("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-c", "synth/sar.tcl"],
                   check=True, cwd=ROOT, env={**os.environ, "TMPDIR": "/tmp", "SAR_BUILD": str(tmp_path)})

    _, passed, failed, unknown, status = run_bench(
        tmp_path, ["tb/sar_tb.sv", tmp_path / "sar_netlist.v", *models],
        ["-gno-specify", "-DGATE_LEVEL", "-DFUNCTIONAL"])
    assert (failed, unknown, status) == (0, 0, 0)
    assert passed > 1000

    print("converting to SPICE")
    subprocess.run([sys.executable, "synth/spice_netlist.py", str(tmp_path / "sar.json"),
                    str(tmp_path / "sar.spice")], check=True, cwd=ROOT)
    lines = (tmp_path / "sar.spice").read_text().splitlines()
    assert lines[0].startswith("* generated by synth/spice_netlist.py")
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    assert subckt == [".subckt sar clk en vcc_good vddd_good recal cmp code0 code1 code2 code3 code4 code5 half done vddd gnd"]
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) > 20
    assert all(fields[-1].startswith("sg13g2_") for fields in instances)
    assert all(fields[-3:-1] == ["vddd", "gnd"] for fields in instances)
    assert not any(re.search(r"[\[\]\\$]", line) for line in lines[1:])
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)


def flop_design(connections, kind="sg13g2_dfrbpq_1"):
    return {"modules": {"sar": {
        "ports": {"clk": {"direction": "input", "bits": [2]},
                  "d": {"direction": "input", "bits": [3]},
                  "q": {"direction": "output", "bits": [4]}},
        "netnames": {},
        "cells": {"$flop": {"hide_name": 1, "type": kind,
                            "port_directions": {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"},
                            "connections": connections}},
    }}}


def convert(tmp_path, design):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    return spice_netlist.convert(path, "sar", spice_netlist.kit_cells(), "test")


def test_converter_orders_pins_as_the_kit(tmp_path):
    cell_models()
    text, count = convert(tmp_path, flop_design({"CLK": [2], "D": [3], "Q": [4], "RESET_B": [3]}))
    assert count == 1
    assert "X0 q clk d d vddd gnd sg13g2_dfrbpq_1" in text.splitlines()


@pytest.mark.parametrize("connections, kind", [
    ({"CLK": [2], "D": [3], "Q": [4], "RESET_B": ["1"]}, "sg13g2_dfrbpq_1"),
    ({"CLK": [2], "D": [3], "Q": [4]}, "sg13g2_dfrbpq_1"),
    ({"CLK": [2], "D": [3], "Q": [4], "RESET_B": [3]}, "sg13g2_nokit_1"),
])
def test_converter_refuses_constants_open_pins_and_unknown_cells(tmp_path, connections, kind):
    cell_models()
    with pytest.raises(SystemExit):
        convert(tmp_path, flop_design(connections, kind))


def test_converter_refuses_garbled_json(tmp_path):
    path = tmp_path / "design.json"
    path.write_text('{"modules": {"sar": ')
    with pytest.raises(json.JSONDecodeError):
        spice_netlist.convert(path, "sar", spice_netlist.kit_cells(), "test")
