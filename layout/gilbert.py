# Gilbert core layout

import argparse
import json
import os
import pathlib

import gdstk

import metal
from parts import EMITTER_WIDTH, LOAD_LENGTH, LOAD_WIDTH, PARTS, RE_LENGTH, RQ_LENGTH, TAIL_FINGERS, TAIL_WIDTH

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
LOAD_RISE, LOAD_PAD = 9.6, 3.3  # loads raised to make room for outp's run under their pads
LOAD_PITCH = 10.0
RUN = 3.0  # Metal3 under the load pads from outp's spine to its segment
# Height of the Metal3 (outp) and Metal2 (outn) joining the two segments of each load over their top
# contacts. outp's spans the whole row, so it is taller, and outn's is narrowed until the metal in series
# with each load, vcc pin to quad collectors, solves equal.
LINKS = {"outp": 8.0, "outn": 2.0}
VCC_BAR = 3.5

# The tail's bottom edge, raised so that its shorter fingers end where the longer ones did
TAIL_Y = 25.0

# colln bridge: Metal4 under Cq from one colln bus to the other, with Metal3 links. It carries next to no
# DC, so it is kept 3 um tall, which takes about 10 fF off collp and colln each.
BRIDGE_GAP, BRIDGE_HEIGHT = 1.0, 3.0
BRIDGE_LINK, BRIDGE_LINK_X = 3.0, 20.0

# Currents of the extracted core at the fast corner (mA): one pair side, one quad device, one load
CURRENTS = {"pair": 2.86, "quad": 1.43, "load": 3.08}

# Base current taken as a hundredth of the collector's, above the npn13G2's own (beta 470 to 1230 from
# a DC sweep of one unit at typical, -20 to 85 C)
BASE_SHARE = 0.01

# Electromigration limit of rppd at 105 C, SG13G2 process specification section 2.15 (mA per um of width)
RPPD_JMAX = 1.2

# npn13G2 substrate ring, inner and outer edge of its sides and its ends, from the kit cell
RING_INNER, RING_OUTER = 2.65, 3.15
RING_BOTTOM, RING_TOP = -3.13, 3.58
TIE_BAR = (-2.9, -2.3)  # Metal1 joining neighbouring rings, clear of the base contact above it

# trunks and spines
TRUNK_LENGTH = 8.0
TRUNK_WIDTH = 3.0
SPINE_WIDTH = 3.19  # Metal4 that keeps 0.24 um (M4.e, both lines wide) from the stubs beside the QB spines
STUB_HALF = 0.925  # emitter stubs as wide as the landing pad, for twice the via3 and via4 cuts
# Each emitter net is gathered on a Metal4 spine between unit columns, right above its resistor. QA1 and
# QA2 are mirror images, as are QB1 and QB2, so the two devices of each pair see the same wiring.
QUAD_SPINES = {"qa1": -8.42, "qa2": 8.42, "qb1": -25.24, "qb2": 25.24}
PAIR_SPINES = {"emitp": -8.5, "emitn": 8.5}
# emitp's band lies above the units and emitn's below, so emitp's spine runs 3.2 um further; its width
# sets its run and via cuts to the resistance of emitn's, as the metal solve finds them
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


# Loads, left to right: a dummy, outp's first segment, outn's two, outp's second, a dummy
LOAD_ORDER = (None, ("outp", "out"), ("outn", "vcc"), ("outn", "out"), ("outp", "vcc"), None)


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
        self.terminals = {}
        self.paths = {}
        self.bodies = []

    def terminal(self, net, level, box, current):
        """Where a device or a pin puts current (mA at the fast corner, positive into the net) into metal."""
        self.terminals.setdefault(net, []).append((level, tuple(box), current))

    def path(self, name, net, sources=(), sinks=()):
        """A resistance to solve on net: one ampere spread evenly over the sources and taken from the sinks."""
        entry = self.paths.setdefault(name, (net, [], []))
        entry[1].extend((level, tuple(box), 1.0) for level, box in sources)
        entry[2].extend((level, tuple(box), 1.0) for level, box in sinks)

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


