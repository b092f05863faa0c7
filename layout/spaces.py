# Space beside wide metal: the kit's rules M1.e, M1.f, Mn.e and Mn.f on a drawn cell.
#
# The kit's KLayout deck runs these rules as a separation of each metal from its own wide part. In
# KLayout 0.30.8 that separation marks a narrow line beside a wide one but not two lines that are both
# wide, so this script stands in for the four rules. It takes their values from the kit's own table
# and stops on any space under a rule.
#
#   klayout -b -r layout/spaces.py -rd gds=build/gds/gilbert.gds -rd cell=gilbert

import json
import os
import pathlib
import sys

import pya

# Metal levels, their GDS layer and the prefix of their rules in the kit's table
LEVELS = (("Metal1", (8, 0), "M1", "M1"), ("Metal2", (10, 0), "M2", "Mn"), ("Metal3", (30, 0), "M3", "Mn"),
          ("Metal4", (50, 0), "M4", "Mn"), ("Metal5", (67, 0), "M5", "Mn"))
TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def fail(message):
    """Stop with exit status 1; KLayout ends a SystemExit that carries a message with status 0."""
    print(message, file=sys.stderr)
    sys.exit(1)


def rules(pdk_root):
    """(rule, level, layer, space, width, run) in um for every level, from the kit's table."""
    values = json.loads((pathlib.Path(pdk_root) / TABLE).read_text())["drc_rules"]
    found = []
    for level, layer, name, key in LEVELS:
        for suffix in ("e", "f"):
            found.append((f"{name}.{suffix}", level, layer, float(values[f"{key}_{suffix}"]),
                          float(values[f"{key}_{suffix}_w"]), float(values[f"{key}_{suffix}_cr"])))
    return found


def spaces(layout, cell, rule):
    """Spaces under the rule's value beside metal wider than its width, over a run longer than its run."""
    _, _, layer, space, width, run = rule
    dbu = layout.dbu
    index = layout.find_layer(*layer)
    if index is None:
        return []
    metal = pya.Region(cell.begin_shapes_rec(index)).merged()
    # the wide part: what survives shrinking by half the width and growing back
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    wide_edges = metal.edges() & wide.edges()
    pairs = metal.edges().separation_check(wide_edges, round(space / dbu), False, pya.Metrics.Euclidian, None,
                                           round(run / dbu) + 1, None)
    found = {}
    for pair in pairs.each():
        # each space is found from both sides when both lines are wide; keep it once
        key = frozenset(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                        for edge in (pair.first, pair.second))
        centre = pair.bbox().center()
        found[key] = (centre.x * dbu, centre.y * dbu, pair.distance() * dbu)
    return sorted(found.values())


def check(gds, cell_name, pdk_root):
    """Print every rule's count and each space under it; returns the number of spaces found."""
    if not pathlib.Path(gds).is_file():
        fail(f"no layout at {gds}")
    layout = pya.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"no cell {cell_name} in {gds}")
    total = 0
    for rule in rules(pdk_root):
        name, level, _, space, width, run = rule
        found = spaces(layout, cell, rule)
        total += len(found)
        print(f"{name}: {len(found)} spaces under {space:.2f} um beside {level} wider than {width:.2f} um "
              f"over more than {run:.1f} um")
        for x, y, distance in found:
            print(f"  {distance:.3f} um at ({x:.3f}, {y:.3f})")
    return total


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    given = globals()
    if "gds" not in given or "cell" not in given:
        fail("give -rd gds=FILE -rd cell=NAME")
    total = check(given["gds"], given["cell"], pdk_root)
    if total:
        fail(f"{total} spaces under the kit's rules beside wide metal in {given['cell']}")


if __name__ == "__main__":
    main()
