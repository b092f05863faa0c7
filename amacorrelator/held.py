"""Held-code offset over temperature and supply."""

import re
import sys

from . import kit, model, offset

COLD = -20
HOT = 85
SUPPLIES = (3.0, 3.6)

# The template's own DC product stayed within 0.05 mV over 20 tt samples, so the held decks run with
# the template quiet, in a fifth of the time, and add the shift found at the calibration.
HELD = """
* template and RF quiet, held code forced, half-LSB cell released
.param code={held_code} half=0
Rtmpl tmpl 0 50
Rrf rf 0 50
.option method=gear reltol=1e-4
.control
save v(out) v(ref) v(vddd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
tran 1n 200n 0 5n
let offset = v(out) - v(ref)
meas tran held avg offset from=150n to=200n
echo "held_v = $&held"
let rail = v(vddd)
meas tran rail_end find rail at=195n
{readback}
.endc
"""

CODE_LINES = [f"code{bit}" for bit in range(model.BITS)] + ["half"]


def held_body(code):
    """Deck body that forces a code with the half-LSB cell off and reads the code lines back."""
    if not 0 <= code < 1 << model.BITS:
        raise ValueError(f"code {code} is outside the DAC")
    readback = []
    for line in CODE_LINES:
        readback.append(f"meas tran {line}_end find v({line}) at=195n")
        readback.append(f'echo "line {line} $&{line}_end $&rail_end"')
    body = HELD.replace("{held_code}", str(code)).replace("{readback}", "\n".join(readback))
    return offset.channel(body)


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


def header_at(text, temp=None, vdd=None):
    """A corner's header with its temperature or analog supply replaced."""
    for key, pattern, wanted in (("temperature", r"^\.temp\s+\S+\s*$", temp),
                                 ("supply", r"^\.param\s+vdd\s*=\s*\S+\s*$", vdd)):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise kit.SimulationError(f"the header sets its {key} {len(found)} times, not once")
        if wanted is None:
            continue
        line = f".temp {wanted}" if key == "temperature" else f".param vdd={wanted}"
        text = re.sub(pattern, line, text, flags=re.M)
    return text


def worst_absolute(values_mv):
    """The figure of largest magnitude, with its sign."""
    values = [float(item) for item in values_mv]
    if not values or any(item != item or abs(item) == float("inf") for item in values):
        raise kit.SimulationError("no finite held offsets to choose from")
    return max(values, key=abs)


def held_offset(settings, code, name, temp=None, vdd=None):
    """out - ref with the code held and the template quiet, at another temperature or supply, on the
    same sample."""
    folder = settings["folder"]
    header = folder / f"header_{name}.spice"
    header.write_text(header_at(settings["header"].read_text(), temp, vdd))
    moved = dict(settings, header=header)
    output = kit.run(offset.deck(f"held code, {name}", moved, held_body(code)), folder, f"held_{name}")
    driven, half = code_from_lines(output)
    if driven != code or half:
        raise kit.SimulationError(f"the held deck drove code {driven}, half {int(half)}, not code {code}")
    return offset.value(output, "held_v")


def main():
    settings = offset.environment()
    settings["folder"].mkdir(parents=True, exist_ok=True)
    print(f"held: corner {settings['corner']}, sample {settings['seed']}", flush=True)
    found = offset.calibrate(settings, "held")
    code = found["code"]
    template = (found["pre"] - found["table"][model.MID]) * 1e3
    print(f"held: code {code}, residual {found['residual_mv']:.3f} mV, template shift {template:.3f} mV", flush=True)

    # read the held code where it was found, which checks the search's model of the sample
    found_at = held_offset(settings, code, "found") * 1e3 + template
    print(f"held: found at {found_at:.3f} mV", flush=True)

    # read the held code at both ends of the temperature range
    cold = held_offset(settings, code, "cold", temp=COLD) * 1e3 + template
    print(f"held: {COLD} C {cold:.3f} mV", flush=True)
    hot = held_offset(settings, code, "hot", temp=HOT) * 1e3 + template
    print(f"held: {HOT} C {hot:.3f} mV", flush=True)

    # read it at both ends of the supply range
    supplies = []
    for vdd in SUPPLIES:
        supplies.append(held_offset(settings, code, f"vdd{vdd}", vdd=vdd) * 1e3 + template)
        print(f"held: {vdd} V {supplies[-1]:.3f} mV", flush=True)

    print(f"code = {code}")
    print(f"calibrated_mv = {found['residual_mv']:.4f}")
    print(f"template_mv = {template:.4f}")
    print(f"held_found_mv = {found_at:.4f}")
    print(f"held_cold_mv = {cold:.4f}")
    print(f"held_hot_mv = {hot:.4f}")
    print(f"held_offset_mv = {abs(worst_absolute([cold, hot])):.4f}")
    print(f"held_supply_mv = {abs(worst_absolute(supplies)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, ValueError) as error:
        print(f"held: {error}", file=sys.stderr)
        sys.exit(1)