def unit_row(draw, npn, y0, nets, tracks, layers, gnd_x, current, span=None, crossed=False, jump_second=False,
             collector_half=0.4):
    """One row of npn13G2 units: nets[column] = (emitter, collector, base) or None for a dummy.

    tracks maps each net to its band in y on the left half, in pairs, and layers to its metal. Collectors
    and bases reach their Metal2 tracks on Metal1 stubs, emitters their Metal5 track on a Metal4 stub
    over a Metal3 landing. A crossed row swaps each pair of tracks at the axis, so the right half mirrors
    the left one net for net; the first net of each pair jumps the other at the axis, or with jump_second
    the second does, in the mirror image of that crossing. crossed may also name the first nets of the
    pairs that cross. Each unit carries current (mA) at the fast corner, up a collector stub of
    2 * collector_half um.
    """
    span = span or TRACK_SPAN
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

        # Record the unit's terminals on the cell's own Metal1
        emitter_box = (x - 0.35, y0 - 0.785, x + 0.35, y0 + 0.77)
        collector_box = (x - 0.925, y0 + 1.01, x + 0.925, y0 + 1.25)
        base_box = (x - 0.975, y0 - 1.26, x + 0.975, y0 - 1.02)
        draw.terminal(emitter, 1, emitter_box, current)
        draw.terminal(collector, 1, collector_box, -current)
        draw.terminal(base, 1, base_box, -current * BASE_SHARE)
        draw.path(emitter, emitter, sources=[(1, emitter_box)])
        draw.path(collector, collector, sinks=[(1, collector_box)])
        draw.path(base, base, sinks=[(1, base_box)])

        # Run the collector up to its track
        low, high = bands[collector]
        draw.rect(METAL[1], x - collector_half, y0 + 1.01, x + collector_half, y0 + high)
        draw.vias(1, (x - collector_half, y0 + low, x + collector_half, y0 + high))

        # Run the base down to its track
        low, high = bands[base]
        draw.rect(METAL[1], x - 0.4, y0 + low, x + 0.4, y0 - 1.01)
        draw.vias(1, (x - 0.4, y0 + low, x + 0.4, y0 + high))

        # Land the emitter and take it to its track
        pad = (x - 0.925, y0 - 0.785, x + 0.925, y0 + 0.77)
        draw.rect(METAL[3], *pad)
        draw.vias(2, pad)
        low, high = bands[emitter]
        draw.rect(METAL[4], x - STUB_HALF, y0 + min(low, -0.785), x + STUB_HALF, y0 + max(high, 0.77))
        draw.vias(3, (x - STUB_HALF, y0 - 0.785, x + STUB_HALF, y0 + 0.77))
        draw.vias(4, (x - STUB_HALF, y0 + low, x + STUB_HALF, y0 + high))

    # Draw the tracks, crossing each pair at the axis where asked
    names = list(tracks)
    for first in range(0, len(names), 2):
        a, b = names[first], names[first + 1]
        if crosses(crossed, a):
            cross(draw, layers[a], y0, tracks[a], tracks[b], span, mirror=jump_second)
            continue
        for name in (a, b):
            low, high = tracks[name]
            draw.rect(METAL[layers[name]], -span, y0 + low, span, y0 + high)


def crosses(crossed, first):
    """Whether the pair of tracks led by first swaps at the axis: crossed is True, False or the leaders."""
    return crossed is True or (bool(crossed) and first in crossed)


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
    """The bands that units at x reach: on a crossed row's right half, each crossed pair's two bands swap."""
    if not crossed or x < 0:
        return tracks
    names = list(tracks)
    swapped = dict(tracks)
    for first in range(0, len(names), 2):
        a, b = names[first], names[first + 1]
        if crosses(crossed, a):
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


