"""Core layout script: vias, unit order, trunks and the picture."""

import os
import pathlib
import subprocess
import sys
from collections import Counter, defaultdict

import gdstk
import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import gilbert  # noqa: E402
import metal  # noqa: E402
import parts  # noqa: E402
import render  # noqa: E402


def boxes(cell, layer):
    return [tuple(round(v, 3) for v in (*polygon.bounding_box()[0], *polygon.bounding_box()[1]))
            for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def test_via_array_fills_a_contact_strip():
    print("checking a via row on a 0.3 um contact strip")
    cell = gdstk.Cell("strip")
    draw = gilbert.Drawing(cell)
    assert draw.vias(1, (0.0, 0.0, 1.0, 0.3), 0.06, 0.055) == 2
    for x0, y0, x1, y1 in boxes(cell, gilbert.VIA[1]):
        assert x1 - x0 == pytest.approx(0.19) and y1 - y0 == pytest.approx(0.19)
        assert x0 >= 0.06 - 1e-9 and x1 <= 0.94 + 1e-9 and y0 >= 0.055 - 1e-9 and y1 <= 0.245 + 1e-9


def test_via_array_takes_boxes_in_either_order():
    print("checking a box given right to left")
    first, second = gdstk.Cell("a"), gdstk.Cell("b")
    assert gilbert.Drawing(first).vias(2, (0.0, 0.0, 2.0, 1.0)) == gilbert.Drawing(second).vias(2, (2.0, 1.0, 0.0, 0.0))
    assert sorted(boxes(first, gilbert.VIA[2])) == sorted(boxes(second, gilbert.VIA[2]))


def test_via_array_refuses_a_box_too_small():
    print("checking that a narrow box gets no via")
    with pytest.raises(ValueError):
        gilbert.Drawing(gdstk.Cell("narrow")).vias(1, (0.0, 0.0, 0.25, 2.0))


def test_quad_rows_are_common_centroid():
    print("checking the quad's unit order")
    places = defaultdict(list)
    for row in range(gilbert.ROWS):
        order = gilbert.quad_row(row)
        assert len(order) == gilbert.COLUMNS and order[0] is None and order[-1] is None
        # the right half mirrors the left with each device's partner
        for column, name in enumerate(order):
            partner = order[gilbert.COLUMNS - 1 - column]
            assert partner == (name and gilbert.PARTNER[name])
            if name:
                places[name].append((gilbert.column_x(column), row))
    assert sorted(places) == ["qa1", "qa2", "qb1", "qb2"]
    for name, spots in places.items():
        assert len(spots) == 16
        assert sum(x for x, _ in spots) == pytest.approx(0.0)
        assert sum(row for _, row in spots) / 16 == pytest.approx((gilbert.ROWS - 1) / 2)
        # every device sits at every distance from the axis equally often, and twice in every row
        assert set(Counter(abs(x) for x, _ in spots).values()) == {4}
        assert set(Counter(row for _, row in spots).values()) == {2}


def test_crossed_tracks_swap_on_the_right():
    print("checking the bands on each side of a crossed row")
    tracks = {"outp": (4.3, 5.1), "outn": (5.7, 6.5), "qa1": (3.8, 5.8), "qa2": (0.6, 2.6)}
    assert gilbert.side_tracks(tracks, True, -4.0) == tracks
    assert gilbert.side_tracks(tracks, False, 4.0) == tracks
    right = gilbert.side_tracks(tracks, True, 4.0)
    assert right == {"outp": (5.7, 6.5), "outn": (4.3, 5.1), "qa1": (0.6, 2.6), "qa2": (3.8, 5.8)}


def test_pair_row_is_common_centroid_with_equal_second_moments():
    print("checking the pair's unit order")
    order = gilbert.pair_row()
    assert len(order) == gilbert.COLUMNS and order[0] is None and order[-1] is None
    moments = []
    for name in ("emitp", "emitn"):
        spots = [gilbert.column_x(column) for column, each in enumerate(order) if each == name]
        assert len(spots) == 4 and sum(spots) == pytest.approx(0.0)
        moments.append(sum(x * x for x in spots) / 4)
    assert moments[0] == pytest.approx(moments[1])

    # the right half is the left one mirrored with the two devices exchanged
    for column, name in enumerate(order):
        partner = order[gilbert.COLUMNS - 1 - column]
        assert partner == (name and gilbert.PAIR_PARTNER[name])


def stand_in_parts(folder):
    """Small cells under the PCells' names, enough for the script to place them."""
    for name in gilbert.PARTS:
        library = gdstk.Library()
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=128))
        library.write_gds(str(folder / f"{name}.gds"))


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's npn13G2 cell")
def test_trunks_are_equal(tmp_path):
    print("building the core on stand-in PCells")
    stand_in_parts(tmp_path)
    library, squares, draw = gilbert.build(os.environ["PDK_ROOT"], str(tmp_path))
    assert sorted(squares) == ["emitn", "emitp", "qa1", "qa2", "qb1", "qb2"]
    counts = [count for count, _ in squares.values()]
    assert counts == pytest.approx([8.0 / 3.0] * 6)
    vias = [tuple(sorted(each.items())) for _, each in squares.values()]
    assert len(set(vias)) == 1 and all(count > 0 for _, count in vias[0])

    # every port is labelled once on metal in the top cell
    top = next(cell for cell in library.cells if cell.name == "gilbert")
    labels = Counter(label.text for label in top.labels)
    assert labels == Counter(["rfp", "rfn", "lop", "lon", "outp", "outn", "vtail", "vcc", "gnd"])
    assert {label.texttype for label in top.labels} == {gilbert.LABEL_TYPE}

    # rfp and rfn come out side by side next to the axis
    pins = {label.text: label.origin for label in top.labels}
    assert pins["rfp"][0] == pytest.approx(pins["rfn"][0]) and abs(pins["rfp"][0]) < 3.0
    assert abs(pins["rfp"][1] - pins["rfn"][1]) < 2.0

    # every net's terminal currents add to zero, and the tail's sources and drains carry the two sides
    for net, items in draw.terminals.items():
        assert sum(current for _, _, current in items) == pytest.approx(0.0, abs=1e-9), net
    drains = [current for _, _, current in draw.terminals["tail"] if current < 0]
    assert len(drains) == gilbert.TAIL_FINGERS and sum(drains) == pytest.approx(-2 * gilbert.CURRENTS["pair"])


