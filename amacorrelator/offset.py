"""Calibrated offset of one corner and mismatch sample.

Runs four short transistor decks through signoff's header and netlist in one ngspice process, then
applies the model's SAR search to what they measured.
"""

import argparse
import csv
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


# The run starts from the operating point with the pulses already running. At slow the period from
# 50 to 100 ns read within 2 uV of the one from 300 to 350 ns, so one period is averaged there.
PRE_TRIM = f"""
* template pulses every 50 ns at -5 dBm, RF quiet, code at mid-scale
.include {BENCHES / 'template.inc'}
Rrf rf 0 50
.option method=gear reltol=1e-4
.control
save v(out) v(ref)
tran 0.5n 100n 0 5n
let offset = v(out) - v(ref)
meas tran pre_trim avg offset from=50n to=100n
echo "pre_trim_v = $&pre_trim"
.endc
"""

# DAC settings in time order: label the parser reads, source driven high, window in ns
# Code 0 is the operating point. The half-LSB cell comes second, so that no step is larger than bit
# 5's 16 LSB from bit 4, and each window is read over its last 25 ns, where at slow every step had
# settled to within 0.1 LSB.
DAC_SETTINGS = [("dac 0", None, 50), ("half 0", "half", 150), ("bit 0", "code0", 175), ("bit 1", "code1", 175),
                ("bit 2", "code2", 200), ("bit 3", "code3", 200), ("bit 4", "code4", 225), ("bit 5", "code5", 225)]
DAC_READ_NS = 25