def trunk(draw, resistor, x, y_resistor, y_top, net, current, mirror=False, length=1.2):
    """Emitter trunk: the spine's Metal4 from y_top down to the resistor's upper contact.

    Every trunk of the core is drawn here, so all six have the same length, width and vias. Returns the
    squares of the Metal4 run and the via counts.
    """
    draw.place(resistor, x - 8.0 if not mirror else x + 8.0, y_resistor, mirror)
    top = head_top(y_resistor, length)
    head = (x - 8.0, y_resistor + length + 0.13, x + 8.0, top)
    contact = (x - 7.98, y_resistor + length + 0.13, x + 7.98, y_resistor + length + 0.43)
    vias = {"via1": draw.vias(1, contact, 0.06, 0.055)}
    draw.terminal(net, 1, contact, -current)
    draw.path(net, net, sinks=[(1, contact)])
    draw.bodies.append((f"{net} resistor", EMITTER_WIDTH, current))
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


def foot(draw, x, y_resistor, net, current):
    """Lower contact of an emitter resistor onto the Metal2 bus under it; returns the contact."""
    contact = (x - 7.98, y_resistor - 0.43, x + 7.98, y_resistor - 0.13)
    draw.vias(1, contact, 0.06, 0.055)
    draw.terminal(net, 1, contact, current)
    return contact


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
    gnd_x = 54.0

    # Place the tail halves, mirrored about the axis. The kit's nmosHV PCell leaves every finger's gate
    # on its own, so the fingers are joined on a poly bar above the device, inside the thick-oxide marker.
    tail = parts["nmos_tail"]
    finger = TAIL_WIDTH / TAIL_FINGERS
    half = 0.88 * TAIL_FINGERS + 0.3
    per_finger = 2 * CURRENTS["pair"] / (2 * TAIL_FINGERS)
    y = TAIL_Y
    for side in (-1, 1):
        origin = side * (2.36 + half)
        draw.place(tail, origin, y, mirror=side > 0)
        left, right = (origin, origin + half) if side < 0 else (origin - half, origin)
        draw.rect(THICKOX, left - 0.27, y - 0.52, right + 0.27, y + finger + 1.4)
        draw.rect(GATPOLY, left + 0.34, y + finger + 0.18, right - 0.34, y + finger + 0.9)
        draw.rect(METAL[1], left + 0.34, y + finger + 0.45, right - 0.34, y + finger + 0.95)
        draw._array(CONT, (left + 0.34, y + finger + 0.5, right - 0.34, y + finger + 0.9), 0.16, 0.24, 0.12, 0.12)
        for strip in range(TAIL_FINGERS + 1):
            centre = left + 0.15 + 0.88 * strip
            if strip % 2:
                # Widen the drain's Metal1 to take vias up to the tail plate
                box = draw.rect(METAL[1], centre - 0.15, y, centre + 0.15, y + finger)
                draw.vias(1, (centre - 0.15, y + 0.3, centre + 0.15, y + finger - 0.3), 0.055, 0.06)
                draw.terminal("tail", 1, box, -2 * per_finger)
            else:
                draw.rect(METAL[1], centre - 0.08, y - 0.7, centre + 0.08, y)
                shared = 1 if strip in (0, TAIL_FINGERS) else 2
                draw.terminal("gnd", 1, (centre - 0.08, y, centre + 0.08, y + finger), shared * per_finger)
        draw.rect(METAL[2], left, y + 0.3, right, y + finger - 0.3)
        draw.rect(METAL[1], left - 0.3, y - 3.2, right + 0.3, y - 0.7)
    draw.rect(METAL[1], -(half + 2.06), y + finger + 0.45, half + 2.06, y + finger + 0.95)

    # Bring vtail down the axis
    draw.rect(METAL[2], -0.5, y - 6.0, 0.5, y + finger + 0.95)
    draw.vias(1, (-0.5, y + finger + 0.45, 0.5, y + finger + 0.95), 0.06, 0.1)
    draw.label("vtail", 2, 0.0, y - 5.5)

    # Ring the tail with substrate ties and run gnd up both sides for the dummies and shields
    ring = (-(half + 5.06), y - 4.0, half + 5.06, y + finger + 4.0)
    width = 0.8
    for box in ((ring[0], ring[1], ring[2], ring[1] + width), (ring[0], ring[3] - width, ring[2], ring[3]),
                (ring[0], ring[1] + width, ring[0] + width, ring[3] - width),
                (ring[2] - width, ring[1] + width, ring[2], ring[3] - width)):
        draw.rect(ACTIV, *box)
        draw.rect(PSD, box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
        draw.rect(METAL[1], *box)
        draw._array(CONT, box, 0.16, 0.2, 0.12, 0.12)
    gnd_bar = draw.rect(METAL[1], -gnd_x - 1.0, y - 4.0 - GND_BAR, gnd_x + 1.0, y - 3.2)
    pins = [("gnd", 1, 0.0, y - 3.6, (-4.0, gnd_bar[1], 4.0, y - 3.2))]

    # Place Ce, bottom plates to tail
    cap = parts["cmim_ce"]
    draw.rect(METAL[2], -16.5, 81.5, 16.5, 84.87)
    for name, origin, tab in (("emitp", -25.6, -8.5), ("emitn", 2.1, 8.5)):
        stack = capacitor(draw, cap, origin, 56.0, tab)
        draw.stack(stack, 2, 5)

    # Drop tail onto the drain plates
    for side in (-1, 1):
        x = side * 14.0
        draw.rect(METAL[3], x - TAIL_DROP / 2, y + finger - 10.0, x + TAIL_DROP / 2, 84.87)
        draw.vias(2, (x - TAIL_DROP / 2, y + finger - 10.0, x + TAIL_DROP / 2, y + finger - 0.3))
        draw.vias(2, (x - TAIL_DROP / 2, 81.5, x + TAIL_DROP / 2, 84.87))

    # Draw Re and the pair's trunks
    resistor = parts["rppd_re"]
    y_re = 85.0
    pair_bottom = head_top(y_re, RE_LENGTH) + TRUNK_LENGTH
    for name, x in PAIR_SPINES.items():
        squares[name] = trunk(draw, resistor, x, y_re, pair_bottom, name, CURRENTS["pair"], mirror=x > 0,
                              length=RE_LENGTH)
        foot(draw, x, y_re, "tail", CURRENTS["pair"])
        strap(draw, [(x, y_re + 1.8), (x, 79.0)])

    # Draw the pair row with its ties and shields. The collector and base tracks cross at the axis like the
    # quad's, so each net of a pair sees the same neighbours. The emitter tracks do not: a crossing would
    # carry half of one side's current through its jumper and half of the other's through its step.
    y_pair = pair_bottom - ROW_BOTTOM
    nets = [name and (name, *PAIR_DEVICES[name]) for name in pair_row()]
    tracks = {"collp": PAIR_COLLECTOR_TRACKS[0], "colln": PAIR_COLLECTOR_TRACKS[1], "rfp": BASE_TRACKS[0],
              "rfn": BASE_TRACKS[1], "emitp": PAIR_EMITTER_TRACKS[0], "emitn": PAIR_EMITTER_TRACKS[1]}
    layers = {"collp": 2, "colln": 2, "rfp": 2, "rfn": 2, "emitp": 5, "emitn": 5}
    pair_span = 33.9
    crossed = ("collp", "rfp")
    # Each pair unit's collector stub is 1.2 um of Metal1, because 0.8 um would carry 0.89 mA/um at fast
    unit_row(draw, npn, y_pair, nets, tracks, layers, gnd_x, CURRENTS["pair"] / 4, pair_span, crossed=crossed,
             collector_half=0.6)
    below = shield(draw, y_pair + SHIELD_BELOW, gnd_x)
    above = shield(draw, y_pair + PAIR_COLLECTOR_TRACKS[1][1] + 0.9, gnd_x)
    tie_straps(draw, y_pair, below, above, COLUMNS, skip_axis=True)
    for name, x in PAIR_SPINES.items():
        low, high = tracks[name]
        width = PAIR_SPINE_WIDTHS[name]
        draw.rect(METAL[4], x - width / 2, pair_bottom, x + width / 2, y_pair + high)
        spine_vias(draw, 4, x, width, y_pair, (low, high))

    # Bring rfp and rfn out side by side on the axis, rfp on its Metal1 jumper and rfn on its Metal2 step,
    # so each feeds its two halves alike
    for name, level in (("rfp", 1), ("rfn", 2)):
        low, high = tracks[name]
        pins.append((name, level, 0.0, y_pair + (low + high) / 2, None))

    # Place Cq, bottom plates to collp (inner pair) and colln (outer pair)
    y_cq = 110.5
    y_rq = 139.4
    bus_low, bus_high = y_rq - 3.4, y_rq - 0.13
    draw.rect(METAL[2], -16.5, bus_low, 16.5, bus_high)
    for side in (-1, 1):
        draw.rect(METAL[2], side * 17.0, bus_low, side * 33.9, bus_high)
    for origin, tab in ((-25.6, -8.5), (2.1, 8.5), (-51.0, -29.5), (27.5, 29.5)):
        draw.stack(capacitor(draw, cap, origin, y_cq, tab), 2, 5)

    # Drop collp and colln to the pair's collector tracks, each to its own band on either side
    for name, x in (("collp", 14.0), ("colln", 32.9)):
        for side in (-1, 1):
            centre = side * x
            low, high = side_tracks(tracks, crossed, centre)[name]
            draw.rect(METAL[3], centre - PAIR_DROP / 2, y_pair + low, centre + PAIR_DROP / 2, bus_high)
            draw.vias(2, (centre - PAIR_DROP / 2, y_pair + low, centre + PAIR_DROP / 2, y_pair + high))
            draw.vias(2, (centre - PAIR_DROP / 2, bus_low, centre + PAIR_DROP / 2, bus_high))

    # Join the two colln buses under Cq, because collp takes the middle of the bus row
    bridge = (-33.9, bus_low - BRIDGE_GAP - BRIDGE_HEIGHT, 33.9, bus_low - BRIDGE_GAP)
    draw.rect(METAL[4], *bridge)
    for side in (-1, 1):
        drop = (side * 32.9 - PAIR_DROP / 2, bridge[1], side * 32.9 + PAIR_DROP / 2, bridge[3])
        draw.vias(3, drop)
        link = (side * BRIDGE_LINK_X - BRIDGE_LINK / 2, bridge[1], side * BRIDGE_LINK_X + BRIDGE_LINK / 2, bus_high)
        draw.rect(METAL[3], *link)
        draw.vias(3, (link[0], bridge[1], link[2], bridge[3]))
        draw.vias(2, (link[0], bus_low, link[2], bus_high))

    # Draw Rq and the quad's trunks
    rq = parts["rppd_rq"]
    quad_bottom = head_top(y_rq, RQ_LENGTH) + TRUNK_LENGTH
    feet = {}
    for name, x in QUAD_SPINES.items():
        squares[name] = trunk(draw, rq, x, y_rq, quad_bottom, name, CURRENTS["quad"], mirror=x > 0,
                              length=RQ_LENGTH)
        bus = "collp" if name in ("qa1", "qa2") else "colln"
        feet[name] = foot(draw, x, y_rq, bus, CURRENTS["quad"])
        draw.path(bus, bus, sources=[(1, feet[name])])
    draw.path("collp feet", "collp", sources=[(1, feet["qa1"])], sinks=[(1, feet["qa2"])])
    draw.path("colln feet", "colln", sources=[(1, feet["qb1"])], sinks=[(1, feet["qb2"])])
    strap(draw, [(-8.42, y_rq + 2.0), (-8.42, y_cq + 22.5)])
    strap(draw, [(8.42, y_rq + 2.0), (8.42, y_cq + 22.5)])
    strap(draw, [(-25.24, y_rq + 2.0), (-25.24, y_rq - 2.5), (-39.0, y_rq - 2.5), (-39.0, y_cq + 22.5)])
    strap(draw, [(25.24, y_rq + 2.0), (25.24, y_rq - 2.5), (39.0, y_rq - 2.5), (39.0, y_cq + 22.5)])

    # Draw the quad array
    y_first = quad_bottom - ROW_BOTTOM
    spine_tops = {}
    spines = {"outp": (-LOAD_SPINE_X, LOAD_SPINE), "outn": (LOAD_SPINE_X, LOAD_SPINE), "lop": (-16.0, 1.4),
              "lon": (16.0, 1.4)}
    spine_bottoms = {}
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
        unit_row(draw, npn, y0, nets, tracks, layers, gnd_x, CURRENTS["quad"] / 16, crossed=True,
                 jump_second=row % 2 == 1)
        tie_straps(draw, y0, shields[row], shields[row + 1], COLUMNS, skip_axis=True)
        for name, x in QUAD_SPINES.items():
            low, high = side_tracks(tracks, True, x)[name]
            spine_vias(draw, 4, x, SPINE_WIDTH, y0, (low, high))
            spine_tops[name] = y0 + high
        for name in ("outp", "outn", "lop", "lon"):
            x, width = spines[name]
            band = side_tracks(tracks, True, x)[name]
            spine_vias(draw, 2, x, width, y0, band)
            spine_bottoms.setdefault(name, y0 + band[0])
    for name, x in QUAD_SPINES.items():
        draw.rect(METAL[4], x - SPINE_WIDTH / 2, quad_bottom, x + SPINE_WIDTH / 2, spine_tops[name])
    for name in ("lop", "lon"):
        x, width = spines[name]
        draw.rect(METAL[3], x - width / 2, spine_bottoms[name], x + width / 2, quad_top + 2.0)
        pins.append((name, 3, x, quad_top + 1.5, None))

    # Draw the loads and bring the collector spines up to them
    loads(draw, parts["rppd_load"], quad_top + LOAD_RISE, spines, spine_bottoms, pins, quad_top)

    # Run gnd up both sides for the dummies and shields
    for side in (-1, 1):
        draw.rect(METAL[1], side * (gnd_x - 1.0), gnd_bar[1], side * (gnd_x + 1.0), quad_top + 1.0)

    # Label the pins, each taking what its net's devices leave over across the wire it sits on
    for name, level, x, y, box in pins:
        draw.label(name, level, x, y)
        current = -sum(each for _, _, each in draw.terminals.get(name, ()))
        if name in draw.terminals:
            box = box or (x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            draw.terminal(name, level, box, current)
            if name in draw.paths:
                draw.path(name, name, sources=[(level, box)])
    return library, squares, draw


def loads(draw, load, y_load, spines, spine_bottoms, pins, quad_top):
    """The two loads as two series segments each, ABBA between dummies, joined over their top contacts.

    Each load takes its out end and its vcc end at the bottom contacts of its two segments. The dummies
    are shorted and tied to vcc, so they carry no current, and the schematic lists them on vcc alike.
    """
    top = y_load + LOAD_LENGTH + 0.13
    bar = (top + max(LINKS.values()) + 0.6, top + max(LINKS.values()) + 0.6 + VCC_BAR)
    bottom = (y_load - LOAD_PAD, y_load - 0.13)
    ends = {}
    for index, role in enumerate(LOAD_ORDER):
        centre = (index - (len(LOAD_ORDER) - 1) / 2) * LOAD_PITCH
        draw.place(load, centre - LOAD_WIDTH / 2, y_load)
        low_contact = (centre - 3.98, y_load - 0.43, centre + 3.98, y_load - 0.13)
        high_contact = (centre - 3.98, top, centre + 3.98, top + 0.3)
        draw.vias(1, low_contact, 0.06, 0.055)
        draw.vias(1, high_contact, 0.06, 0.055)
        if role is None:
            draw.rect(METAL[2], centre - 3.98, low_contact[1], centre + 3.98, bar[0])
            draw.stack((centre - 3.98, bar[0], centre + 3.98, bar[1]), 2, 4)
            continue
        net, end = role
        ends[(net, end)] = (centre, low_contact, high_contact)
        draw.rect(METAL[2], centre - 3.98, bottom[0], centre + 3.98, bottom[1])
        draw.rect(METAL[2], centre - 3.98, top, centre + 3.98, top + LINKS[net])

    # Join each load's segments over their top contacts: outn's on Metal2, outp's on Metal3 over them
    for net in ("outp", "outn"):
        (first, _, out_top), (second, _, vcc_top) = ends[(net, "out")], ends[(net, "vcc")]
        link = f"{net}_link"
        draw.terminal(link, 1, vcc_top, CURRENTS["load"])
        draw.terminal(link, 1, out_top, -CURRENTS["load"])
        draw.path(link, link, sources=[(1, vcc_top)], sinks=[(1, out_top)])
        draw.bodies.append((f"{net} load", LOAD_WIDTH, CURRENTS["load"]))
        low, high = sorted((first, second))
        if net == "outn":
            draw.rect(METAL[2], low - 3.98, top, high + 3.98, top + LINKS[net])
        else:
            draw.rect(METAL[3], low - 3.98, top, high + 3.98, top + LINKS[net])
            for centre in (low, high):
                draw.vias(2, (centre - 3.98, top, centre + 3.98, top + LINKS[net]))

    # Bring vcc down from its bar to the vcc ends. The bar is doubled on TopMetal1, and its pin sits
    # halfway between the two vcc ends, so both loads see the same metal from it.
    half = (len(LOAD_ORDER) - 1) / 2 * LOAD_PITCH + 3.98
    draw.stack((-half, bar[0], half, bar[1]), 4, 6)
    middle = (ends[("outp", "vcc")][0] + ends[("outn", "vcc")][0]) / 2
    pin = (middle - 2.0, bar[0], middle + 2.0, bar[1])
    for net in ("outp", "outn"):
        centre, contact, _ = ends[(net, "vcc")]
        draw.terminal("vcc", 1, contact, -CURRENTS["load"])
        draw.path(f"vcc to {net}", "vcc", sources=[(4, pin)], sinks=[(1, contact)])
        draw.rect(METAL[4], centre - 1.5, bottom[0], centre + 1.5, bar[1])
        draw.rect(METAL[3], centre - 1.5, bottom[0], centre + 1.5, bottom[1])
        draw.vias(2, (centre - 1.5, bottom[0], centre + 1.5, bottom[1]))
        draw.vias(3, (centre - 1.5, bottom[0], centre + 1.5, bottom[1]))
    pins.append(("vcc", 4, middle, (bar[0] + bar[1]) / 2, pin))

    # outn's spine rises into the pad of its out end; outp's turns along a run under the pads to its own
    for net in ("outp", "outn"):
        centre, contact, _ = ends[(net, "out")]
        draw.terminal(net, 1, contact, CURRENTS["load"])
        draw.path(net, net, sources=[(1, contact)])
        x, width = spines[net]
        if net == "outn":
            draw.rect(METAL[2], x - width / 2, bottom[0], centre, bottom[1])
            draw.rect(METAL[3], x - width / 2, spine_bottoms[net], x + width / 2, bottom[1])
            draw.vias(2, (x - width / 2, bottom[0], x + width / 2, bottom[1]))
        else:
            run = (bottom[0] - 0.6 - RUN, bottom[0] - 0.6)
            draw.rect(METAL[3], x - width / 2, spine_bottoms[net], x + width / 2, run[1])
            draw.rect(METAL[3], centre - 3.98, run[0], x + width / 2, run[1])
            draw.rect(METAL[3], centre - 3.98, run[0], centre + 3.98, bottom[1])
            draw.vias(2, (centre - 3.98, bottom[0], centre + 3.98, bottom[1]))
        pins.append((net, 3, x, quad_top + 1.0, (x - width / 2, quad_top, x + width / 2, quad_top + 2.0)))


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
    library, squares, draw = build(pdk_root, arguments.parts)
    pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    print(f"wrote {arguments.out}")
    for name, (count, vias) in squares.items():
        listed = ", ".join(f"{key} {value}" for key, value in vias.items())
        print(f"trunk {name}: {count:.3f} squares of Metal4, {listed}")

    # Solve every net that carries DC on the shapes just written
    written = next(cell for cell in gdstk.read_gds(arguments.out).cells if cell.name == "gilbert")
    worst, ohms = solve(written, draw, pdk_root)
    over = report(worst, ohms, draw.bodies)
    emitters = {name: ohms[name] for name in (*QUAD_SPINES, *PAIR_SPINES)}
    buses = {name: ohms[f"{name} feet"] for name in ("collp", "colln")}
    pathlib.Path(arguments.metal).write_text(json.dumps({"emitter_ohms": emitters, "bus_ohms": buses}, indent=1)
                                             + "\n")
    print(f"wrote {arguments.metal}")
    if over:
        raise SystemExit(f"{over} over its electromigration limit at the fast corner")


def solve(cell, draw, pdk_root):
    """Each DC net's worst edges and each path's resistance, from the cell's drawn metal."""
    sheet, cut = metal.kit_figures(pdk_root)
    layout = metal.Layout(metal.shapes_of(cell))
    paths = {}
    for name, (net, sources, sinks) in draw.paths.items():
        if not sources or not sinks:
            raise SystemExit(f"path {name} has no {'sources' if not sources else 'sinks'}")
        paths[name] = (net, sources, sinks)
    return metal.solve_nets(layout, sheet, cut, draw.terminals, paths)


def report(worst, ohms, bodies):
    """Print the densities and resistances; returns the first wire over its limit, or None."""
    print(f"{'net':12s} {'worst wire':22s} {'at um':>16s} {'mA':>7s} {'limit':>7s} {'share':>6s}")
    over = None
    for net, rows in worst.items():
        shown = set()
        for share, kind, level, current, width, _, (x, y) in rows:
            if (kind, level) in shown or len(shown) == 3:
                continue
            shown.add((kind, level))
            what = (f"Via{level} cut" if level < 5 else "TopVia1 cut") if kind == "via" else \
                (f"Metal{level}, {width:.2f} um" if level < 6 else f"TopMetal1, {width:.2f} um")
            limit = current / share if share else 0.0
            print(f"{net:12s} {what:22s} {f'({x:.1f}, {y:.1f})':>16s} {current:7.3f} {limit:7.3f} {share:6.0%}")
            if share > 1 and over is None:
                over = f"{net}'s {what} at ({x:.1f}, {y:.1f})"
    for name, width, current in bodies:
        share = current / (RPPD_JMAX * width)
        print(f"{name:35s} rppd {width:.2f} um {current:7.3f} mA, {share:6.0%} of its limit")
        if share > 1 and over is None:
            over = name
    nearest = sorted(((rows[0][0], net) for net, rows in worst.items()), reverse=True)[:5]
    print("nearest their limits: " + ", ".join(f"{net} {share:.0%}" for share, net in nearest))
    for name, value in ohms.items():
        print(f"metal of {name}: {value:.3f} ohm")
    return over


if __name__ == "__main__":
    main()
