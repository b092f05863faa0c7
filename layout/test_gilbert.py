"""Core layout script: vias, unit order, trunks and the picture."""

import os
import pathlib
import sys
from collections import Counter, defaultdict

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import gilbert  # noqa: E402
import metal  # noqa: E402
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
    library, squares, report = gilbert.build(os.environ["PDK_ROOT"], str(tmp_path))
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

    # rfp and rfn come out side by side at the axis
    pins = {label.text: label.origin for label in top.labels}
    assert pins["rfp"][0] == pytest.approx(0.0) and pins["rfn"][0] == pytest.approx(0.0)
    assert abs(pins["rfp"][1] - pins["rfn"][1]) < 2.0

    # every wire of the report stays within its electromigration limit at the fast corner's currents
    assert report.rows and all(current <= limit for _, _, _, current, limit in report.rows)

    # the matched emitter paths come out equal within each pair of partners
    paths, feet, bases = metal.report(report.geometry, os.environ["PDK_ROOT"])
    assert paths["qa1"] == pytest.approx(paths["qa2"], abs=0.01)
    assert paths["qb1"] == pytest.approx(paths["qb2"], abs=0.01)
    assert paths["emitp"] == pytest.approx(paths["emitn"], abs=0.02)
    assert all(0.5 < ohms < 5.0 for ohms in paths.values())
    assert feet["colln"] < 3.0


def test_trunk_of_the_wrong_length_is_refused():
    print("checking the trunk length guard")
    cell = gdstk.Cell("short")
    resistor = gdstk.Cell("rppd_re")
    with pytest.raises(ValueError):
        gilbert.trunk(gilbert.Drawing(cell), resistor, 0.0, 0.0, 2.8 + gilbert.TRUNK_LENGTH / 2)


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


def test_report_picks_the_worst_share_in_either_order():
    print("checking the worst wire of the density report")
    first, second = gilbert.Report(), gilbert.Report()
    first.wire("narrow", 1, 1.0, 0.9)
    first.wire("wide", 2, 4.0, 2.0)
    second.wire("wide", 2, 4.0, 2.0)
    second.wire("narrow", 1, 1.0, 0.9)
    assert first.worst()[0] == second.worst()[0] == "narrow"
    first.cuts("vias", 2, 1.0)
    assert first.worst()[0] == "vias" and first.worst()[4] == pytest.approx(0.8)


def test_network_solves_known_ladders():
    print("checking the resistor network against hand sums")
    network = metal.Network()
    network.add("head", "a", 1.0)
    network.add("a", "b", 2.0)
    assert network.mean_voltage("head", ["b"]) == pytest.approx(3.0)

    # two equal branches from one node, each unit taking half the current
    network = metal.Network()
    network.add("head", "a", 1.0)
    network.add("a", "left", 4.0)
    network.add("a", "right", 2.0)
    assert network.mean_voltage("head", ["left", "right"]) == pytest.approx(1.0 + (0.5 * 4.0 + 0.5 * 2.0) / 2)
    with pytest.raises(ValueError):
        network.add("a", "c", 0.0)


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
