# Metal resistance of the core's matched paths

import os
import re

import numpy as np

import gilbert

ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
LAYER_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
VIA_NAMES = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1"}

# The npn13G2 cell brings its emitter up to Metal2 through eight Via1 cuts
CELL_VIA1 = 8


def kit_figures(pdk_root):
    """Sheet resistance of each metal (ohm/sq) and resistance of each via cut (ohm), from the kit's ITF."""
    path = os.path.join(pdk_root, ITF)
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing; the metal report needs the kit's typical ITF")
    text = open(path).read()
    sheet, cut = {}, {}
    for level, name in LAYER_NAMES.items():
        found = re.search(rf"CONDUCTOR\s+{name}\s+{{[^}}]*RPSQ=([0-9.eE+-]+)", text)
        if not found:
            raise SystemExit(f"{path} gives no RPSQ for {name}")
        sheet[level] = float(found.group(1))
    for level, name in VIA_NAMES.items():
        found = re.search(rf"VIA\s+{name}\s+{{[^}}]*RPV=([0-9.eE+-]+)", text)
        if not found:
            raise SystemExit(f"{path} gives no RPV for {name}")
        cut[level] = float(found.group(1))
    return sheet, cut


class Network:
    """A resistor network, solved for node voltages with one node held at zero."""

    def __init__(self):
        self.nodes = {}
        self.edges = []

    def node(self, name):
        return self.nodes.setdefault(name, len(self.nodes))

    def add(self, a, b, ohms):
        if ohms <= 0:
            raise ValueError(f"resistance {ohms} between {a} and {b}")
        self.edges.append((self.node(a), self.node(b), ohms))

    def mean_voltage(self, ground, injections):
        """Mean voltage of the injected nodes, each taking its share of 1 A, against ground."""
        size = len(self.nodes)
        matrix = np.zeros((size, size))
        for a, b, ohms in self.edges:
            g = 1.0 / ohms
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
        keep = [index for index in range(size) if index != self.nodes[ground]]
        current = np.zeros(size)
        for name in injections:
            current[self.nodes[name]] += 1.0 / len(injections)
        voltage = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
        full = np.zeros(size)
        full[keep] = voltage
        return float(np.mean([full[self.nodes[name]] for name in injections]))


def unit_stack(stack, band_height, sheet, cut):
    """From a unit's emitter (the cell's Metal1) to its Metal5 track."""
    _, _, via2, via3, via4, stub = stack
    width = 2 * gilbert.STUB_HALF
    return (cut[1] / CELL_VIA1 + cut[2] / via2 + cut[3] / via3 + cut[4] / via4
            + sheet[4] * stub / width + sheet[5] * band_height / 2 / width)


def head_stack(vias, sheet, cut):
    """From the resistor's top contact up to the trunk, then along the trunk."""
    return (cut[1] / vias["via1"] + cut[2] / vias["via2"] + cut[3] / vias["via3"]
            + sheet[4] * gilbert.TRUNK_LENGTH / gilbert.TRUNK_WIDTH)


def track(network, points, height, sheet_ohms):
    """Join the points (x, node) along a horizontal track of the given height."""
    points = sorted(points)
    for (xa, a), (xb, b) in zip(points, points[1:]):
        if xb - xa > 1e-9:
            network.add(a, b, sheet_ohms * (xb - xa) / height)
        else:
            network.add(a, b, 1e-6)


def quad_path(name, geometry, sheet, cut):
    """Emitter metal of one quad device, from its sixteen units to the top of Rq."""
    quad = geometry["quad"]
    network = Network()
    x_spine = quad["spines"][name]
    network.add("head", "spine_0", head_stack(quad["head"], sheet, cut))
    previous, y_previous = "spine_0", quad["bottom"]
    units = []
    for index, row in enumerate(quad["rows"]):
        tracks = row["tracks"]
        left = tracks[name]
        right = gilbert.side_tracks(tracks, True, 1.0)[name]
        spine_band = left if x_spine < 0 else right
        y = row["y"] + (spine_band[0] + spine_band[1]) / 2
        node = f"spine_{index + 1}"
        network.add(previous, node, sheet[4] * (y - y_previous) / gilbert.SPINE_WIDTH)
        previous, y_previous = node, y
        height = left[1] - left[0]

        # Track halves, joined at the axis by a step on Metal5 or a jumper on Metal4
        halves = {"left": [(x_spine, f"track_{index}_spine")] if x_spine < 0 else [],
                  "right": [(x_spine, f"track_{index}_spine")] if x_spine > 0 else []}
        network.add(node, f"track_{index}_spine", cut[4] / row["cuts"][name])
        for stack in row["stacks"]:
            if stack[0] != name:
                continue
            unit = f"unit_{index}_{stack[1]}"
            network.add(f"track_{index}_{stack[1]}", unit, unit_stack(stack, height, sheet, cut))
            halves["left" if stack[1] < 0 else "right"].append((stack[1], f"track_{index}_{stack[1]}"))
            units.append(unit)
        halves["left"].append((0.0, f"axis_{index}_left"))
        halves["right"].append((0.0, f"axis_{index}_right"))
        for points in halves.values():
            track(network, points, height, sheet[5])
        rise = abs((left[0] + left[1]) / 2 - (right[0] + right[1]) / 2)
        if name in row["jumps"]:
            first, second = row["jumps"][name]
            crossing = cut[4] / first + cut[4] / second + sheet[4] * (3.8 / height + rise / 1.0)
        else:
            crossing = sheet[5] * rise / 1.0
        network.add(f"axis_{index}_left", f"axis_{index}_right", crossing)
    return network.mean_voltage("head", units)


