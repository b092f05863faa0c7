"""Space beside wide metal (layout/spaces.py), on small drawings with known answers."""

import pathlib
import re
import subprocess

import gdstk
import pytest

SCRIPT = pathlib.Path(__file__).with_name("spaces.py")
LAYERS = {1: 8, 2: 10, 4: 50}


def run(tmp_path, rectangles, cell="top"):
    """Draw (level, x0, y0, x1, y1) rectangles in cell top and run the script; returns status and findings."""
    library = gdstk.Library()
    top = library.new_cell("top")
    for level, *box in rectangles:
        top.add(gdstk.rectangle(tuple(box[:2]), tuple(box[2:]), layer=LAYERS[level]))
    gds = tmp_path / "drawn.gds"
    library.write_gds(str(gds))
    return script(gds, cell)


def script(gds, cell):
    result = subprocess.run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"cell={cell}"],
                            capture_output=True, text=True)
    counts, places, rule = {}, [], None
    for line in result.stdout.splitlines():
        head = re.match(r"(M\d\.[ef]): (\d+) spaces", line)
        place = re.match(r"  ([\d.]+) um at \((-?[\d.]+), (-?[\d.]+)\)$", line)
        if head:
            rule = head.group(1)
            counts[rule] = int(head.group(2))
        elif place:
            places.append((rule, *(float(value) for value in place.groups())))
        else:
            raise AssertionError(f"unparsed line: {line!r}")
    return result.returncode, counts, places


def found(counts):
    return {rule: count for rule, count in counts.items() if count}


def test_a_spine_beside_a_stub_is_caught_below_the_rule_only(tmp_path):
    print("a 3.19 um spine beside a 1.85 um stub, 0.235 and 0.24 um apart, stub on either side")
    for side in (1, -1):
        spine = (4, 0.0, 0.0, 3.19, 10.0) if side > 0 else (4, -3.19, 0.0, 0.0, 10.0)
        near = 3.19 + 0.235 if side > 0 else -3.19 - 0.235
        stub = (4, near, 3.0, near + side * 1.85, 7.0)
        status, counts, places = run(tmp_path, [spine, stub])
        assert status == 1 and found(counts) == {"M4.e": 1} and len(counts) == 10
        rule, distance, x, y = places[0]
        assert rule == "M4.e" and distance == pytest.approx(0.235) and y == pytest.approx(5.0)
        assert x == pytest.approx(side * (3.19 + 0.1175), abs=0.002)
        near = 3.19 + 0.24 if side > 0 else -3.19 - 0.24
        status, counts, _ = run(tmp_path, [spine, (4, near, 3.0, near + side * 1.85, 7.0)])
        assert status == 0 and found(counts) == {}


def test_only_lines_wider_than_the_rule_count(tmp_path):
    print("two 0.3 um lines 0.22 um apart pass Mn.e; a 0.4 um line beside a 0.3 um one does not")
    status, counts, _ = run(tmp_path, [(4, 0.0, 0.0, 0.3, 10.0), (4, 0.52, 0.0, 0.82, 10.0)])
    assert status == 0 and found(counts) == {}
    status, counts, places = run(tmp_path, [(4, 0.0, 0.0, 0.4, 10.0), (4, 0.62, 0.0, 0.92, 10.0)])
    assert status == 1 and found(counts) == {"M4.e": 1} and places[0][1] == pytest.approx(0.22)


def test_a_short_run_is_allowed(tmp_path):
    print("a stub 0.8 um long beside a wide line passes, 1.2 um long does not")
    spine = (4, 0.0, 0.0, 3.0, 10.0)
    status, counts, _ = run(tmp_path, [spine, (4, 3.235, 4.0, 3.6, 4.8)])
    assert status == 0 and found(counts) == {}
    status, counts, _ = run(tmp_path, [spine, (4, 3.235, 4.0, 3.6, 5.2)])
    assert status == 1 and found(counts) == {"M4.e": 1}


def test_metal1_has_its_own_width_and_space(tmp_path):
    print("a 0.35 um line 0.21 um from a 0.3 um one breaks M1.e but is narrow for M2.e")
    lines = [(0.0, 0.0, 0.35, 10.0), (0.56, 0.0, 0.86, 10.0)]
    status, counts, places = run(tmp_path, [(1, *box) for box in lines])
    assert status == 1 and found(counts) == {"M1.e": 1} and places[0][1] == pytest.approx(0.21)
    status, counts, _ = run(tmp_path, [(2, *box) for box in lines])
    assert status == 0 and found(counts) == {}


def test_very_wide_metal_needs_more_space(tmp_path):
    print("a 0.5 um line 0.5 um from a 10.5 um plate over 12 um breaks M4.f; 0.6 um apart it passes")
    plate = (4, 0.0, 0.0, 10.5, 12.0)
    status, counts, places = run(tmp_path, [plate, (4, 11.0, 0.0, 11.5, 12.0)])
    assert status == 1 and found(counts) == {"M4.f": 1} and places[0][1] == pytest.approx(0.5)
    status, counts, _ = run(tmp_path, [plate, (4, 11.1, 0.0, 11.6, 12.0)])
    assert status == 0 and found(counts) == {}


def test_missing_or_garbled_input_fails(tmp_path):
    print("a missing file, a missing cell and a file that is not GDS all fail")
    assert script(tmp_path / "none.gds", "top")[0] != 0
    assert run(tmp_path, [(4, 0.0, 0.0, 3.0, 10.0)], cell="other")[0] != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert script(garbled, "top")[0] != 0
