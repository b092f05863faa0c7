"""SAR logic bench on the RTL and its cell netlist."""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .model import write_dice

BUILD = Path("build/logic")
DICE = 64
SEED = 1
TIMEOUT = 60
BENCH = "tb/sar_tb.sv"
RTL = "rtl/sar.sv"
DICE_FIELDS = 14

SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
UNKNOWN = re.compile(r"unknown_outputs = (\d+)")
DICE_RUN = re.compile(r"dice run: (\d+)")


class LogicError(RuntimeError):
    """The bench could not be run or its output could not be read."""


@dataclass(frozen=True)
class Die:
    number: int
    base_mv: float
    steps_mv: tuple
    half_mv: float
    threshold_mv: float
    noise_mv: float
    code_lo: int
    code_expected: int
    code_hi: int


@dataclass(frozen=True)
class Summary:
    passed: int
    failed: int
    unknown: int
    dice: int


def parse_die(line):
    fields = line.split()
    if len(fields) != DICE_FIELDS:
        raise LogicError(f"a die needs {DICE_FIELDS} fields, got {len(fields)}: {line.strip()!r}")
    try:
        number = int(fields[0])
        figures = [float(field) for field in fields[1:11]]
        code_lo, code_expected, code_hi = (int(field) for field in fields[11:])
    except ValueError as error:
        raise LogicError(f"unreadable die line {line.strip()!r}") from error
    if not all(math.isfinite(figure) for figure in figures):
        raise LogicError(f"die {number} has a figure that is not finite")
    if figures[9] < 0:
        raise LogicError(f"die {number} has a negative noise sigma")
    if not 0 <= code_lo <= code_expected <= code_hi <= 63:
        raise LogicError(f"die {number} needs 0 <= code_lo <= code_expected <= code_hi <= 63")
    return Die(number, figures[0], tuple(figures[1:7]), figures[7], figures[8], figures[9],
               code_lo, code_expected, code_hi)


def read_dice(path):
    """Dice of a dice file, one a line after # comments and blank lines."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no dice file at {path}")
    dice = [parse_die(line) for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    if not dice:
        raise LogicError(f"{path} holds no dice")
    numbers = [die.number for die in dice]
    if len(set(numbers)) != len(numbers):
        raise LogicError(f"{path} numbers a die twice")
    return dice


def one_line(text, marker, pattern, what):
    """The one value of a summary line, refusing a missing, repeated or garbled one."""
    lines = [line.strip() for line in text.splitlines() if marker(line.strip())]
    if len(lines) != 1:
        raise LogicError(f"expected one {what} line, got {len(lines)}")
    found = pattern.fullmatch(lines[0])
    if not found:
        raise LogicError(f"unreadable {what} line {lines[0]!r}")
    return [int(group) for group in found.groups()]


def parse_summary(text):
    passed, failed = one_line(text, lambda line: re.search(r"\bpassed\b", line) is not None, SUMMARY,
                              "pass and fail")
    unknown, = one_line(text, lambda line: line.startswith("unknown_outputs"), UNKNOWN, "unknown_outputs")
    dice, = one_line(text, lambda line: line.startswith("dice run"), DICE_RUN, "dice run")
    return Summary(passed, failed, unknown, dice)


def totals(summaries):
    """Failures and unknown outputs summed over the runs."""
    if not summaries:
        raise LogicError("no runs to add")
    return sum(run.failed for run in summaries), sum(run.unknown for run in summaries)


def need(tool):
    path = shutil.which(tool)
    if not path:
        raise LogicError(f"{tool} is not installed or not on PATH")
    return path


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"no cell model {model}")
    return models


def call(command, what, log, env=None):
    """Run one tool with a time-out, keep its output in log and return it."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, env=env)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{what} took longer than {TIMEOUT} s") from error
    log.write_text(done.stdout + done.stderr)
    return done


def synthesise():
    """Synthesise the RTL into build/logic, so that the netlist always follows the RTL under test."""
    print("synthesising rtl/sar.sv with synth/sar.tcl", flush=True)
    env = {**os.environ, "TMPDIR": "/tmp", "SAR_BUILD": str(BUILD)}
    netlist = BUILD / "sar_netlist.v"

    # Remove the last netlist, so that a failed synthesis cannot pass on a stale one
    netlist.unlink(missing_ok=True)
    done = call([need("yosys"), "-q", "-l", str(BUILD / "yosys.log"), "-c", "synth/sar.tcl"], "yosys",
                BUILD / "yosys.out", env)
    if done.returncode != 0 or not netlist.is_file():
        raise LogicError(f"synthesis failed (exit {done.returncode}), see {BUILD / 'yosys.log'}")
    return netlist


def run_bench(name, sources, options, dice_path, count):
    binary = BUILD / f"{name}.vvp"
    print(f"{name}: compiling", flush=True)
    done = call([need("iverilog"), "-g2012", *options, "-o", str(binary), *map(str, sources)],
                f"compiling the {name} bench", BUILD / f"{name}.compile.log")
    if done.returncode != 0 or not binary.is_file():
        errors = [line for line in done.stderr.splitlines() if "sorry" not in line][-10:]
        raise LogicError(f"the {name} bench did not compile:\n" + "\n".join(errors))

    print(f"{name}: running on {count} dice", flush=True)
    log = BUILD / f"{name}.log"
    done = call([need("vvp"), "-n", str(binary), f"+dice={dice_path}", f"+seed={SEED}"],
                f"the {name} bench", log)
    summary = parse_summary(done.stdout)
    if summary.dice != count:
        raise LogicError(f"the {name} bench ran {summary.dice} dice of {count}")
    if (done.returncode != 0) != (summary.failed > 0):
        raise LogicError(f"the {name} bench exited {done.returncode} with {summary.failed} failures")

    for line in [line for line in done.stdout.splitlines() if "FAIL" in line][:20]:
        print(f"{name}: {line.strip()}")
    print(f"{name}: {summary.passed} passed, {summary.failed} failed, {summary.unknown} unknown outputs, "
          f"log {log}", flush=True)
    return summary


def main():
    for path in (BENCH, RTL, "synth/sar.tcl"):
        if not Path(path).is_file():
            raise LogicError(f"no {path}; run from the project's root")
    for tool in ("iverilog", "vvp", "yosys"):
        need(tool)
    models = cell_models()
    BUILD.mkdir(parents=True, exist_ok=True)

    dice_path = BUILD / "dice.txt"
    dice_path.unlink(missing_ok=True)
    print(f"writing {DICE} dice to {dice_path}", flush=True)
    write_dice(dice_path, DICE, SEED)
    dice = read_dice(dice_path)
    if len(dice) != DICE:
        raise LogicError(f"{dice_path} holds {len(dice)} dice, not {DICE}")

    runs = [run_bench("rtl", [BENCH, RTL], [], dice_path, len(dice))]
    netlist = synthesise()
    runs.append(run_bench("gates", [BENCH, netlist, *models], ["-gno-specify", "-DGATE_LEVEL", "-DFUNCTIONAL"],
                          dice_path, len(dice)))
    failures, unknown = totals(runs)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
