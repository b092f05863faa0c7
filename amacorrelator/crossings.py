"""Figures table of the crossing corners from make crossings' logs."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["ss_hot_low", "ff_hot_low", "ff_cold_high", "ss_bcs_passives", "ff_wcs_passives"]
BENCHES = ["startup", "trips", "stability", "psrr", "noise", "headroom", "corr", "offset", "gain"]
BEGIN = ".. figures begin, written by python3 -m amacorrelator.crossings"
END = ".. figures end"

ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: ([-+0-9.eE]+)(?: ([^\s(]+))? \(([^)]*)\) at (\w+)")


class CrossingError(ValueError):
    pass


def read_log(text, corner):
    """Rows that one signoff sim log judged at the corner: name to (figure, unit, limit, met)."""
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if not match:
            if line.startswith("row "):
                raise CrossingError(f"unread row line {line.strip()!r}")
            continue
        name, status, figure, unit, limit, where = match.groups()
        if where != corner:
            raise CrossingError(f"{name} was judged at {where}, not {corner}")
        rows[name] = (float(figure), unit or "", limit, status == "met")
    return rows


def collect(folder):
    """Every row of every bench at every corner, with the logs that gave no row."""
    figures, failed = {}, []
    for bench in BENCHES:
        for corner in CORNERS:
            path = Path(folder) / f"{bench}.{corner}.log"
            rows = read_log(path.read_text(), corner) if path.is_file() else {}
            if not rows:
                failed.append(f"{bench} at {corner}")
            for name, row in rows.items():
                figures.setdefault(name, {})[corner] = row
    if not figures:
        raise CrossingError(f"no row in any log under {folder}")
    return figures, failed


def table(figures):
    """The figures as an RST list-table, a row a line, missed figures marked."""
    lines = [".. list-table:: Figures", "   :header-rows: 1", "", "   * - Row (limit)"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name, by_corner in figures.items():
        unit, limit = next(iter(by_corner.values()))[1:3]
        lines.append(f"   * - {name} ({limit}{', ' + unit if unit else ''})")
        for corner in CORNERS:
            if corner not in by_corner:
                lines.append("     - no figure")
                continue
            figure, _, _, met = by_corner[corner]
            lines.append(f"     - {figure:.4g}" + ("" if met else " (missed)"))
    return "\n".join(lines) + "\n"


def write(document, figures, failed):
    """Replace the figures between the document's markers."""
    text = Path(document).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise CrossingError(f"{document} needs one pair of figure markers")
    body = table(figures)
    if failed:
        body += "\nNo figure came from: " + ", ".join(failed) + ".\n"
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(document).write_text(f"{head}{BEGIN}\n\n{body}\n{END}{tail}")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m amacorrelator.crossings LOG_FOLDER DOCUMENT", file=sys.stderr)
        return 2
    figures, failed = collect(arguments[0])
    write(arguments[1], figures, failed)
    print(f"crossings: {len(figures)} rows written, {len(failed)} runs without a figure")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
