# Gilbert core layout

import argparse
import os
import pathlib

import gdstk

GRID = 0.005

# kit layers
ACTIV, GATPOLY, CONT, PSD, THICKOX = (1, 0), (5, 0), (6, 0), (14, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL_TYPE = 25

# via sizes, array spaces and enclosures
VIA_RULES = {1: (0.19, 0.29, 0.06), 2: (0.19, 0.29, 0.06), 3: (0.19, 0.29, 0.06), 4: (0.19, 0.29, 0.06),
             5: (0.42, 0.42, 0.42)}

# array geometry
PITCH_X = 8.0  # npn13G2 cell is 6.7 um wide; the rest leaves room for the spines
ROW_PITCH = 14.2
ROWS = 8
COLUMNS = 10  # eight units and a dummy at each end
COLLECTOR_TRACKS = ((4.3, 5.1), (5.7, 6.5))
BASE_TRACKS = ((-4.6, -3.8), (-6.0, -5.2))
EMITTER_LEVELS = (2.55, 0.85, -0.85, -2.55)  # over the units only, clear of the collector and base tracks
EMITTER_TRACK_WIDTH = 1.2
ROW_TOP, ROW_BOTTOM = 6.5, -6.3
TRACK_SPAN = 32.5

# trunks
TRUNK_LENGTH = 8.0
TRUNK_WIDTH = 3.0
# Each emitter net is gathered on a Metal4 spine between unit columns, right above its resistor. QA1 and
# QA2 are mirror images, as are QB1 and QB2, so the two devices of each pair see the same wiring.
QUAD_SPINES = {"qa1": -8.5, "qa2": 8.5, "qb1": -25.5, "qb2": 25.5}
PAIR_SPINES = {"emitp": -8.5, "emitn": 8.5}

# Quad rows, left half from the outside in. The right half is the mirror image with QA1 and QA2, and
# QB1 and QB2, exchanged, and each row is followed by one with the two exchanged on the left, so every
# device's units have their centroid at the array's centre.
QUAD_ORDERS = (("qa1", "qa2", "qb1", "qb2"), ("qb1", "qb2", "qa1", "qa2"))
PARTNER = {"qa1": "qa2", "qa2": "qa1", "qb1": "qb2", "qb2": "qb1"}
QUAD_DEVICES = {"qa1": ("outn", "lop"), "qa2": ("outp", "lon"), "qb1": ("outp", "lop"), "qb2": ("outn", "lon")}

# Pair row, left half from the outside in; the right half is its mirror image
PAIR_HALF = ("emitp", "emitn", "emitp", "emitn")
PAIR_DEVICES = {"emitp": ("collp", "rfp"), "emitn": ("colln", "rfn")}


def quad_row(row):
    """Emitter nets of one quad row, dummies as None, from left to right."""
    left = QUAD_ORDERS[(row // 2) % len(QUAD_ORDERS)]
    if (row // 4 + row) % 2:
        left = tuple(PARTNER[name] for name in left)
    return [None, *left, *(PARTNER[name] for name in reversed(left)), None]


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def vias(self, level, box, enclosure=None, enclosure_y=None):
        """Fill box, the overlap of both metals, with as many vias as fit; returns their count."""
        size, space, default = VIA_RULES[level]
        ex = default if enclosure is None else enclosure
        ey = ex if enclosure_y is None else enclosure_y
        return self._array(VIA[level], box, size, space, ex, ey)

    def _array(self, layer, box, size, space, ex, ey):
        x0, x1 = sorted(box[0::2])
        y0, y1 = sorted(box[1::2])
        counts = []
        for low, high, margin in ((x0, x1, ex), (y0, y1, ey)):
            counts.append(int((high - low - 2 * margin + space + 1e-9) // (size + space)))
        if min(counts) < 1:
            raise ValueError(f"no room for a via of layer {layer} in {box}")
        nx, ny = counts
        left = snap((x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2)
        bottom = snap((y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)
        return nx * ny

    def stack(self, box, low, high):
        """Metal on every level from low to high over box, with full via arrays between."""
        count = 0
        for level in range(low, high + 1):
            self.rect(METAL[level], *box)
        for level in range(low, high):
            count += self.vias(level, box)
        return count

    def label(self, text, level, x, y):
        layer = METAL[level]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))

    def place(self, cell, x, y, mirror=False):
        """Place a cell; mirror turns it about the vertical axis through its origin."""
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=3.141592653589793 if mirror else 0,
                                      x_reflection=mirror))


def column_x(column):
    return (column - (COLUMNS - 1) / 2) * PITCH_X


def unit_row(draw, npn, y0, nets, tracks, layers, gnd_x, span=None, crossed=False, jump_second=False):
    """One row of npn13G2 units: nets[column] = (emitter, collector, base) or None for a dummy.

    tracks maps each net to its band in y on the left half, in pairs, and layers to its metal. Collectors
    and bases reach their Metal2 tracks on Metal1 stubs, emitters their Metal5 track on a Metal4 stub
    over a Metal3 landing. A crossed row swaps each pair of tracks at the axis, so the right half mirrors
    the left one net for net; the first net of each pair jumps the other at the axis, or with jump_second
    the second does, in the mirror image of that crossing.
    """
    span = span or TRACK_SPAN
    for column, net in enumerate(nets):
        x = column_x(column)
        draw.place(npn, x, y0)
        if net is None:
            # Short the dummy and tie it to gnd
            draw.rect(METAL[1], x - 0.975, y0 - 1.26, x + 0.975, y0 + 1.26)
            side = -1 if x < 0 else 1
            draw.rect(METAL[1], x, y0 - 0.5, side * gnd_x, y0 + 0.5)
            continue
        emitter, collector, base = net
        bands = side_tracks(tracks, crossed, x)

        # Run the collector up to its track
        low, high = bands[collector]
        draw.rect(METAL[1], x - 0.4, y0 + 1.01, x + 0.4, y0 + high)
        draw.vias(1, (x - 0.4, y0 + low, x + 0.4, y0 + high))

        # Run the base down to its track
        low, high = bands[base]
        draw.rect(METAL[1], x - 0.4, y0 + low, x + 0.4, y0 - 1.01)
        draw.vias(1, (x - 0.4, y0 + low, x + 0.4, y0 + high))

        # Land the emitter and take it to its track
        pad = (x - 0.925, y0 - 0.785, x + 0.925, y0 + 0.77)
        draw.rect(METAL[3], *pad)
        draw.vias(2, pad)
        low, high = bands[emitter]
        draw.rect(METAL[4], x - 0.45, y0 + min(low, -0.785), x + 0.45, y0 + max(high, 0.77))
        draw.vias(3, (x - 0.45, y0 - 0.785, x + 0.45, y0 + 0.77))
        draw.vias(4, (x - 0.45, y0 + low, x + 0.45, y0 + high))

    # Draw the tracks, crossing each pair at the axis where asked
    names = list(tracks)
    if crossed:
        for first in range(0, len(names), 2):
            a, b = names[first], names[first + 1]
            if jump_second:
                cross(draw, layers[a], y0, tracks[a], tracks[b], span, mirror=True)
                continue
            cross(draw, layers[a], y0, tracks[a], tracks[b], span)
    else:
        for name in names:
            low, high = tracks[name]
            draw.rect(METAL[layers[name]], -span, y0 + low, span, y0 + high)


def side_tracks(tracks, crossed, x):
    """The bands that units at x reach: on a crossed row's right half, each pair's two bands swap."""
    if not crossed or x < 0:
        return tracks
    names = list(tracks)
    swapped = {}
    for first in range(0, len(names), 2):
        a, b = names[first], names[first + 1]
        swapped[a], swapped[b] = tracks[b], tracks[a]
    return swapped


def cross(draw, level, y0, band_a, band_b, span, mirror=False):
    """Two tracks on METAL[level] that swap bands at x = 0: the first net on band_a at the left, the second
    on band_b. The second stays on its layer and steps across, the first jumps over on the layer below;
    mirror draws the mirror image, in which the first steps across and the second jumps."""
    jumper = level - 1
    side = -1 if mirror else 1
    step = 0.6 if level < 5 else 1.0
    gap = step / 2 + 0.4
    a0, a1 = y0 + band_a[0], y0 + band_a[1]
    b0, b1 = y0 + band_b[0], y0 + band_b[1]

    # Draw the track that steps across the axis
    draw.rect(METAL[level], -side * span, b0, side * step / 2, b1)
    draw.rect(METAL[level], -side * step / 2, a0, side * span, a1)
    draw.rect(METAL[level], -step / 2, min(a0, b0), step / 2, max(a1, b1))

    # Draw the track that jumps, with its jumper
    draw.rect(METAL[level], -side * span, a0, -side * gap, a1)
    draw.rect(METAL[level], side * gap, b0, side * span, b1)
    draw.rect(METAL[jumper], -side * (gap + 1.0), a0, side * (gap + 1.0), a1)
    draw.rect(METAL[jumper], side * gap, min(a0, b0), side * (gap + 1.0), max(a1, b1))
    draw.vias(jumper, (-side * (gap + 1.0), a0, -side * gap, a1))
    draw.vias(jumper, (side * gap, b0, side * (gap + 1.0), b1))


def emitter_band(level):
    return (level - EMITTER_TRACK_WIDTH / 2, level + EMITTER_TRACK_WIDTH / 2)


def spine_vias(draw, level, x, width, y0, band):
    """Vias from a vertical spine on METAL[level + 1] down to a horizontal track on METAL[level] (or up for Metal4)."""
    draw.vias(level, (x - width / 2, y0 + band[0], x + width / 2, y0 + band[1]))


def trunk(draw, resistor, x, y_resistor, y_top, mirror=False):
    """Emitter trunk: the spine's Metal4 from y_top down to the resistor's upper contact.

    Every trunk of the core is drawn here, so all six have the same length, width and vias. Returns the
    squares of the Metal4 run and the via counts.
    """
    draw.place(resistor, x - 8.0 if not mirror else x + 8.0, y_resistor, mirror)
    head = (x - 8.0, y_resistor + 1.33, x + 8.0, y_resistor + 2.8)
    contact = (x - 7.98, y_resistor + 1.33, x + 7.98, y_resistor + 1.63)
    vias = {"via1": draw.vias(1, contact, 0.06, 0.055)}
    for level in (2, 3, 4):
        draw.rect(METAL[level], *head)
    vias["via2"] = draw.vias(2, head)
    vias["via3"] = draw.vias(3, head)
    head_top = y_resistor + 2.8
    if abs((y_top - head_top) - TRUNK_LENGTH) > 1e-6:
        raise ValueError(f"trunk at x {x} would be {y_top - head_top:.3f} um long, not {TRUNK_LENGTH}")
    draw.rect(METAL[4], x - TRUNK_WIDTH / 2, head_top, x + TRUNK_WIDTH / 2, y_top)

    # Rise to TopMetal1 for the capacitor's top plate
    tap = (x - 1.3, y_resistor + 1.33, x + 1.3, y_resistor + 2.8)
    draw.rect(METAL[5], *tap)
    draw.rect(METAL[6], *tap)
    vias["via4"] = draw.vias(4, tap)
    vias["topvia1"] = draw.vias(5, tap)
    return TRUNK_LENGTH / TRUNK_WIDTH, vias


def foot(draw, x, y_resistor):
    """Lower contact of an emitter resistor onto the Metal2 bus under it."""
    contact = (x - 7.98, y_resistor - 0.43, x + 7.98, y_resistor - 0.13)
    draw.vias(1, contact, 0.06, 0.055)


def capacitor(draw, cap, x_origin, y_origin, tab_x):
    """A cmim with a Metal5 tab from its bottom plate up to a Metal2 bus at tab height."""
    draw.place(cap, x_origin, y_origin)
    top = y_origin + 24.1
    draw.rect(METAL[5], tab_x - 1.5, top - 0.5, tab_x + 1.5, top + 4.2)
    return (tab_x - 1.5, top + 1.6, tab_x + 1.5, top + 4.2)


def strap(draw, points, width=2.6):
    """TopMetal1 from a trunk head to a capacitor's top plate, along the given corners."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        draw.rect(METAL[6], min(xa, xb) - width / 2, min(ya, yb) - width / 2, max(xa, xb) + width / 2,
                  max(ya, yb) + width / 2)


def build(pdk_root, gds_folder):
    library = gdstk.Library("gilbert", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(os.path.join(pdk_root, "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    npn = kit["npn13G2"]
    for cell in [npn, *npn.dependencies(True)]:
        library.add(cell)
    parts = {}
    for name in ("rppd_re", "rppd_load", "cmim_ce", "nmos_tail"):
        path = os.path.join(gds_folder, f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"{path} is missing; draw the PCells first (make layout)")
        found = {cell.name: cell for cell in gdstk.read_gds(path).cells}
        if name not in found:
            raise SystemExit(f"{path} holds no cell {name}")
        parts[name] = found[name]
        library.add(parts[name])
    top = library.new_cell("gilbert")
    draw = Drawing(top)
    squares = {}

    # Place the tail halves, mirrored about the axis. The kit's nmosHV PCell leaves every finger's gate
    # on its own, so the fingers are joined on a poly bar above the device, inside the thick-oxide marker.
    tail = parts["nmos_tail"]
    for side in (-1, 1):
        origin = -27.3 if side < 0 else 27.3
        draw.place(tail, origin, 0.0, mirror=side > 0)
        left, right = (origin, origin + 24.94) if side < 0 else (origin - 24.94, origin)
        draw.rect(THICKOX, left - 0.27, -0.52, right + 0.27, 51.4)
        draw.rect(GATPOLY, left + 0.34, 50.18, right - 0.34, 50.9)
        draw.rect(METAL[1], left + 0.34, 50.45, right - 0.34, 50.95)
        draw._array(CONT, (left + 0.34, 50.5, right - 0.34, 50.9), 0.16, 0.24, 0.12, 0.12)
        for finger in range(29):
            centre = left + 0.15 + 0.88 * finger
            if finger % 2:
                # Widen the drain's Metal1 to take vias up to the tail plate
                draw.rect(METAL[1], centre - 0.15, 0.0, centre + 0.15, 50.0)
                draw.vias(1, (centre - 0.15, 0.3, centre + 0.15, 49.7), 0.055, 0.06)
            else:
                draw.rect(METAL[1], centre - 0.08, -0.7, centre + 0.08, 0.0)
        draw.rect(METAL[2], left, 0.3, right, 49.7)
        draw.rect(METAL[1], left - 0.3, -3.2, right + 0.3, -0.7)
    draw.rect(METAL[1], -27.0, 50.45, 27.0, 50.95)

    # Bring vtail down the axis
    draw.rect(METAL[2], -0.5, -6.0, 0.5, 50.95)
    draw.vias(1, (-0.5, 50.45, 0.5, 50.95), 0.06, 0.1)
    draw.label("vtail", 2, 0.0, -5.5)

    # Ring the tail with substrate ties and run gnd up both sides for the dummies
    ring = (-30.0, -4.0, 30.0, 54.0)
    width = 0.8
    for box in ((ring[0], ring[1], ring[2], ring[1] + width), (ring[0], ring[3] - width, ring[2], ring[3]),
                (ring[0], ring[1] + width, ring[0] + width, ring[3] - width),
                (ring[2] - width, ring[1] + width, ring[2], ring[3] - width)):
        draw.rect(ACTIV, *box)
        draw.rect(PSD, box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
        draw.rect(METAL[1], *box)
        draw._array(CONT, box, 0.16, 0.2, 0.12, 0.12)
    gnd_x = 54.0
    draw.rect(METAL[1], -gnd_x - 1.0, -4.0, gnd_x + 1.0, -3.2)
    for side in (-1, 1):
        draw.rect(METAL[1], side * (gnd_x - 1.0), -4.0, side * (gnd_x + 1.0), 255.4)
    draw.label("gnd", 1, 0.0, -3.6)

    # Place Ce, bottom plates to tail
    cap = parts["cmim_ce"]
    bus_tail = draw.rect(METAL[2], -16.5, 81.5, 16.5, 84.87)
    for name, origin, tab in (("emitp", -25.6, -8.5), ("emitn", 2.1, 8.5)):
        stack = capacitor(draw, cap, origin, 56.0, tab)
        draw.stack(stack, 2, 5)

    # Drop tail onto the drain plates
    for side in (-1, 1):
        x = side * 14.0
        draw.rect(METAL[3], x - 0.75, 40.0, x + 0.75, 84.87)
        draw.vias(2, (x - 0.75, 40.0, x + 0.75, 49.7))
        draw.vias(2, (x - 0.75, 81.5, x + 0.75, 84.87))

    # Draw Re and the pair's trunks
    resistor = parts["rppd_re"]
    pair_bottom = 95.8
    for name, x in PAIR_SPINES.items():
        squares[name], vias = trunk(draw, resistor, x, 85.0, pair_bottom, mirror=x > 0)
        foot(draw, x, 85.0)
        strap(draw, [(x, 86.8), (x, 79.0)])
        squares[name] = (squares[name], vias)

    # Draw the pair row
    y_pair = pair_bottom - ROW_BOTTOM
    nets = [None] + [(net, *PAIR_DEVICES[net]) for net in PAIR_HALF]
    nets += [(net, *PAIR_DEVICES[net]) for net in reversed(PAIR_HALF)] + [None]
    tracks = {"collp": COLLECTOR_TRACKS[0], "colln": COLLECTOR_TRACKS[1], "rfp": BASE_TRACKS[0],
              "rfn": BASE_TRACKS[1], "emitp": (0.6, 2.6), "emitn": (-2.6, -0.6)}
    layers = {"collp": 2, "colln": 2, "rfp": 2, "rfn": 2, "emitp": 5, "emitn": 5}
    pair_span = 33.9
    unit_row(draw, npn, y_pair, nets, tracks, layers, gnd_x, pair_span, crossed=True)
    for name, x in PAIR_SPINES.items():
        low, high = side_tracks(tracks, True, x)[name]
        draw.rect(METAL[4], x - TRUNK_WIDTH / 2, pair_bottom, x + TRUNK_WIDTH / 2, y_pair + high)
        spine_vias(draw, 4, x, TRUNK_WIDTH, y_pair, (low, high))
    for name, x in (("rfp", -pair_span), ("rfn", pair_span)):
        low, high = side_tracks(tracks, True, x)[name]
        draw.label(name, 2, x - 0.5 * (1 if x > 0 else -1), y_pair + (low + high) / 2)

    # Place Cq, bottom plates to collp (inner pair) and colln (outer pair)
    y_cq = 110.5
    y_rq = 139.4
    bus_low, bus_high = 136.0, y_rq - 0.13
    draw.rect(METAL[2], -16.5, bus_low, 16.5, bus_high)
    for side in (-1, 1):
        draw.rect(METAL[2], side * 17.5, bus_low, side * 33.9, bus_high)
    for origin, tab in ((-25.6, -8.5), (2.1, 8.5), (-51.0, -29.5), (27.5, 29.5)):
        draw.stack(capacitor(draw, cap, origin, y_cq, tab), 2, 5)

    # Drop collp and colln to the pair's collector tracks
    for name, x in (("collp", 14.0), ("colln", 33.0)):
        for side in (-1, 1):
            centre = side * x
            low, high = side_tracks(tracks, True, centre)[name]
            draw.rect(METAL[3], centre - 0.75, y_pair + low, centre + 0.75, bus_high)
            draw.vias(2, (centre - 0.75, y_pair + low, centre + 0.75, y_pair + high))
            draw.vias(2, (centre - 0.75, bus_low, centre + 0.75, bus_high))

    # Draw Rq and the quad's trunks
    quad_bottom = y_rq + 2.8 + TRUNK_LENGTH
    for name, x in QUAD_SPINES.items():
        length, vias = trunk(draw, resistor, x, y_rq, quad_bottom, mirror=x > 0)
        foot(draw, x, y_rq)
        squares[name] = (length, vias)
    strap(draw, [(-8.5, y_rq + 2.0), (-8.5, 133.0)])
    strap(draw, [(8.5, y_rq + 2.0), (8.5, 133.0)])
    strap(draw, [(-25.5, y_rq + 2.0), (-25.5, 136.9), (-39.0, 136.9), (-39.0, 133.0)])
    strap(draw, [(25.5, y_rq + 2.0), (25.5, 136.9), (39.0, 136.9), (39.0, 133.0)])

    # Draw the quad array
    y_first = quad_bottom - ROW_BOTTOM
    spine_tops = {}
    spines = {"outp": (-1.5, 1.4), "outn": (1.5, 1.4), "lop": (-16.0, 1.4), "lon": (16.0, 1.4)}
    spine_bottoms = {}
    for row in range(ROWS):
        y0 = y_first + row * ROW_PITCH
        nets = [name and (name, *QUAD_DEVICES[name]) for name in quad_row(row)]
        # Put the QA and QB emitter tracks on top in turn, so lop and lon see both alike.
        levels = EMITTER_LEVELS if row % 2 == 0 else EMITTER_LEVELS[2:] + EMITTER_LEVELS[:2]
        tracks = {"outp": COLLECTOR_TRACKS[0], "outn": COLLECTOR_TRACKS[1], "lop": BASE_TRACKS[0],
                  "lon": BASE_TRACKS[1], "qa1": emitter_band(levels[0]), "qa2": emitter_band(levels[1]),
                  "qb1": emitter_band(levels[2]), "qb2": emitter_band(levels[3])}
        layers = {"outp": 2, "outn": 2, "lop": 2, "lon": 2, "qa1": 5, "qa2": 5, "qb1": 5, "qb2": 5}
        # Let the two nets of each pair take turns to jump at the crossing, row by row.
        unit_row(draw, npn, y0, nets, tracks, layers, gnd_x, crossed=True, jump_second=row % 2 == 1)
        for name, x in QUAD_SPINES.items():
            low, high = side_tracks(tracks, True, x)[name]
            spine_vias(draw, 4, x, TRUNK_WIDTH, y0, (low, high))
            spine_tops[name] = y0 + high
        for name in ("outp", "outn", "lop", "lon"):
            x, width = spines[name]
            band = side_tracks(tracks, True, x)[name]
            spine_vias(draw, 2, x, width, y0, band)
            spine_bottoms.setdefault(name, y0 + band[0])
    for name, x in QUAD_SPINES.items():
        draw.rect(METAL[4], x - TRUNK_WIDTH / 2, quad_bottom, x + TRUNK_WIDTH / 2, spine_tops[name])
    quad_top = y_first + (ROWS - 1) * ROW_PITCH + ROW_TOP

    # Shield each row's base tracks from the collector tracks of the row below. Without it, lop lay
    # next to outp for the whole row on one half, and lon next to outn on the other, and lon is held at
    # AC ground, so the template reached the two loads unequally.
    for row in range(1, ROWS):
        gap = ROW_PITCH - COLLECTOR_TRACKS[1][1] + BASE_TRACKS[1][0]
        y = y_first + row * ROW_PITCH + BASE_TRACKS[1][0] - gap / 2
        draw.rect(METAL[2], -gnd_x - 1.0, y - 0.3, gnd_x + 1.0, y + 0.3)
        for side in (-1, 1):
            draw.vias(1, (side * (gnd_x - 1.0), y - 0.3, side * (gnd_x + 1.0), y + 0.3))

    # Place the loads, mirrored, and run the collector spines up to them
    y_load = quad_top + 3.1
    load = parts["rppd_load"]
    for name, side in (("outp", -1), ("outn", 1)):
        x, width = spines[name]
        draw.place(load, -10.0 if side < 0 else 10.0, y_load, mirror=side > 0)
        inner = x - side * width / 2
        pad = (side * 10.0, y_load - 1.3, inner, y_load - 0.13)
        draw.rect(METAL[2], *pad)
        draw.vias(1, (side * 9.98, y_load - 0.43, side * 2.02, y_load - 0.13), 0.06, 0.055)
        draw.rect(METAL[3], x - width / 2, spine_bottoms[name], x + width / 2, y_load - 0.13)
        draw.vias(2, (x - width / 2, y_load - 1.3, x + width / 2, y_load - 0.13))
        draw.label(name, 3, x, quad_top + 1.0)
        draw.vias(1, (side * 9.98, y_load + 7.55, side * 2.02, y_load + 7.85), 0.06, 0.055)
    draw.rect(METAL[2], -10.5, y_load + 7.55, 10.5, y_load + 9.2)
    draw.label("vcc", 2, 0.0, y_load + 8.6)
    for name in ("lop", "lon"):
        x, width = spines[name]
        draw.rect(METAL[3], x - width / 2, spine_bottoms[name], x + width / 2, quad_top + 2.0)
        draw.label(name, 3, x, quad_top + 1.5)

    return library, squares


def main():
    parser = argparse.ArgumentParser(description="Draw the Gilbert core.")
    parser.add_argument("--parts", default="build/gds", help="folder of the kit PCells drawn by layout/pcell.py")
    parser.add_argument("--out", default="build/gds/gilbert.gds")
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    library, squares = build(pdk_root, arguments.parts)
    pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    print(f"wrote {arguments.out}")
    for name, (count, vias) in squares.items():
        listed = ", ".join(f"{key} {value}" for key, value in vias.items())
        print(f"trunk {name}: {count:.3f} squares of Metal4, {listed}")


if __name__ == "__main__":
    main()
