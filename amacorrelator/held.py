"""Held-code offset over temperature and supply."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import kit, model, offset

COLD = -20
HOT = 85
SUPPLIES = (3.0, 3.6)
LOGIC_SUPPLIES = (1.08, 1.32)

# The template runs in every read, because its DC product moves with temperature and supply and
# nothing else measures it there. One template period is averaged once the lowpass has settled.
HELD = f"""
* template pulses every 50 ns, RF quiet, held code forced, half-LSB cell released
.param code={{held_code}} half=0
.include {offset.BENCHES / 'template.inc'}
Rrf rf 0 50
.option method=gear reltol=1e-4
{{nodeset}}
.control
save v(out) v(ref) v(vddd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
{{record}}
tran 0.5n 150n 0 5n
let offset = v(out) - v(ref)
meas tran held avg offset from=100n to=150n
echo "held_v = $&held"
let rail = v(vddd)
meas tran rail_end find rail at=145n
{{readback}}
.endc
"""

CODE_LINES = [f"code{bit}" for bit in range(model.BITS)] + ["half"]


def held_body(code, record=None, nodeset=None):
    """Deck body that forces a code with the half-LSB cell off and reads the code lines back.

    record names a file for the operating point's node voltages, and nodeset is the text of such a
    file, which starts the operating point of a moved read from the found one.
    """
    if not 0 <= code < 1 << model.BITS:
        raise ValueError(f"code {code} is outside the DAC")
    readback = []
    for line in CODE_LINES:
        readback.append(f"meas tran {line}_end find v({line}) at=145n")
        readback.append(f'echo "line {line} $&{line}_end $&rail_end"')
    body = HELD.replace("{held_code}", str(code)).replace("{readback}", "\n".join(readback))
    body = body.replace("{record}", f"op\nwrnodev {record}" if record else "")
    body = body.replace("{nodeset}", nodesets(nodeset) if nodeset is not None else "")
    return offset.channel(body)


def nodesets(text):
    """ngspice's recorded node voltages as .nodeset lines."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+(v\([\w.#]+\))\s*=\s*(\S+)", line.strip())
        if not match:
            raise kit.SimulationError(f"unreadable node voltage {line.strip()!r}")
        try:
            float(match.group(2))
        except ValueError as error:
            raise kit.SimulationError(f"unreadable node voltage {line.strip()!r}") from error
        lines.append(f".nodeset {match.group(1)}={match.group(2)}")
    if not lines:
        raise kit.SimulationError("no node voltages were recorded")
    return "\n".join(lines)


def code_from_lines(output):
    """The code and half-LSB state that the held deck drove, from its line readback."""
    levels = {}
    for text in output.splitlines():
        words = text.split()
        if len(words) != 4 or words[0] != "line":
            continue
        try:
            level, rail = float(words[2]), float(words[3])
        except ValueError as error:
            raise kit.SimulationError(f"unreadable code line {text.strip()!r}") from error
        if rail <= 0:
            raise kit.SimulationError(f"logic rail at {rail} V in {text.strip()!r}")
        share = level / rail
        if 0.1 < share < 0.9:
            raise kit.SimulationError(f"{words[1]} sits at {share:.2f} of the rail, neither low nor high")
        levels[words[1]] = share >= 0.9
    if sorted(levels) != sorted(CODE_LINES):
        raise kit.SimulationError("the held deck did not read back every code line")
    code = sum(1 << bit for bit in range(model.BITS) if levels[f"code{bit}"])
    return code, levels["half"]


def header_at(text, temp=None, vdd=None, vddd=None):
    """A corner's header with its temperature, analog supply or logic supply replaced."""
    for key, pattern, wanted, line in (
            ("temperature", r"^\.temp[ \t]+\S+[ \t]*$", temp, f".temp {temp}"),
            ("analog supply", r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", vdd, f".param vdd={vdd}"),
            ("logic supply", r"^\.param[ \t]+vddd[ \t]*=[ \t]*\S+[ \t]*$", vddd, f".param vddd={vddd}")):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise kit.SimulationError(f"the header sets its {key} {len(found)} times, not once")
        if wanted is not None:
            text = re.sub(pattern, line, text, flags=re.M)
    return text


def worst_absolute(values_mv):
    """The figure of largest magnitude, with its sign."""
    values = [float(item) for item in values_mv]
    if not values or any(item != item or abs(item) == float("inf") for item in values):
        raise kit.SimulationError("no finite held offsets to choose from")
    return max(values, key=abs)


def held_offset(settings, code, name, temp=None, vdd=None, vddd=None, start=None):
    """out - ref with the code held and the template running, at another temperature or supply, on
    the same sample.

    A read without start records its operating point, and a read with start begins from that
    record. The channel's HBTs often fail to find a cold or low-supply operating point from scratch.
    """
    folder = settings["folder"]
    header = folder / f"header_{name}.spice"
    header.write_text(header_at(settings["header"].read_text(), temp, vdd, vddd))
    moved = dict(settings, header=header)
    if start is None:
        body = held_body(code, record=f"nodes_{name}.txt")
    else:
        record = folder / f"nodes_{start}.txt"
        if not record.is_file():
            raise kit.SimulationError(f"no operating point was recorded in {record}")
        body = held_body(code, nodeset=record.read_text())
    output = kit.run(offset.deck(f"held code, {name}", moved, body), folder, f"held_{name}")
    driven, half = code_from_lines(output)
    if driven != code or half:
        raise kit.SimulationError(f"the held deck drove code {driven}, half {int(half)}, not code {code}")
    return offset.value(output, "held_v")


def found_at(settings, temp):
    """The sample's settings with calibration moved to another temperature."""
    if temp is None:
        return settings
    header = settings["folder"] / "header_calibration.spice"
    header.write_text(header_at(settings["header"].read_text(), temp=temp))
    return dict(settings, header=header)


def calibration_temperature():
    """Temperature of a calibration moved to one end of the range, from HELD_FOUND_AT, else None."""
    text = os.environ.get("HELD_FOUND_AT", "").strip()
    if not text:
        return None
    try:
        temp = float(text)
    except ValueError as error:
        raise ValueError(f"HELD_FOUND_AT={text!r} is not a temperature") from error
    if temp not in (COLD, HOT):
        raise ValueError(f"HELD_FOUND_AT must be {COLD} or {HOT}, not {text}")
    return int(temp)


def cross(settings, moved):
    """Code found at one end of the temperature range, read at the other end."""
    other = HOT if moved == COLD else COLD
    found = offset.calibrate(found_at(settings, moved), "held")
    code = found["code"]
    print(f"held: code {code} found at {moved} C, residual {found['residual_mv']:.3f} mV", flush=True)
    there = held_offset(settings, code, "found", temp=moved) * 1e3
    print(f"held: {moved} C {there:.3f} mV", flush=True)
    read = held_offset(settings, code, "moved", temp=other, start="found") * 1e3
    print(f"held: {other} C {read:.3f} mV", flush=True)
    print(f"code = {code}")
    print(f"calibrated_mv = {found['residual_mv']:.4f}")
    print(f"held_found_mv = {there:.4f}")
    print(f"held_cross_mv = {abs(read):.4f}")
    return 0


def yield_summary(logs, limit_mv=3.0):
    """Held reads at both ends of the temperature range over many samples, from their command logs.

    Returns the table and the logs that printed no held figures, which count as failed runs.
    """
    reads, failed = {"cold": [], "hot": []}, []
    for path in logs:
        figures = kit.values(Path(path).read_text()) if Path(path).is_file() else {}
        if "held_cold_mv" not in figures or "held_hot_mv" not in figures:
            failed.append(str(path))
            continue
        reads["cold"].append(figures["held_cold_mv"])
        reads["hot"].append(figures["held_hot_mv"])
    if not reads["cold"]:
        raise kit.SimulationError("no sample printed its held reads")
    lines = ["| read | samples | sigma (mV) | worst (mV) | over 3 mV |", "|---|---|---|---|---|"]
    for name, temp in (("cold", COLD), ("hot", HOT)):
        values = np.asarray(reads[name])
        worst = worst_absolute(values)
        over = int(np.sum(np.abs(values) > limit_mv))
        lines.append(f"| {temp} C | {values.size} | {np.std(values, ddof=1):.3f} | {worst:+.3f} | "
                     f"{over} ({100 * over / values.size:.1f} %) |")
    lines.append(f"\nfailed runs: {len(failed)}" + (f" ({', '.join(failed)})" if failed else ""))
    return "\n".join(lines) + "\n", failed


def main():
    if sys.argv[1:2] == ["--summary"]:
        table, failed = yield_summary(sys.argv[2:])
        print(table, end="")
        return 1 if failed else 0
    settings = offset.environment()
    settings["folder"].mkdir(parents=True, exist_ok=True)
    print(f"held: corner {settings['corner']}, sample {settings['seed']}", flush=True)
    moved = calibration_temperature()
    if moved is not None:
        return cross(settings, moved)

    found = offset.calibrate(settings, "held")
    code = found["code"]
    template = (found["pre"] - found["table"][model.MID]) * 1e3
    print(f"held: code {code}, residual {found['residual_mv']:.3f} mV, template shift {template:.3f} mV", flush=True)

    # read the held code where it was found, which checks the search's model of the sample
    found_here = held_offset(settings, code, "found") * 1e3
    print(f"held: found at {found_here:.3f} mV", flush=True)

    # read it at both ends of the temperature range
    cold = held_offset(settings, code, "cold", temp=COLD, start="found") * 1e3
    print(f"held: {COLD} C {cold:.3f} mV", flush=True)
    hot = held_offset(settings, code, "hot", temp=HOT, start="found") * 1e3
    print(f"held: {HOT} C {hot:.3f} mV", flush=True)

    # read it at both ends of each supply's range, unless a temperature record leaves them out
    supplies = []
    if os.environ.get("HELD_SUPPLY_READS", "1").strip() == "0":
        print("held: supply reads left out by HELD_SUPPLY_READS=0", flush=True)
    else:
        for vdd in SUPPLIES:
            supplies.append(held_offset(settings, code, f"vdd{vdd}", vdd=vdd, start="found") * 1e3)
            print(f"held: vdd {vdd} V {supplies[-1]:.3f} mV", flush=True)
        for vddd in LOGIC_SUPPLIES:
            supplies.append(held_offset(settings, code, f"vddd{vddd}", vddd=vddd, start="found") * 1e3)
            print(f"held: vddd {vddd} V {supplies[-1]:.3f} mV", flush=True)

    print(f"code = {code}")
    print(f"calibrated_mv = {found['residual_mv']:.4f}")
    print(f"template_mv = {template:.4f}")
    print(f"held_found_mv = {found_here:.4f}")
    print(f"held_model_error_mv = {abs(found_here - found['residual_mv']):.4f}")
    print(f"held_cold_mv = {cold:.4f}")
    print(f"held_hot_mv = {hot:.4f}")
    print(f"held_offset_mv = {abs(worst_absolute([cold, hot])):.4f}")
    if supplies:
        print(f"held_supply_mv = {abs(worst_absolute(supplies)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, ValueError) as error:
        print(f"held: {error}", file=sys.stderr)
        sys.exit(1)
