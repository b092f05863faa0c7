"""Core gain with the emitter metal counted.

Extraction here is capacitance only, so the metal between each emitter resistor and its units is
missing from the extracted core. This bench puts the resistance that layout/gilbert.py prints for each
path in series with that path's resistor and capacitor, and runs the core bench at 3.5, 6.85 and 10 GHz.
It stands in for resistance extraction of the matched paths.
"""

import json
import re
import sys
from pathlib import Path

from . import kit, offset

ROOT = Path(__file__).resolve().parent.parent
METAL = ROOT / "build" / "gds" / "gilbert_metal.json"
TONES = {"3g5": 3.5e9, "6g85": 6.85e9, "10g": 10e9}
EMITTERS = ("qa1", "qa2", "qb1", "qb2", "emitp", "emitn")

# Lines that ngspice logs and goes on past; either means the deck did not run as written
REFUSED = re.compile(r"no such command|Missing \.endc", re.I)


def load_metal(path=METAL):
    """The emitter path resistances (ohm) that the layout script wrote."""
    path = Path(path)
    if not path.exists():
        raise kit.SimulationError(f"{path} is missing; run make layout")
    try:
        paths = json.loads(path.read_text())["emitter_ohms"]
    except (ValueError, KeyError) as error:
        raise kit.SimulationError(f"{path} holds no emitter_ohms table") from error
    missing = [name for name in EMITTERS if name not in paths]
    if missing:
        raise kit.SimulationError(f"{path} gives no resistance for {', '.join(missing)}")
    found = {}
    for name in EMITTERS:
        try:
            found[name] = float(paths[name])
        except (TypeError, ValueError):
            found[name] = None
        if found[name] is None or not 0 < found[name] < 20:
            raise kit.SimulationError(f"{path} gives {paths[name]!r} ohm for {name}")
    return found


def with_metal(netlist, paths):
    """The netlist with each emitter resistor and capacitor moved behind its path's metal."""
    lines, inside, moved = [], False, {name: 0 for name in paths}
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "gilbert"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            for name, ohms in paths.items():
                lines.append(f"Rmetal_{name} {name} {name}_metal {ohms:.4f}")
            inside = False
        elif inside and len(words) > 4 and words[0][0] in "Xx" and {"rppd", "cap_cmim"} & set(words[3:5]):
            for position in (1, 2):
                if words[position] in paths:
                    moved[words[position]] += 1
                    words[position] = f"{words[position]}_metal"
                    line = " ".join(words)
        lines.append(line)
    short = [name for name, count in moved.items() if count != 2]
    if short:
        raise kit.SimulationError(f"no resistor and capacitor pair found on {', '.join(short)} in the netlist")
    return "\n".join(lines) + "\n"


def bench(tone):
    """The core bench's deck body at one tone frequency, with its includes made absolute."""
    text = (ROOT / "benches" / "core.sp").read_text()
    body = text.split("\n", 1)[1]
    body = body.replace(".include fixture.inc", f".include {ROOT / 'benches' / 'fixture.inc'}")
    body = re.sub(r"\.include \.\./spice/(\w+)\.spice", lambda match: f".include {ROOT / 'spice' / match.group(1)}.spice", body)
    body, count = re.subn(r"\.param ftone=[^ ]+", f".param ftone={tone:g}", body)
    if count != 1:
        raise kit.SimulationError("benches/core.sp no longer sets ftone in one .param line")
    lines = body.rstrip().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    return "\n".join(lines) + "\n"


def flatness(gains):
    return max(gains.values()) - min(gains.values())


def checked(output, name):
    """The log of one deck, refused if ngspice skipped a line of it."""
    found = REFUSED.search(output)
    if found:
        raise kit.SimulationError(f"{name}: ngspice logged '{found.group(0)}'")
    return output


def main(runner=kit.run, metal=METAL):
    settings = offset.environment()
    print(f"core_metal: corner {settings['corner']}", flush=True)
    paths = load_metal(metal)
    netlist = settings["folder"] / "metal.spice"
    netlist.write_text(with_metal(settings["netlist"].read_text(), paths))
    gains = {}
    for label, tone in TONES.items():
        deck = "\n".join([f"core gain at {tone / 1e9:g} GHz, emitter metal counted",
                          f".include {settings['header']}", f".include {netlist}", bench(tone), ".end", ""])
        name = f"core_{label}"
        found = offset.value(checked(runner(deck, settings["folder"], name), name), "gain_6g85_db")
        gains[label] = found
        print(f"core_metal: {tone / 1e9:g} GHz gain {found:.3f} dB", flush=True)
    for label, gain in gains.items():
        print(f"metal_gain_{label}_db = {gain:.4f}")
    print(f"metal_flatness_db = {flatness(gains):.4f}")
    return 0


def entry(runner=kit.run, metal=METAL):
    """main() as a command: 1, and no figure, on any failed or refused deck."""
    try:
        return main(runner, metal)
    except kit.SimulationError as error:
        print(f"core_metal: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry())
