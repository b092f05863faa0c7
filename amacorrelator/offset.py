"""Calibrated offset of one corner and mismatch sample.

Runs four short transistor decks through signoff's header and netlist, then applies the model's SAR
search to what they measured.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import kit, model

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CLOCK_FALLS = 37.5e-9
CLOCK_PERIOD = 50e-9


def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ.get("SIGNOFF_DIR", ".")),
            "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
            "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        }
    except KeyError as error:
        raise kit.SimulationError(f"{error.args[0]} is not set; run this through signoff") from error


def deck(title, settings, body):
    return "\n".join([
        title,
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        body,
        ".end",
        "",
    ])


def channel(extra):
    return f".include {BENCHES / 'fixture.inc'}\n{extra}"


PRE_TRIM = f"""
* template pulses every 50 ns at -5 dBm, RF quiet, code at mid-scale
.include {BENCHES / 'template.inc'}
Rrf rf 0 50
.option method=gear reltol=1e-4
.control
save v(out) v(ref)
tran 0.5n 350n 0 5n
let offset = v(out) - v(ref)
meas tran pre_trim avg offset from=250n to=350n
echo "pre_trim_v = $&pre_trim"
.endc
"""

# DAC settings in time order, each held for one window: (label the parser reads, source driven high)
DAC_SETTINGS = [("dac 0", None)] + [(f"bit {bit}", f"code{bit}") for bit in range(6)] + [("half 0", "half")]
DAC_WINDOW_NS = 350


def dac_steps_deck():
    """Code 0, then each bit alone, then the half-LSB cell alone, one window each, in one transient.

    A transient walks from one setting to the next, where fresh operating points at some codes and
    samples fail to converge on the quad's self-heating HBTs. Each window has its own measure name,
    because ngspice keeps a failed measure's old value.
    """
    lines = ["* DAC steps, template and RF quiet", f".include {BENCHES / 'supplies.inc'}"]
    for source in [f"code{bit}" for bit in range(6)] + ["half"]:
        points = ["0 0"]
        for index, (_, high) in enumerate(DAC_SETTINGS):
            level = "{vddd}" if high == source else "0"
            start = index * DAC_WINDOW_NS
            points += [f"{start + 1}n {level}", f"{start + DAC_WINDOW_NS}n {level}"]
        lines.append(f"V{source} {source}_source 0 pwl({' '.join(points)})")
        lines.append(f"R{source} {source}_source {source} 1k")
    lines += [
        "Rtmpl tmpl 0 50",
        "Rrf rf 0 50",
        "Xchannel rf tmpl ref out clk cmp vcc_good code0 code1 code2 code3 code4 code5 half vcc vddd 0 en channel_analog",
        f".include {ROOT / 'spice' / 'channel.spice'}",
        ".option method=gear reltol=1e-4",
        ".control",
        "save v(out) v(ref)",
        f"tran 1n {len(DAC_SETTINGS) * DAC_WINDOW_NS}n 0 5n",
        "let offset = v(out) - v(ref)",
    ]
    for index, (label, _) in enumerate(DAC_SETTINGS):
        end = (index + 1) * DAC_WINDOW_NS
        lines.append(f"meas tran level_{index} avg offset from={end - 50}n to={end}n")
        lines.append(f'echo "{label} $&level_{index}"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


NOISE = """
Vrf rf_source 0 dc 0 ac 1
Rrf rf_source rf 50
Rtmpl tmpl 0 50
.control
noise v(out, ref) Vrf dec 20 1k 20meg
setplot noise2
echo "noise_v = $&onoise_total"
.endc
"""

# bisection of the threshold, as offsets of inp from ref
SEARCH_LOW = -3e-3
SEARCH_HIGH = 3e-3
SEARCH_DECISIONS = 9
READ_DELAY = 20e-9


def threshold_deck():
    """Bisection of the threshold in one transient, one trial every two clock periods.

    The first decision of each trial lets the preamplifier settle from the last step, and the second
    is read 20 ns after its falling edge. The trial is then moved by altering a DC source while the
    transient is stopped, so the latch and the hold capacitors keep their history as in a search.
    """
    lines = [
        "* comparator through its limiters: inp bisects the threshold against ref",
        "Vvddd vddd 0 {vddd}",
        "Vvcc vcc 0 {vdd}",
        "Vref ref_source 0 0.6",
        "Rref ref_source ref 50",
        "Vcentre centre 0 0.6",
        "Vtrial trial_source centre dc 0",
        "Rtrial trial_source inp 1k",
        "Vclk clk_source 0 pulse(0 {vddd} 12.5n 0.5n 0.5n 24.5n 50n)",
        "Rclk clk_source clk 50",
        "Xcomparator inp ref clk cmp vddd vcc 0 comparator",
        "Ccmp cmp 0 5f",
        ".option method=gear reltol=1e-4",
        ".control",
        "save v(cmp) v(vddd)",
        f"let low = {SEARCH_LOW}",
        f"let high = {SEARCH_HIGH}",
        "let trial = (low + high) / 2",
        "alter vtrial dc = $&trial",
    ]
    end = CLOCK_FALLS + CLOCK_PERIOD * (2 * SEARCH_DECISIONS - 1) + READ_DELAY + 5e-9
    for decision in range(SEARCH_DECISIONS):
        read = CLOCK_FALLS + CLOCK_PERIOD * (2 * decision + 1) + READ_DELAY
        lines += [
            "",
            f"* trial {decision}",
            f"stop when time = {read * 1e9:g}n",
            f"tran 0.5n {end * 1e9:g}n 0 2n" if decision == 0 else "resume",
            "let last = length(time) - 1",
            "let share = v(cmp)[last] / v(vddd)[last]",
            f'echo "decision {decision} trial_v $&trial cmp_share $&share"',
            "if share > 0.5",
            "  let high = trial",
            "else",
            "  let low = trial",
            "end",
            "let trial = (low + high) / 2",
            "alter vtrial dc = $&trial",
        ]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


THRESHOLD = threshold_deck()


def parse_dac(output):
    """out - ref at code 0, with each bit alone, and with the half-LSB cell alone."""
    zero, bits, half = None, {}, None
    for line in output.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] not in ("dac", "bit", "half"):
            continue
        try:
            index, value = int(words[1]), float(words[2])
        except ValueError as error:
            raise kit.SimulationError(f"unreadable DAC line {line.strip()!r}") from error
        if words[0] == "dac":
            zero = value
        elif words[0] == "bit":
            bits[index] = value
        else:
            half = value
    if zero is None or half is None or sorted(bits) != list(range(model.BITS)):
        raise kit.SimulationError("the DAC deck did not report code 0, every bit and the half-LSB cell")
    return zero, bits, half


def dac_table(zero, bits):
    """out - ref for all 64 codes, from code 0 and each bit's own step."""
    steps = [bits[bit] - zero for bit in range(model.BITS)]
    return model.step_table(zero, steps), steps


