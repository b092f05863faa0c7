"""Electrical table of the datasheet from a sign-off run's figures."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")

# where each bench's figure comes from
SOURCES = {
    "model": "model against transistors, extracted core",
    "offset": "model's search on transistor figures, extracted core, 20 samples a corner",
    "held": "transistors, extracted core, 20 samples at tt",
    "logic": "RTL and cell netlist in Icarus",
    "flow": "OpenROAD flow, slow and fast Liberty",
    "core": "extracted core alone (signoff/core.toml)",
    "core_metal": "extracted core alone with the printed emitter metal in series (signoff/core.toml)",
    "trips": "transistors, bias block and power-on reset alone",
    "stability": "transistors, op-amp in the lowpass with the bias block and comparator, no core",
}
DEFAULT_SOURCE = "transistors, extracted core"
# the calib bench runs the whole channel with the SAR's cell netlist
CALIB_SOURCE = f"{DEFAULT_SOURCE}, SAR's cells on transistors"
ROW_SOURCES = {
    "offset_pre_trim": f"{DEFAULT_SOURCE}, 20 samples a corner",
    "cal_time": CALIB_SOURCE,
    "calibrated_offset": f"{CALIB_SOURCE}, 27 uA pulled from outn (1.5 Mohm at slow)",
    "calib_code": CALIB_SOURCE,
    "vce_max": f"{DEFAULT_SOURCE}, en low for 5.8 us before it rises",
}


class TableError(ValueError):
    pass


def rows_of(config):
    """Rows of a configuration and the files it includes, in order, by name."""
    table = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in table:
        rows += rows_of(ROOT / table["include"])
    rows += table.get("spec", [])
    return rows


def read_values(path):
    """Figures by row and corner, from a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise TableError(f"unreadable value {record['value']!r} for {record['row']}") from error
            corner = record["where"].split()[0] if record["where"] else ""
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def worst(row, values):
    """The figure nearest to failing its limit, or the largest for a row with neither bound."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    if "min" in row and "max" in row:
        return min(values, key=lambda value: min(value - row["min"], row["max"] - value))
    return max(values)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def status(row, figures):
    """met, or missed where a corner's figure lies outside a bound; stretch rows say so."""
    inside = all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for value in figures)
    return ("met" if inside else "missed") + (" (stretch)" if row.get("stretch") else "")


def number(value):
    return "-" if value is None else f"{value:.4g}"


def entries(rows, values, run):
    """One line a row: name, limit, min, typical, max over the corners, source and run."""
    lines = []
    for row in rows:
        name = row["name"]
        if name not in values:
            raise TableError(f"the run has no figure for row {name}")
        figures = {corner: worst(row, found) for corner, found in values[name].items()}
        unknown = set(figures) - set(CORNERS)
        if unknown:
            raise TableError(f"row {name} has figures at unknown corners {sorted(unknown)}")
        present = [figures[corner] for corner in CORNERS if corner in figures]
        bench = row["figure"].split(".")[0]
        note = " (stretch)" if row.get("stretch") else ""
        if row.get("samples"):
            note += f", worst of {row['samples']} samples"
        source = ROW_SOURCES.get(name, SOURCES.get(bench, DEFAULT_SOURCE))
        lines.append([row.get("about", name) + note, limit_text(row),
                      number(min(present)) if len(present) > 1 else "-",
                      number(figures.get("tt")),
                      number(max(present)) if len(present) > 1 else "-",
                      source, run, name, status(row, present), row.get("samples")])
    return lines


def table(lines, title):
    """An RST list-table."""
    text = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 30 12 7 7 7 20 5 8", ""]
    header = ["Parameter", "Limit", "Min", "Typ", "Max", "Source", "Run", "Status"]
    for cells in [header] + [line[:7] + [line[8]] for line in lines]:
        # an empty cell, since a lone dash would open a nested list
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell != "-" else "     -" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def markdown(lines):
    """The same rows as a Markdown table, for the README."""
    text = ["| row | limit | min | typ | max | status | source | run |", "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        name = line[7] + (f", worst of {line[9]} samples" if line[9] else "")
        text.append(f"| {name} | {line[1]} | {' | '.join(line[2:5])} | {line[8]} | {line[5]} | {line[6]} |")
    return "\n".join(text) + "\n"


def replace_block(text, block):
    """Put the block between the README's results markers."""
    begin, end = "<!-- results begin -->", "<!-- results end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError("the README does not hold one pair of results markers")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    return f"{head}{begin}\n{block}{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet's electrical tables from a run")
    parser.add_argument("--run", required=True, help="name of the run in the README")
    parser.add_argument("--channel", default="build/signoff/amacorrelator/spec/values.csv")
    parser.add_argument("--core", default="build/signoff/core/spec/values.csv")
    parser.add_argument("--out", default="doc/electrical.rst")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        channel = entries(rows_of(ROOT / "signoff/amacorrelator.toml"), read_values(args.channel), args.run)
        core = entries(rows_of(ROOT / "signoff/core.toml"), read_values(args.core), args.run)
    except (OSError, TableError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    locked = {row["name"] for row in rows_of(ROOT / "signoff/amacorrelator.limits.toml")}
    text = [".. Generated by amacorrelator/datasheet.py from the figures of run " + args.run + "; do not edit.", "",
            table([line for line in channel if line[7] in locked] + core, "Electrical characteristics"), "",
            table([line for line in channel if line[7] not in locked], "Further characteristics")]
    Path(args.out).write_text("\n".join(text))
    print(f"datasheet: wrote {args.out} with {len(channel) + len(core)} rows")
    readme = Path(args.readme)
    try:
        readme.write_text(replace_block(readme.read_text(), markdown(channel + core)))
    except (OSError, TableError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote the results table of {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