PARTS_FOLDER = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds"


@pytest.mark.skipif(not os.environ.get("PDK_ROOT") or not all((PARTS_FOLDER / f"{name}.gds").exists()
                                                              for name in gilbert.PARTS),
                    reason="needs the kit and the PCells drawn by make layout")
def test_drawn_core_is_within_its_limits_and_matched(tmp_path):
    print("solving the drawn core's DC nets")
    library, _, draw = gilbert.build(os.environ["PDK_ROOT"], str(PARTS_FOLDER))
    library.write_gds(str(tmp_path / "gilbert.gds"))
    top = next(cell for cell in gdstk.read_gds(str(tmp_path / "gilbert.gds")).cells if cell.name == "gilbert")
    worst, ohms = gilbert.solve(top, draw, os.environ["PDK_ROOT"])
    assert {"gnd", "tail", "vcc", "outp_link", "outn_link", "collp", "colln"} <= set(worst)
    for net, rows in worst.items():
        assert rows[0][0] <= 1.0, f"{net} at {rows[0][-1]}"

    # the tail's source fingers, the wire the typed report had missed, stay under 1 mA/um
    fingers = [row for row in worst["gnd"] if row[1] == "metal" and row[2] == 1 and row[4] < 0.2]
    assert fingers and max(row[3] / row[4] for row in fingers) < 1.0

    # matched paths come out equal within each pair of partners
    assert ohms["qa1"] == pytest.approx(ohms["qa2"], abs=0.01)
    assert ohms["qb1"] == pytest.approx(ohms["qb2"], abs=0.01)
    assert ohms["emitp"] == pytest.approx(ohms["emitn"], abs=0.02)
    assert all(0.5 < ohms[name] < 5.0 for name in ("qa1", "qa2", "qb1", "qb2", "emitp", "emitn"))
    assert 0.0 < ohms["collp feet"] < 3.0 and 0.0 < ohms["colln feet"] < 3.0

    # each load has the same metal in series, from the vcc pin to its quad collectors
    loads = [ohms[f"vcc to {net}"] + ohms[f"{net}_link"] + ohms[net] for net in ("outp", "outn")]
    assert loads[0] == pytest.approx(loads[1], abs=0.1)