def dac_steps_deck():
    """Code 0, then the half-LSB cell alone, then each bit alone, one window each, in one transient.

    A transient walks from one setting to the next, where fresh operating points at some codes and
    samples fail to converge on the quad's self-heating HBTs. Each window has its own measure name,
    because ngspice keeps a failed measure's old value.
    """
    ends = np.cumsum([window for _, _, window in DAC_SETTINGS])
    starts = ends - [window for _, _, window in DAC_SETTINGS]
    lines = ["* DAC steps, template and RF quiet", f".include {BENCHES / 'supplies.inc'}"]
    for source in [f"code{bit}" for bit in range(6)] + ["half"]:
        points = ["0 0"]
        for (_, high, _), start, end in zip(DAC_SETTINGS, starts, ends):
            level = "{vddd}" if high == source else "0"
            points += [f"{start + 1}n {level}", f"{end}n {level}"]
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
        f"tran 1n {ends[-1]}n 0 5n",
        "let offset = v(out) - v(ref)",
    ]
    for index, ((label, _, _), end) in enumerate(zip(DAC_SETTINGS, ends)):
        lines.append(f"meas tran level_{index} avg offset from={end - DAC_READ_NS}n to={end}n")
        lines.append(f'echo "{label} $&level_{index}"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# The integrated noise is the current plot after the analysis. Its number depends on the decks
# run before it in the same process, so no setplot names it.
# A 1e12 ohm shunt on every node lets the operating point converge on every sample: without it, one
# fast sample's gmin and source stepping failed on the quad's self-heating HBTs. The shunts' own
# noise is 4kT / 1e12, 0.13 nV per root hertz on a 1 Mohm node.
NOISE = """
Vrf rf_source 0 dc 0 ac 1
Rrf rf_source rf 50
Rtmpl tmpl 0 50
.option rshunt=1e12
.control
noise v(out, ref) Vrf dec 20 1k 20meg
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
        "",
        "* keep the search's vectors in the const plot, which every later plot sees, also after other decks",
        "setplot const",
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


def run_together(settings, decks, name="sample"):
    """Run several decks in one ngspice process and return each one's output by name.

    Each deck is its own circuit, sourced in turn, so the kit loads once for all of them. The header
    sets the sample's seed in every circuit, which therefore draws the same mismatch as a deck run alone.
    """
    folder = Path(settings["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{len(decks)} decks of one sample", ".control"]
    for deck_name, text in decks.items():
        (folder / f"{deck_name}.sp").write_text(text)
        lines += [f'echo "deck {deck_name}"', f"source {deck_name}.sp"]
    lines += ['echo "deck end"', ".endc", ".end", ""]
    return sections(kit.run("\n".join(lines), folder, name), list(decks))


def sections(output, names):
    """Split a joint run's output at the marks that it echoes before each deck."""
    found, current = {}, None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "deck":
            current = words[1]
            found.setdefault(current, [])
        elif current is not None:
            found[current].append(line)
    if "end" not in found or any(name not in found for name in names):
        raise kit.SimulationError("the joint run stopped before every deck had run")
    return {name: "\n".join(found[name]) for name in names}


def calibrate(settings, label="offset"):
    """Measure one sample at its corner and run the SAR search on what was measured."""
    print(f"{label}: pre-trim, DAC steps, noise and threshold decks in one ngspice run", flush=True)
    outputs = run_together(settings, {
        "pre_trim": deck("pre-trim offset", settings, channel(PRE_TRIM)),
        "dac": deck("DAC steps", settings, dac_steps_deck()),
        "noise": deck("output noise", settings, channel(NOISE)),
        "threshold": deck("comparator threshold", settings, THRESHOLD),
    })
    pre = value(outputs["pre_trim"], "pre_trim_v")
    print(f"{label}: pre-trim {pre * 1e3:.3f} mV", flush=True)
    zero, bits, half = parse_dac(outputs["dac"])
    table, steps = dac_table(zero, bits)
    noise = value(outputs["noise"], "noise_v")
    threshold = threshold_from_search(outputs["threshold"])
    print(f"{label}: threshold {threshold * 1e3:.4f} mV", flush=True)

    # search with the template's own DC product and a fresh noise draw at every decision
    output = model.table_output(table * 1e3, (half - zero) * 1e3, (pre - table[model.MID]) * 1e3)
    rng = np.random.default_rng(settings["seed"])
    code, residual, decisions = model.binary_search(output, threshold * 1e3, noise * 1e3, rng)
    for index, (trial, level) in enumerate(decisions):
        print(f"{label}: trial {index} code {trial} out - ref {level:.3f} mV", flush=True)
    return {"pre": pre, "table": table, "steps": steps, "noise": noise, "threshold": threshold,
            "code": code, "residual_mv": residual, "decisions": decisions}


def weight_errors(steps):
    """Each bit's step against its binary weight, in LSB of the end-point line through codes 0 and 63."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (model.BITS,) or not np.all(np.isfinite(steps)):
        raise kit.SimulationError(f"need {model.BITS} finite DAC steps, got {steps.shape}")
    lsb = steps.sum() / ((1 << model.BITS) - 1)
    if lsb <= 0:
        raise kit.SimulationError(f"the DAC's end-point LSB is {lsb * 1e3:.4f} mV, not positive")
    return steps / lsb - 2.0 ** np.arange(model.BITS), lsb


def trim_yield(pre_trim_mv, span_mv):
    """Spread of pre-trim offsets against the trim span: mean, sigma, span over sigma and misses."""
    values = np.asarray(pre_trim_mv, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise kit.SimulationError(f"need at least two finite pre-trim offsets, got {values.size}")
    if not np.isfinite(span_mv) or span_mv <= 0:
        raise kit.SimulationError(f"the trim span is {span_mv} mV")
    sigma = float(np.std(values, ddof=1))
    return {"samples": int(values.size), "mean_mv": float(values.mean()), "sigma_mv": sigma,
            "worst_mv": float(np.max(np.abs(values))), "span_mv": float(span_mv),
            "span_sigma": float(span_mv / sigma), "out_of_range": int(np.sum(np.abs(values) > span_mv))}


def read_rows(paths, row):
    """Figures of one row from signoff's values.csv files, by corner, in file order."""
    found = {}
    for path in paths:
        count = 0
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record.get("row") != row:
                    continue
                try:
                    number = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise kit.SimulationError(f"unreadable {row} value {record.get('value')!r} in {path}") from error
                found.setdefault(record["where"].split()[0], []).append(number)
                count += 1
        # signoff writes no figure of a row with a failed run, so an empty file means a failed corner
        if count == 0:
            raise kit.SimulationError(f"no {row} figures in {path}")
    return found


def yield_report(pre_paths, span_paths):
    """Table of the pre-trim spread and trim span at each corner that both runs reached."""
    offsets = read_rows(pre_paths, "pre_trim_yield")
    spans = read_rows(span_paths, "trim_span_yield")
    lines = ["| corner | samples | mean (mV) | sigma (mV) | worst (mV) | span (mV) | span / sigma | out of range |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, values in offsets.items():
        if corner not in spans:
            raise kit.SimulationError(f"no trim span at {corner}")
        found = trim_yield(values, spans[corner][0])
        print(f"yield: {corner}, {found['samples']} samples, sigma {found['sigma_mv']:.3f} mV, "
              f"span {found['span_mv']:.3f} mV", file=sys.stderr, flush=True)
        lines.append(f"| {corner} | {found['samples']} | {found['mean_mv']:.2f} | {found['sigma_mv']:.2f} | "
                     f"{found['worst_mv']:.2f} | {found['span_mv']:.2f} | {found['span_sigma']:.2f} | "
                     f"{found['out_of_range']} |")
    return "\n".join(lines) + "\n"


def pre_trim_main(settings):
    print(f"offset: pre-trim alone, corner {settings['corner']}, sample {settings['seed']}", flush=True)
    output = kit.run(deck("pre-trim offset", settings, channel(PRE_TRIM)), settings["folder"], "pre_trim")
    print(f"pre_trim_signed_mv = {value(output, 'pre_trim_v') * 1e3:.4f}")
    return 0


def weights_main(settings):
    print(f"offset: DAC steps alone, corner {settings['corner']}, sample {settings['seed']}", flush=True)
    output = kit.run(deck("DAC steps", settings, dac_steps_deck()), settings["folder"], "dac")
    zero, bits, half = parse_dac(output)
    table, steps = dac_table(zero, bits)
    errors, lsb = weight_errors(steps)
    for bit, (step, error) in enumerate(zip(steps, errors)):
        print(f"offset: bit {bit} step {step * 1e3:.4f} mV, {error:+.4f} LSB from {1 << bit}", flush=True)
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"span_mv = {(table[63] - table[0]) / 2 * 1e3:.3f}")
    print(f"half_step_lsb = {(half - zero) / lsb:.4f}")
    print(f"weight_error_lsb = {np.max(np.abs(errors)):.4f}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--pre-trim", action="store_true", help="run the pre-trim deck alone")
    mode.add_argument("--weights", action="store_true", help="run the DAC steps deck alone")
    mode.add_argument("--yield", dest="pre_paths", nargs="+", metavar="CSV",
                      help="summarise pre_trim_yield rows of these values.csv files")
    parser.add_argument("--span", nargs="+", metavar="CSV", help="values.csv files with the trim_span_yield rows")
    options = parser.parse_args(arguments)

    if options.pre_paths:
        if not options.span:
            parser.error("--yield needs --span")
        print(yield_report(options.pre_paths, options.span), end="")
        return 0
    settings = environment()
    if options.pre_trim:
        return pre_trim_main(settings)
    if options.weights:
        return weights_main(settings)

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
    except (kit.SimulationError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