def threshold_from_search(output):
    """Input offset of the comparator, from the decisions of the bisection deck."""
    low, high = SEARCH_LOW, SEARCH_HIGH
    decisions = [line.split() for line in output.splitlines() if line.startswith("decision ")]
    if len(decisions) != SEARCH_DECISIONS:
        raise kit.SimulationError(f"the threshold deck made {len(decisions)} decisions, not {SEARCH_DECISIONS}")
    for index, words in enumerate(decisions):
        try:
            if len(words) != 6 or words[2] != "trial_v" or words[4] != "cmp_share" or int(words[1]) != index:
                raise ValueError
            trial, share = float(words[3]), float(words[5])
            if not np.isfinite([trial, share]).all():
                raise ValueError
        except ValueError as error:
            raise kit.SimulationError(f"unreadable decision {' '.join(words)!r}") from error

        # check the deck's own bisection, which also catches a swapped or reordered decision
        if abs(trial - (low + high) / 2) > 1e-8:
            raise kit.SimulationError(f"decision {index} tried {trial} V, not the middle of {low} to {high} V")
        if 0.2 <= share <= 0.8:
            raise kit.SimulationError(f"the comparator did not decide at {trial * 1e3:.4f} mV (cmp at {share:.2f} of vddd)")
        if share > 0.8:
            high = trial
        else:
            low = trial

    if low == SEARCH_LOW or high == SEARCH_HIGH:
        raise kit.SimulationError("the threshold lies outside the searched range")
    return (low + high) / 2


def value(output, name):
    found = kit.values(output)
    if name not in found:
        raise kit.SimulationError(f"the deck did not print {name}")
    return found[name]


def calibrate(settings, label="offset"):
    """Measure one sample at its corner and run the SAR search on what was measured."""
    folder = settings["folder"]
    pre = value(kit.run(deck("pre-trim offset", settings, channel(PRE_TRIM)), folder, "pre_trim"), "pre_trim_v")
    print(f"{label}: pre-trim {pre * 1e3:.3f} mV", flush=True)
    zero, bits, half = parse_dac(kit.run(deck("DAC steps", settings, dac_steps_deck()), folder, "dac"))
    table, steps = dac_table(zero, bits)
    noise = value(kit.run(deck("output noise", settings, channel(NOISE)), folder, "noise"), "noise_v")
    threshold = threshold_from_search(kit.run(deck("comparator threshold", settings, THRESHOLD), folder, "threshold"))
    print(f"{label}: threshold {threshold * 1e3:.4f} mV", flush=True)

    # search with the template's own DC product and a fresh noise draw at every decision
    output = model.table_output(table * 1e3, (half - zero) * 1e3, (pre - table[model.MID]) * 1e3)
    rng = np.random.default_rng(settings["seed"])
    code, residual, decisions = model.binary_search(output, threshold * 1e3, noise * 1e3, rng)
    for index, (trial, level) in enumerate(decisions):
        print(f"{label}: trial {index} code {trial} out - ref {level:.3f} mV", flush=True)
    return {"pre": pre, "table": table, "steps": steps, "noise": noise, "threshold": threshold,
            "code": code, "residual_mv": residual, "decisions": decisions}


def main():
    settings = environment()
    print(f"offset: corner {settings['corner']}, sample {settings['seed']}", flush=True)
    found = calibrate(settings)
    table = found["table"]

    span = (table[63] - table[0]) / 2
    print(f"lsb_mv = {(table[63] - table[0]) / 63 * 1e3:.4f}")
    print(f"span_mv = {span * 1e3:.3f}")
    print(f"threshold_mv = {found['threshold'] * 1e3:.4f}")
    print(f"noise_mv = {found['noise'] * 1e3:.4f}")
    print(f"code = {found['code']}")
    print(f"pre_trim_mv = {abs(found['pre']) * 1e3:.4f}")
    print(f"residual_mv = {abs(found['residual_mv']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kit.SimulationError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
