# Gilbert core layout

import argparse
import json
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

# pair row bands, wider than the quad's because each pair unit carries eight times the current
PAIR_COLLECTOR_TRACKS = ((4.3, 5.7), (6.1, 7.5))
PAIR_EMITTER_TRACKS = ((0.6, 2.6), (-2.6, -0.6))
SHIELD_BELOW = -6.85  # ground shield between a row's base tracks and the collector tracks under it

# Widths chosen for current density (mA at the fast corner, below)
GND_BAR = 3.2  # Metal1 under the tail ring, 4.0 um with the ring's own strip
TAIL_DROP = 2.5
PAIR_DROP = 2.0
LOAD_SPINE_X, LOAD_SPINE = 1.8, 2.0
LOAD_RISE, LOAD_PAD = 5.1, 3.3  # loads raised to make room for a taller pad under them
VCC_BAR = 3.5

# colln bridge: Metal4 under Cq from one colln bus to the other, with Metal3 links
BRIDGE_GAP, BRIDGE_HEIGHT = 1.0, 6.0
BRIDGE_LINK, BRIDGE_LINK_X = 3.0, 20.0

# emitter resistors, rppd 16 um wide
RE_LENGTH = 1.055  # 24 ohm less the 2.39 ohm of emitter metal that the script prints
RQ_LENGTH = 1.06  # 24 ohm less the 2.26 ohm of emitter metal that the script prints
RE_WIDTH = RQ_WIDTH = 16.0

# Currents of the extracted core at the fast corner (mA): one pair side, one quad device, one load
CURRENTS = {"pair": 2.86, "quad": 1.43, "load": 3.08}

# Electromigration limits at 105 C, SG13G2 process specification section 2.15: mA per um of width above
# the narrow-line range, mA per via cut, and mA per um of rppd width
JMAX = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0}
VIA_IMAX = 0.4
RPPD_JMAX = 1.2

# npn13G2 substrate ring, inner and outer edge of its sides and its ends, from the kit cell
RING_INNER, RING_OUTER = 2.65, 3.15
RING_BOTTOM, RING_TOP = -3.13, 3.58
TIE_BAR = (-2.9, -2.3)  # Metal1 joining neighbouring rings, clear of the base contact above it

# trunks and spines
TRUNK_LENGTH = 8.0
TRUNK_WIDTH = 3.0
SPINE_WIDTH = 3.2  # Metal4 that keeps 0.23 um from the stubs beside the QB spines
STUB_HALF = 0.925  # emitter stubs as wide as the landing pad, for twice the via3 and via4 cuts
# Each emitter net is gathered on a Metal4 spine between unit columns, right above its resistor. QA1 and
# QA2 are mirror images, as are QB1 and QB2, so the two devices of each pair see the same wiring.
QUAD_SPINES = {"qa1": -8.42, "qa2": 8.42, "qb1": -25.24, "qb2": 25.24}
PAIR_SPINES = {"emitp": -8.5, "emitn": 8.5}
# emitp's band lies above the units and emitn's below, so emitp's spine runs 3.2 um further; its width
# sets its run and via cuts to the resistance of emitn's
PAIR_SPINE_WIDTHS = {"emitp": 3.6, "emitn": 3.0}

# Quad rows, left half from the outside in. The right half is the mirror image with QA1 and QA2, and
# QB1 and QB2, exchanged, and each row is followed by one with the two exchanged on the left, so every
# device's units have their centroid at the array's centre.
QUAD_ORDERS = (("qa1", "qa2", "qb1", "qb2"), ("qb1", "qb2", "qa1", "qa2"))
PARTNER = {"qa1": "qa2", "qa2": "qa1", "qb1": "qb2", "qb2": "qb1"}
QUAD_DEVICES = {"qa1": ("outn", "lop"), "qa2": ("outp", "lon"), "qb1": ("outp", "lop"), "qb2": ("outn", "lon")}

# Pair row, left half from the outside in. The right half is its mirror image with emitp and emitn
# exchanged, so both devices have their centroid on the axis and the same second moment.
PAIR_HALF = ("emitp", "emitn", "emitn", "emitp")
PAIR_PARTNER = {"emitp": "emitn", "emitn": "emitp"}
PAIR_DEVICES = {"emitp": ("collp", "rfp"), "emitn": ("colln", "rfn")}


PARTS = ("rppd_re", "rppd_rq", "rppd_load", "cmim_ce", "nmos_tail")