def test_script_stops_on_a_wire_over_its_limit(tmp_path, monkeypatch):
    print("checking that an overloaded wire stops the script")
    library = gdstk.Library()
    library.new_cell("gilbert")
    monkeypatch.setattr(gilbert, "build", lambda root, folder: (library, {}, gilbert.Drawing(None)))
    monkeypatch.setattr(gilbert, "solve", lambda cell, draw, root: (
        {"gnd": [(1.25, "metal", 1, 0.2, 0.16, 0, (1.0, 2.0))]},
        {name: 2.0 for name in ("qa1", "qa2", "qb1", "qb2", "emitp", "emitn", "collp feet", "colln feet")}))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["gilbert.py", "--out", str(tmp_path / "g.gds"), "--metal",
                                      str(tmp_path / "m.json")])
    with pytest.raises(SystemExit) as stop:
        gilbert.main()
    assert "gnd" in str(stop.value) and "limit" in str(stop.value)


def test_report_names_the_first_wire_over_its_limit():
    print("checking the report's verdict")
    rows = {"vcc": [(0.5, "metal", 4, 1.0, 1.0, 0, (0.0, 0.0))],
            "gnd": [(1.1, "via", 1, 0.44, 1.0, 3, (1.0, 2.0)), (0.9, "metal", 1, 0.9, 1.0, 1, (0.0, 0.0))]}
    assert gilbert.report(rows, {}, []).startswith("gnd's Via1 cut")
    assert gilbert.report({"vcc": rows["vcc"]}, {}, []) is None
    assert gilbert.report({}, {}, [("load", 8.0, 10.0)]) == "load"


def test_shared_lengths_match_the_schematic():
    print("checking the schematic's resistor and tail sizes against layout/parts.py")
    text = (pathlib.Path(__file__).resolve().parent.parent / "spice" / "gilbert.spice").read_text()
    expected = {"XRQ": ("rppd", parts.EMITTER_WIDTH, parts.RQ_LENGTH),
                "XRE": ("rppd", parts.EMITTER_WIDTH, parts.RE_LENGTH),
                "XRL": ("rppd", parts.LOAD_WIDTH, parts.LOAD_LENGTH),
                "XC": ("cap_cmim", parts.CE_SIDE, parts.CE_SIDE)}
    seen = Counter()
    for name, model, width, length in parts.schematic_sizes(text):
        prefix = next(key for key in expected if name.startswith(key))
        assert model == expected[prefix][0], name
        assert (width, length) == pytest.approx(expected[prefix][1:]), name
        seen[prefix] += 1
    assert seen == Counter({"XRQ": 4, "XRE": 2, "XRL": 6, "XC": 6})
    tail = next(line for line in text.splitlines() if line.startswith("XMT"))
    assert f"w={2 * parts.TAIL_WIDTH:g}u" in tail and f"l={parts.TAIL_LENGTH:g}u" in tail
    assert f"ng={2 * parts.TAIL_FINGERS}" in tail