def pair_path(name, geometry, sheet, cut):
    """Emitter metal of one pair device, from its four units to the top of Re."""
    pair = geometry["pair"]
    network = Network()
    width, run, spine_cuts = pair["runs"][name]
    band = pair["tracks"][name]
    height = band[1] - band[0]
    x_spine = pair["spines"][name]
    network.add("head", "spine", head_stack(pair["head"], sheet, cut) + sheet[4] * run / width)
    network.add("spine", "track_spine", cut[4] / spine_cuts)
    points = [(x_spine, "track_spine")]
    units = []
    for stack in pair["stacks"]:
        if stack[0] != name:
            continue
        network.add(f"track_{stack[1]}", f"unit_{stack[1]}", unit_stack(stack, height, sheet, cut))
        points.append((stack[1], f"track_{stack[1]}"))
        units.append(f"unit_{stack[1]}")
    track(network, points, height, sheet[5])
    return network.mean_voltage("head", units)


def base_feed(name, geometry, sheet, cut):
    """Base metal of one pair device, from its pin at the axis to its four units."""
    pair = geometry["pair"]
    emitter = next(net for net, (_, base) in gilbert.PAIR_DEVICES.items() if base == name)
    band = pair["tracks"][name]
    height = band[1] - band[0]
    stub = abs((band[0] + band[1]) / 2) - 1.01
    cuts = 4  # a 0.8 um stub on a 0.8 um track
    network = Network()
    points = [(0.0, "pin")]
    units = []
    for stack in pair["stacks"]:
        if stack[0] != emitter:
            continue
        network.add(f"track_{stack[1]}", f"unit_{stack[1]}", cut[1] / cuts + sheet[1] * stub / 0.8)
        points.append((stack[1], f"track_{stack[1]}"))
        units.append(f"unit_{stack[1]}")
    track(network, points, height, sheet[2])
    return network.mean_voltage("pin", units)


def bus_feet(geometry, sheet, cut):
    """Resistance between the feet of the two QA resistors on collp, and of the two QB ones on colln."""
    buses = geometry["buses"]
    low, high = buses["bus"]
    height = high - low
    feet = buses["feet"]
    collp = sheet[2] * 2 * abs(feet["qa2"]) / height

    # colln: along each bus to the link, down the link, through the bridge
    bridge = buses["bridge"]
    link_x = buses["link_x"]
    via3, via2 = buses["link_cuts"]
    drop = (low + high) / 2 - (bridge[1] + bridge[3]) / 2
    side = (sheet[2] * abs(abs(feet["qb2"]) - link_x) / height + cut[2] / via2
            + sheet[3] * drop / gilbert.BRIDGE_LINK + cut[3] / via3)
    colln = 2 * side + sheet[4] * 2 * link_x / (bridge[3] - bridge[1])
    return collp, colln


def report(geometry, pdk_root):
    """Each matched path's metal resistance (ohm)."""
    sheet, cut = kit_figures(pdk_root)
    paths = {name: quad_path(name, geometry, sheet, cut) for name in gilbert.QUAD_SPINES}
    paths.update({name: pair_path(name, geometry, sheet, cut) for name in gilbert.PAIR_SPINES})
    collp, colln = bus_feet(geometry, sheet, cut)
    bases = {name: base_feed(name, geometry, sheet, cut) for name in ("rfp", "rfn")}
    return paths, {"collp": collp, "colln": colln}, bases
