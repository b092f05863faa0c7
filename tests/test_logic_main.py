"""The logic bench's main run against stand-in tools."""

import os
import stat
from pathlib import Path

import pytest

from amacorrelator import logic

# Stand-ins for yosys, iverilog and vvp. Each logs its call; STUB_* variables set what it does.
YOSYS = """#!/bin/sh
echo "yosys $*" >> "$STUB_LOG"
[ "${STUB_YOSYS_WRITES:-1}" = 1 ] && echo "module sar; endmodule" > "$SAR_BUILD/sar_netlist.v"
exit "${STUB_YOSYS_EXIT:-0}"
"""
IVERILOG = """#!/bin/sh
echo "iverilog $*" >> "$STUB_LOG"
while [ $# -gt 0 ]; do [ "$1" = -o ] && { shift; echo compiled > "$1"; }; shift; done
exit 0
"""
VVP = """#!/bin/sh
echo "vvp $*" >> "$STUB_LOG"
case "$2" in *gates*) failed="${STUB_GATES_FAILED:-0}"; code="${STUB_GATES_EXIT:-0}" ;;
  *) failed=0; code=0 ;; esac
echo "$((100 - failed)) passed, $failed failed"
echo "unknown_outputs = 0"
echo "dice run: ${STUB_DICE:-64}"
exit "$code"
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with the bench's sources, stand-in tools on PATH and stand-in cell models."""
    for path in (logic.BENCH, logic.RTL, "synth/sar.tcl"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("// stand-in\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, text in (("yosys", YOSYS), ("iverilog", IVERILOG), ("vvp", VVP)):
        (tools / name).write_text(text)
        (tools / name).chmod(stat.S_IRWXU)
    models = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models.mkdir(parents=True)
    for name in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
        (models / name).write_text("// stand-in\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("STUB_LOG", str(tmp_path / "calls.log"))
    return tmp_path


def calls(project):
    return (project / "calls.log").read_text().splitlines()


def test_main_runs_the_rtl_and_the_netlist(project, capsys):
    print("running the logic bench on stand-in tools")
    assert logic.main() == 0
    printed = capsys.readouterr().out
    assert "failures = 0" in printed and "unknown_outputs = 0" in printed
    log = calls(project)
    assert sum(line.startswith("yosys") for line in log) == 1
    compiled = [line for line in log if line.startswith("iverilog")]
    assert len(compiled) == 2 and "-DGATE_LEVEL" in compiled[1] and "sar_netlist.v" in compiled[1]
    assert sum(line.startswith("vvp") for line in log) == 2


def test_failures_of_the_netlist_run_count(project, monkeypatch, capsys):
    print("failing three dice on the netlist only")
    monkeypatch.setenv("STUB_GATES_FAILED", "3")
    monkeypatch.setenv("STUB_GATES_EXIT", "1")
    assert logic.main() == 0
    assert "failures = 3" in capsys.readouterr().out


def test_a_short_dice_run_fails(project, monkeypatch):
    print("letting the bench run 63 dice of 64")
    monkeypatch.setenv("STUB_DICE", "63")
    with pytest.raises(logic.LogicError, match="63 dice of 64"):
        logic.main()


def test_failures_with_a_zero_exit_fail(project, monkeypatch):
    print("failing dice while the bench exits 0")
    monkeypatch.setenv("STUB_GATES_FAILED", "2")
    with pytest.raises(logic.LogicError, match="exited 0 with 2 failures"):
        logic.main()


def test_failed_synthesis_fails_even_with_a_netlist(project, monkeypatch):
    print("letting yosys write a netlist and exit 1")
    monkeypatch.setenv("STUB_YOSYS_EXIT", "1")
    with pytest.raises(logic.LogicError, match="synthesis failed"):
        logic.main()


def test_stale_netlist_is_not_reused(project, monkeypatch):
    print("leaving an old netlist behind a yosys that writes nothing")
    (project / logic.BUILD).mkdir(parents=True)
    (project / logic.BUILD / "sar_netlist.v").write_text("module old; endmodule\n")
    monkeypatch.setenv("STUB_YOSYS_WRITES", "0")
    with pytest.raises(logic.LogicError, match="synthesis failed"):
        logic.main()
    assert not (project / logic.BUILD / "sar_netlist.v").exists()


def test_wrong_dice_count_fails(project, monkeypatch):
    print("writing 63 dice where 64 are asked")
    real = logic.write_dice
    monkeypatch.setattr(logic, "write_dice", lambda path, count, seed: real(path, count - 1, seed))
    with pytest.raises(logic.LogicError, match="holds 63 dice, not 64"):
        logic.main()