def test_makefile_draws_the_parts_table():
    print("checking the PCell lines that mk/layout.mk reads")
    lines = subprocess.run([sys.executable, str(pathlib.Path(parts.__file__))], capture_output=True, text=True,
                           check=True).stdout.splitlines()
    assert lines == [f"{cell} {pcell} {parts.values(settings)}" for cell, (pcell, settings) in parts.PARTS.items()]
    assert f"rppd_rq rppd w=16u;l={parts.RQ_LENGTH:g}u;b=0" in lines
    assert "nmos_tail nmosHV w=1400u;l=0.5u;ng=56" in lines


def test_trunk_of_the_wrong_length_is_refused():
    print("checking the trunk length guard")
    cell = gdstk.Cell("short")
    resistor = gdstk.Cell("rppd_re")
    with pytest.raises(ValueError):
        gilbert.trunk(gilbert.Drawing(cell), resistor, 0.0, 0.0, 2.8 + gilbert.TRUNK_LENGTH / 2, "qa1", 1.43)


def test_missing_parts_fail(tmp_path):
    print("checking that a missing PCell stops the build")
    with pytest.raises(SystemExit):
        gilbert.build(os.environ.get("PDK_ROOT", "/nonexistent"), str(tmp_path))


def test_render_writes_a_picture_and_refuses_an_empty_one(tmp_path):
    print("rendering a small cell")
    library = gdstk.Library()
    cell = library.new_cell("small")
    cell.add(gdstk.rectangle((0, 0), (10, 5), layer=8))
    cell.add(gdstk.Label("gnd", (5, 2.5), layer=8, texttype=25))
    library.write_gds(str(tmp_path / "small.gds"))
    render.render(str(tmp_path / "small.gds"), str(tmp_path / "small.png"))
    assert (tmp_path / "small.png").read_bytes()[:4] == b"\x89PNG"

    library = gdstk.Library()
    library.new_cell("bare").add(gdstk.rectangle((0, 0), (1, 1), layer=63))
    library.write_gds(str(tmp_path / "bare.gds"))
    with pytest.raises(SystemExit):
        render.render(str(tmp_path / "bare.gds"), str(tmp_path / "bare.png"))


def ladder(step=1.0):
    """Two unit stacks on one Metal4 spine, 0.5 um wide and 10 um long, drained at its top."""
    shapes = {("m", 4): np.array([(0.0, 0.0, 0.5, 10.0)])}
    for level in (1, 2, 3):
        shapes[("m", level)] = np.array([(0.0, 0.0, 0.5, 1.0), (0.0, 5.0, 0.5, 6.0)])
        shapes[("v", level)] = np.array([(0.155, 0.405, 0.345, 0.595), (0.155, 5.405, 0.345, 5.595)])
    units = [(1, (0.0, 0.0, 0.5, 1.0)), (1, (0.0, 5.0, 0.5, 6.0))]
    top = (4, (0.0, 9.0, 0.5, 10.0))
    return metal.Layout(shapes), units, top


def test_metal_solve_matches_a_hand_solved_ladder(tmp_path):
    print("solving two unit stacks on a spine against the sum worked by hand")
    path = tmp_path / metal.ITF
    path.parent.mkdir(parents=True)
    path.write_text(ITF)
    sheet, cut = metal.kit_figures(str(tmp_path))
    layout, units, top = ladder()
    terminals = {"spine": [(level, box, 0.2) for level, box in units] + [(*top, -0.4)]}
    paths = {"spine": ("spine", [(level, box, 1.0) for level, box in units], [(*top, 1.0)])}
    worst, ohms = metal.solve_nets(layout, sheet, cut, terminals, paths)

    # By hand, with 1 A shared by the units and the top piece held at 0 V: each 1 um of spine is two
    # squares, 0.174 ohm. The 4 um from the upper unit to the top carry 1 A: 0.696 V. The 5 um between the
    # units carry 0.5 A: 0.435 V more at the lower unit. Each stack (6 + 7 + 8 ohm) carries 0.5 A: 10.5 V.
    # The units sit at 11.196 and 11.631 V, and the mean, 11.4135 V, is the path's resistance.
    assert ohms["spine"] == pytest.approx(11.4135, rel=1e-6)

    # At 0.2 mA a unit, each unit's single cut takes 0.2 mA of the 0.4 mA a cut allows, and the top of
    # the spine 0.4 mA over 0.5 um, 0.8 mA/um of the 2 mA/um that Metal4 allows
    share, kind, level, current, width, _, _ = worst["spine"][0]
    assert kind == "via" and current == pytest.approx(0.2) and share == pytest.approx(0.5)
    spine = [row for row in worst["spine"] if row[1] == "metal" and row[2] == 4]
    assert max(row[3] for row in spine) == pytest.approx(0.4)
    assert max(row[0] for row in spine) == pytest.approx(0.4)