class Report:
    """What the drawing cannot show: current density of each wire and the metal of each emitter path."""

    def __init__(self):
        self.rows = []
        self.geometry = {}

    def wire(self, name, level, width, current):
        limit = JMAX[level] * width
        self.rows.append((name, f"Metal{level}" if level < 6 else "TopMetal1", f"{width:.2f} um", current, limit))

    def cuts(self, name, count, current):
        self.rows.append((name, "vias", f"{count} cuts", current, VIA_IMAX * count))

    def resistor(self, name, width, current):
        self.rows.append((name, "rppd", f"{width:.2f} um", current, RPPD_JMAX * width))

    def worst(self):
        return max(self.rows, key=lambda row: row[3] / row[4])


def quad_row(row):
    """Emitter nets of one quad row, dummies as None, from left to right."""
    left = QUAD_ORDERS[(row // 2) % len(QUAD_ORDERS)]
    if (row // 4 + row) % 2:
        left = tuple(PARTNER[name] for name in left)
    return [None, *left, *(PARTNER[name] for name in reversed(left)), None]


def pair_row():
    """Emitter nets of the pair row, dummies as None, from left to right."""
    return [None, *PAIR_HALF, *(PAIR_PARTNER[name] for name in reversed(PAIR_HALF)), None]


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
    the second does, in the mirror image of that crossing. Returns each unit's emitter stack as
    (emitter net, x, via2, via3, via4, stub length), and the via cuts of each net that jumps.
    """
    span = span or TRACK_SPAN
    stacks = []
    for column, net in enumerate(nets):
        x = column_x(column)
        draw.place(npn, x, y0)
        tie(draw, x, y0)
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
        via2 = draw.vias(2, pad)
        low, high = bands[emitter]
        draw.rect(METAL[4], x - STUB_HALF, y0 + min(low, -0.785), x + STUB_HALF, y0 + max(high, 0.77))
        via3 = draw.vias(3, (x - STUB_HALF, y0 - 0.785, x + STUB_HALF, y0 + 0.77))
        via4 = draw.vias(4, (x - STUB_HALF, y0 + low, x + STUB_HALF, y0 + high))
        stacks.append((emitter, x, via2, via3, via4, abs((low + high) / 2)))

    # Draw the tracks, crossing each pair at the axis where asked
    names = list(tracks)
    jumps = {}
    if crossed:
        for first in range(0, len(names), 2):
            a, b = names[first], names[first + 1]
            jumper = b if jump_second else a
            jumps[jumper] = cross(draw, layers[a], y0, tracks[a], tracks[b], span, mirror=jump_second)
    else:
        for name in names:
            low, high = tracks[name]
            draw.rect(METAL[layers[name]], -span, y0 + low, span, y0 + high)
    return {"stacks": stacks, "jumps": jumps}


def tie(draw, x, y0):
    """Contact both sides of a unit's substrate ring."""
    for side in (-1, 1):
        box = (x + side * RING_INNER, y0 + RING_BOTTOM, x + side * RING_OUTER, y0 + RING_TOP)
        draw.rect(METAL[1], *box)
        draw._array(CONT, box, 0.16, 0.2, 0.17, 0.17)


def tie_straps(draw, y0, below, above, columns, skip_axis):
    """Join neighbouring rings on Metal1 and strap each join to the ground shields at below and above."""
    for column in range(columns - 1):
        x = column_x(column) + PITCH_X / 2
        draw.rect(METAL[1], x - PITCH_X / 2 + RING_OUTER - 0.1, y0 + TIE_BAR[0],
                  x + PITCH_X / 2 - RING_OUTER + 0.1, y0 + TIE_BAR[1])
        if skip_axis and abs(x) < 1e-9:
            continue
        for band in (below, above):
            if band is None:
                continue
            draw.rect(METAL[1], x - 0.3, min(band[0], y0 + TIE_BAR[0]), x + 0.3, max(band[1], y0 + TIE_BAR[1]))
            draw.vias(1, (x - 0.3, band[0], x + 0.3, band[1]), 0.06, 0.06)


def shield(draw, y, gnd_x, half=0.3):
    """A Metal2 ground shield across the array at y, tied to both gnd columns; returns its band."""
    draw.rect(METAL[2], -gnd_x - 1.0, y - half, gnd_x + 1.0, y + half)
    for side in (-1, 1):
        draw.vias(1, (side * (gnd_x - 1.0), y - half, side * (gnd_x + 1.0), y + half))
    return (y - half, y + half)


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
    return (draw.vias(jumper, (-side * (gap + 1.0), a0, -side * gap, a1)),
            draw.vias(jumper, (side * gap, b0, side * (gap + 1.0), b1)))


def emitter_band(level):
    return (level - EMITTER_TRACK_WIDTH / 2, level + EMITTER_TRACK_WIDTH / 2)


def spine_vias(draw, level, x, width, y0, band):
    """Vias from a vertical spine on METAL[level + 1] down to a horizontal track on METAL[level] (or up for Metal4)."""
    return draw.vias(level, (x - width / 2, y0 + band[0], x + width / 2, y0 + band[1]))


def head_top(y_resistor, length):
    """Top of an emitter resistor's head plate, for a resistor of the given length (um) at y_resistor."""
    return y_resistor + length + 1.6


def trunk(draw, resistor, x, y_resistor, y_top, mirror=False, length=1.2):
    """Emitter trunk: the spine's Metal4 from y_top down to the resistor's upper contact.

    Every trunk of the core is drawn here, so all six have the same length, width and vias. Returns the
    squares of the Metal4 run and the via counts.
    """
    draw.place(resistor, x - 8.0 if not mirror else x + 8.0, y_resistor, mirror)
    top = head_top(y_resistor, length)
    head = (x - 8.0, y_resistor + length + 0.13, x + 8.0, top)
    contact = (x - 7.98, y_resistor + length + 0.13, x + 7.98, y_resistor + length + 0.43)
    vias = {"via1": draw.vias(1, contact, 0.06, 0.055)}
    for level in (2, 3, 4):
        draw.rect(METAL[level], *head)
    vias["via2"] = draw.vias(2, head)
    vias["via3"] = draw.vias(3, head)
    if abs((y_top - top) - TRUNK_LENGTH) > 1e-6:
        raise ValueError(f"trunk at x {x} would be {y_top - top:.3f} um long, not {TRUNK_LENGTH}")
    draw.rect(METAL[4], x - TRUNK_WIDTH / 2, top, x + TRUNK_WIDTH / 2, y_top)

    # Rise to TopMetal1 for the capacitor's top plate
    tap = (x - 1.3, y_resistor + length + 0.13, x + 1.3, top)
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
    for name in PARTS:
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
    report = Report()
    geometry = report.geometry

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

    # Ring the tail with substrate ties and run gnd up both sides for the dummies and shields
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
    gnd_bar = draw.rect(METAL[1], -gnd_x - 1.0, -4.0 - GND_BAR, gnd_x + 1.0, -3.2)
    report.wire("gnd bar, one tail half", 1, gnd_bar[3] - gnd_bar[1], CURRENTS["pair"])
    draw.label("gnd", 1, 0.0, -3.6)

    # Place Ce, bottom plates to tail
    cap = parts["cmim_ce"]
    bus_tail = draw.rect(METAL[2], -16.5, 81.5, 16.5, 84.87)
    report.wire("tail bus", 2, bus_tail[3] - bus_tail[1], CURRENTS["pair"])
    for name, origin, tab in (("emitp", -25.6, -8.5), ("emitn", 2.1, 8.5)):
        stack = capacitor(draw, cap, origin, 56.0, tab)
        draw.stack(stack, 2, 5)

    # Drop tail onto the drain plates
    for side in (-1, 1):
        x = side * 14.0
        draw.rect(METAL[3], x - TAIL_DROP / 2, 40.0, x + TAIL_DROP / 2, 84.87)
        low = draw.vias(2, (x - TAIL_DROP / 2, 40.0, x + TAIL_DROP / 2, 49.7))
        high = draw.vias(2, (x - TAIL_DROP / 2, 81.5, x + TAIL_DROP / 2, 84.87))
    report.wire("tail drop", 3, TAIL_DROP, CURRENTS["pair"])
    report.cuts("tail drop to drain plate, via2", low, CURRENTS["pair"])
    report.cuts("tail drop to tail bus, via2", high, CURRENTS["pair"])

    # Draw Re and the pair's trunks
    resistor = parts["rppd_re"]
    y_re = 85.0
    pair_bottom = head_top(y_re, RE_LENGTH) + TRUNK_LENGTH
    for name, x in PAIR_SPINES.items():
        squares[name], vias = trunk(draw, resistor, x, y_re, pair_bottom, mirror=x > 0, length=RE_LENGTH)
        foot(draw, x, y_re)
        strap(draw, [(x, y_re + 1.8), (x, 79.0)])
        squares[name] = (squares[name], vias)
        report.wire(f"{name} trunk", 4, TRUNK_WIDTH, CURRENTS["pair"])
    report.resistor("Re", RE_WIDTH, CURRENTS["pair"])

    # Draw the pair row, its ties and its shields
    y_pair = pair_bottom - ROW_BOTTOM
    nets = [name and (name, *PAIR_DEVICES[name]) for name in pair_row()]
    tracks = {"collp": PAIR_COLLECTOR_TRACKS[0], "colln": PAIR_COLLECTOR_TRACKS[1], "rfp": BASE_TRACKS[0],
              "rfn": BASE_TRACKS[1], "emitp": PAIR_EMITTER_TRACKS[0], "emitn": PAIR_EMITTER_TRACKS[1]}
    layers = {"collp": 2, "colln": 2, "rfp": 2, "rfn": 2, "emitp": 5, "emitn": 5}
    pair_span = 33.9
    stacks = unit_row(draw, npn, y_pair, nets, tracks, layers, gnd_x, pair_span)["stacks"]
    below = shield(draw, y_pair + SHIELD_BELOW, gnd_x)
    above = shield(draw, y_pair + PAIR_COLLECTOR_TRACKS[1][1] + 0.9, gnd_x)
    tie_straps(draw, y_pair, below, above, COLUMNS, skip_axis=False)
    spine_runs = {}
    for name, x in PAIR_SPINES.items():
        low, high = tracks[name]
        width = PAIR_SPINE_WIDTHS[name]
        draw.rect(METAL[4], x - width / 2, pair_bottom, x + width / 2, y_pair + high)
        cuts = spine_vias(draw, 4, x, width, y_pair, (low, high))
        spine_runs[name] = (width, y_pair + (low + high) / 2 - pair_bottom, cuts)
        report.wire(f"{name} spine", 4, width, CURRENTS["pair"])
    geometry["pair"] = {"stacks": stacks, "tracks": tracks, "spines": PAIR_SPINES, "runs": spine_runs,
                        "head": squares["emitp"][1]}
    for name in ("emitp", "emitn"):
        band = tracks[name]
        report.wire(f"{name} track", 5, band[1] - band[0], CURRENTS["pair"] * 3 / 4)
    for name in ("rfp", "rfn"):
        low, high = tracks[name]
        draw.label(name, 2, 0.0, y_pair + (low + high) / 2)

    # Place Cq, bottom plates to collp (inner pair) and colln (outer pair)
    y_cq = 110.5
    y_rq = 139.4
    bus_low, bus_high = y_rq - 3.4, y_rq - 0.13
    draw.rect(METAL[2], -16.5, bus_low, 16.5, bus_high)
    for side in (-1, 1):
        draw.rect(METAL[2], side * 17.0, bus_low, side * 33.9, bus_high)
    for origin, tab in ((-25.6, -8.5), (2.1, 8.5), (-51.0, -29.5), (27.5, 29.5)):
        draw.stack(capacitor(draw, cap, origin, y_cq, tab), 2, 5)

    # Drop collp and colln to the pair's collector tracks
    for name, x in (("collp", 14.0), ("colln", 32.9)):
        for side in (-1, 1):
            centre = side * x
            low, high = tracks[name]
            draw.rect(METAL[3], centre - PAIR_DROP / 2, y_pair + low, centre + PAIR_DROP / 2, bus_high)
            cuts = draw.vias(2, (centre - PAIR_DROP / 2, y_pair + low, centre + PAIR_DROP / 2, y_pair + high))
            draw.vias(2, (centre - PAIR_DROP / 2, bus_low, centre + PAIR_DROP / 2, bus_high))
        report.wire(f"{name} drop", 3, PAIR_DROP, CURRENTS["pair"] * 3 / 4)
        report.cuts(f"{name} drop to track, via2", cuts, CURRENTS["pair"] * 3 / 4)
    # Three of a side's four units is the most that any piece of a track or a drop can carry
    for name in ("collp", "colln"):
        band = tracks[name]
        report.wire(f"{name} track", 2, band[1] - band[0], CURRENTS["pair"] * 3 / 4)

    # Join the two colln buses under Cq, because collp takes the middle of the bus row
    bridge = (-33.9, bus_low - BRIDGE_GAP - BRIDGE_HEIGHT, 33.9, bus_low - BRIDGE_GAP)
    draw.rect(METAL[4], *bridge)
    for side in (-1, 1):
        drop = (side * 32.9 - PAIR_DROP / 2, bridge[1], side * 32.9 + PAIR_DROP / 2, bridge[3])
        draw.vias(3, drop)
        link = (side * BRIDGE_LINK_X - BRIDGE_LINK / 2, bridge[1], side * BRIDGE_LINK_X + BRIDGE_LINK / 2, bus_high)
        draw.rect(METAL[3], *link)
        low = draw.vias(3, (link[0], bridge[1], link[2], bridge[3]))
        high = draw.vias(2, (link[0], bus_low, link[2], bus_high))
    geometry["buses"] = {"bridge": bridge, "link_x": BRIDGE_LINK_X, "link_cuts": (low, high),
                         "bus": (bus_low, bus_high), "collp": (-16.5, 16.5), "feet": QUAD_SPINES}

    # Draw Rq and the quad's trunks
    rq = parts["rppd_rq"]
    quad_bottom = head_top(y_rq, RQ_LENGTH) + TRUNK_LENGTH
    for name, x in QUAD_SPINES.items():
        length, vias = trunk(draw, rq, x, y_rq, quad_bottom, mirror=x > 0, length=RQ_LENGTH)
        foot(draw, x, y_rq)
        squares[name] = (length, vias)
    strap(draw, [(-8.42, y_rq + 2.0), (-8.42, y_cq + 22.5)])
    strap(draw, [(8.42, y_rq + 2.0), (8.42, y_cq + 22.5)])
    strap(draw, [(-25.24, y_rq + 2.0), (-25.24, y_rq - 2.5), (-39.0, y_rq - 2.5), (-39.0, y_cq + 22.5)])
    strap(draw, [(25.24, y_rq + 2.0), (25.24, y_rq - 2.5), (39.0, y_rq - 2.5), (39.0, y_cq + 22.5)])
    report.resistor("Rq", RQ_WIDTH, CURRENTS["quad"])

    # Draw the quad array
    y_first = quad_bottom - ROW_BOTTOM
    spine_tops = {}
    spines = {"outp": (-LOAD_SPINE_X, LOAD_SPINE), "outn": (LOAD_SPINE_X, LOAD_SPINE), "lop": (-16.0, 1.4),
              "lon": (16.0, 1.4)}
    spine_bottoms = {}
    rows = []
    shields = [shield(draw, y_first + SHIELD_BELOW, gnd_x)]
    for row in range(1, ROWS):
        shields.append(shield(draw, y_first + row * ROW_PITCH + SHIELD_BELOW, gnd_x))
    quad_top = y_first + (ROWS - 1) * ROW_PITCH + ROW_TOP
    shields.append(shield(draw, quad_top + 0.7, gnd_x))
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
        drawn = unit_row(draw, npn, y0, nets, tracks, layers, gnd_x, crossed=True, jump_second=row % 2 == 1)
        tie_straps(draw, y0, shields[row], shields[row + 1], COLUMNS, skip_axis=True)
        cuts = {}
        for name, x in QUAD_SPINES.items():
            low, high = side_tracks(tracks, True, x)[name]
            cuts[name] = spine_vias(draw, 4, x, SPINE_WIDTH, y0, (low, high))
            spine_tops[name] = y0 + high
        rows.append({"y": y0, "tracks": tracks, "cuts": cuts, **drawn})
        for name in ("outp", "outn", "lop", "lon"):
            x, width = spines[name]
            band = side_tracks(tracks, True, x)[name]
            spine_vias(draw, 2, x, width, y0, band)
            spine_bottoms.setdefault(name, y0 + band[0])
    for name, x in QUAD_SPINES.items():
        draw.rect(METAL[4], x - SPINE_WIDTH / 2, quad_bottom, x + SPINE_WIDTH / 2, spine_tops[name])
        report.wire(f"{name} spine", 4, SPINE_WIDTH, CURRENTS["quad"])
        report.wire(f"{name} trunk", 4, TRUNK_WIDTH, CURRENTS["quad"])
    geometry["quad"] = {"rows": rows, "bottom": quad_bottom, "spines": QUAD_SPINES,
                        "head": squares["qa1"][1]}

    # Place the loads, mirrored, and run the collector spines up to them
    y_load = quad_top + LOAD_RISE
    load = parts["rppd_load"]
    for name, side in (("outp", -1), ("outn", 1)):
        x, width = spines[name]
        draw.place(load, -10.0 if side < 0 else 10.0, y_load, mirror=side > 0)
        inner = x - side * width / 2
        pad = (side * 10.0, y_load - LOAD_PAD, inner, y_load - 0.13)
        draw.rect(METAL[2], *pad)
        contact = draw.vias(1, (side * 9.98, y_load - 0.43, side * 2.02, y_load - 0.13), 0.06, 0.055)
        draw.rect(METAL[3], x - width / 2, spine_bottoms[name], x + width / 2, y_load - 0.13)
        cuts = draw.vias(2, (x - width / 2, y_load - LOAD_PAD, x + width / 2, y_load - 0.13))
        draw.label(name, 3, x, quad_top + 1.0)
        draw.vias(1, (side * 9.98, y_load + 7.55, side * 2.02, y_load + 7.85), 0.06, 0.055)
    report.resistor("load", 8.0, CURRENTS["load"])
    report.cuts("load contact, via1", contact, CURRENTS["load"])
    report.wire("load pad", 2, LOAD_PAD - 0.13, CURRENTS["load"])
    report.cuts("load pad to spine, via2", cuts, CURRENTS["load"])
    report.wire("load spine", 3, LOAD_SPINE, CURRENTS["load"])
    draw.rect(METAL[2], -10.5, y_load + 7.55, 10.5, y_load + 7.55 + VCC_BAR)
    report.wire("vcc bar, one load", 2, VCC_BAR, CURRENTS["load"])
    draw.label("vcc", 2, 0.0, y_load + 8.6)
    for name in ("lop", "lon"):
        x, width = spines[name]
        draw.rect(METAL[3], x - width / 2, spine_bottoms[name], x + width / 2, quad_top + 2.0)
        draw.label(name, 3, x, quad_top + 1.5)

    # Run gnd up both sides for the dummies and shields
    for side in (-1, 1):
        draw.rect(METAL[1], side * (gnd_x - 1.0), gnd_bar[1], side * (gnd_x + 1.0), quad_top + 1.0)
    return library, squares, report


def main():
    parser = argparse.ArgumentParser(description="Draw the Gilbert core.")
    parser.add_argument("--parts", default="build/gds", help="folder of the kit PCells drawn by layout/pcell.py")
    parser.add_argument("--out", default="build/gds/gilbert.gds")
    parser.add_argument("--metal", default="build/gds/gilbert_metal.json",
                        help="where to write the emitter paths' metal resistance for the core's own check")
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    library, squares, report = build(pdk_root, arguments.parts)
    pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    print(f"wrote {arguments.out}")
    for name, (count, vias) in squares.items():
        listed = ", ".join(f"{key} {value}" for key, value in vias.items())
        print(f"trunk {name}: {count:.3f} squares of Metal4, {listed}")

    # Print each wire's current at the fast corner against its limit
    print(f"{'wire':40s} {'layer':10s} {'width':>10s} {'mA':>6s} {'limit':>6s} {'share':>6s}")
    for name, layer, size, current, limit in report.rows:
        print(f"{name:40s} {layer:10s} {size:>10s} {current:6.2f} {limit:6.2f} {current / limit:6.0%}")
    name, _, _, current, limit = report.worst()
    if current > limit:
        raise SystemExit(f"{name} carries {current:.2f} mA against a limit of {limit:.2f} mA")

    # Print the metal that capacitance-only extraction leaves out of the matched paths
    import metal
    paths, feet, bases = metal.report(report.geometry, pdk_root)
    for name, ohms in paths.items():
        print(f"emitter metal {name}: {ohms:.3f} ohm")
    for name, ohms in feet.items():
        print(f"{name} bus between its two emitter resistors: {ohms:.3f} ohm")
    for name, ohms in bases.items():
        print(f"base metal {name}, from its pin at the axis: {ohms:.3f} ohm")
    pathlib.Path(arguments.metal).write_text(json.dumps({"emitter_ohms": paths, "bus_ohms": feet}, indent=1) + "\n")
    print(f"wrote {arguments.metal}")

if __name__ == "__main__":
    main()