def test_metal_solve_finds_opens_and_shorts(tmp_path):
    print("checking a terminal off the net and two nets on one piece of metal")
    path = tmp_path / metal.ITF
    path.parent.mkdir(parents=True)
    path.write_text(ITF)
    sheet, cut = metal.kit_figures(str(tmp_path))
    layout, units, top = ladder()
    with pytest.raises(SystemExit):
        metal.solve_nets(layout, sheet, cut, {"a": [(4, (5.0, 5.0, 6.0, 6.0), 1.0)]}, {})
    with pytest.raises(SystemExit):
        metal.solve_nets(layout, sheet, cut, {"a": [(*units[0], 1.0), (*top, -1.0)],
                                              "b": [(*units[1], 1.0), (*top, -1.0)]}, {})
    with pytest.raises(ValueError):
        metal.solve_nets(layout, sheet, cut, {"a": [(*units[0], 1.0), (*top, -0.5)]}, {})


ITF = """CONDUCTOR TopMetal1         {THICKNESS=2.0    WMIN=1.5 SMIN=1.5 RPSQ=0.018 }
CONDUCTOR Metal5            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
CONDUCTOR Metal4            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.087 }
CONDUCTOR Metal3            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.086 }
CONDUCTOR Metal2            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.085 }
CONDUCTOR Metal1            {THICKNESS=0.420  WMIN=0.16 SMIN=0.18 RPSQ=0.110 }
VIA TopVia1 { FROM=Metal5    TO=TopMetal1  AREA=0.1764 RPV=2.2 }
VIA Via4                    { FROM=Metal4    TO=Metal5     AREA=0.0361 RPV=9 }
VIA Via3                    { FROM=Metal3    TO=Metal4     AREA=0.0361 RPV=8 }
VIA Via2                    { FROM=Metal2    TO=Metal3     AREA=0.0361 RPV=7 }
VIA Via1                    { FROM=Metal1    TO=Metal2     AREA=0.0361 RPV=6 }
"""


def test_kit_figures_are_read_layer_by_layer(tmp_path):
    print("reading sheet and via resistance from an ITF")
    path = tmp_path / metal.ITF
    path.parent.mkdir(parents=True)
    path.write_text(ITF)
    sheet, cut = metal.kit_figures(str(tmp_path))
    assert sheet == {1: 0.110, 2: 0.085, 3: 0.086, 4: 0.087, 5: 0.088, 6: 0.018}
    assert cut == {1: 6.0, 2: 7.0, 3: 8.0, 4: 9.0, 5: 2.2}


def test_kit_figures_missing_or_garbled_fail(tmp_path):
    print("checking a missing and a garbled ITF")
    with pytest.raises(SystemExit):
        metal.kit_figures(str(tmp_path))
    path = tmp_path / metal.ITF
    path.parent.mkdir(parents=True)
    path.write_text(ITF.replace("RPSQ=0.087", "RPSQ=abc"))
    with pytest.raises(SystemExit):
        metal.kit_figures(str(tmp_path))
