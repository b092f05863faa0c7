# Metal resistance and current density of drawn nets

import os
import re

import numpy as np

ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
LAYER_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
VIA_NAMES = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1"}

# GDS layers of the metals, and of the vias from each metal to the one above
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# Electromigration limits at 105 C, SG13G2 process specification section 2.15: mA per um of width and mA
# per via cut. TopVia1 is held to the smaller cuts' figure, which is safe because its cut is larger.
JMAX = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0}
VIA_IMAX = 0.4

# Longest side of one piece of metal in the network (um), doubled for a net until it has at most
# MOST_PIECES, which keeps the dense solve of the largest net (gnd) to a few seconds
STEP = 1.0
MOST_PIECES = 3000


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


def shapes_of(cell):
    """Bounding boxes of every metal and via polygon of a cell, flattened: {("m" or "v", level): array}."""
    found = {}
    for polygon in cell.get_polygons():
        key = (polygon.layer, polygon.datatype)
        for kind, table in (("m", METALS), ("v", VIAS)):
            for level, layer in table.items():
                if layer == key:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    if kind == "m" and len(polygon.points) != 4:
                        raise SystemExit(f"Metal{level} polygon at ({x0:.2f}, {y0:.2f}) is not a rectangle")
                    found.setdefault((kind, level), []).append((x0, y0, x1, y1))
    return {key: np.array(boxes) for key, boxes in found.items()}


class Sets:
    def __init__(self, size):
        self.parent = list(range(size))

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[b] = a


def overlapping(boxes, box, touch=1e-6):
    """Indices of the boxes that overlap box or share an edge with it."""
    x0, y0, x1, y1 = box
    return np.nonzero((boxes[:, 0] <= x1 + touch) & (boxes[:, 2] >= x0 - touch) & (boxes[:, 1] <= y1 + touch)
                      & (boxes[:, 3] >= y0 - touch)
                      & (np.minimum(boxes[:, 2], x1) - np.maximum(boxes[:, 0], x0)
                         + np.minimum(boxes[:, 3], y1) - np.maximum(boxes[:, 1], y0) > touch))[0]


def containing(boxes, x, y):
    return np.nonzero((boxes[:, 0] <= x) & (boxes[:, 2] >= x) & (boxes[:, 1] <= y) & (boxes[:, 3] >= y))[0]


class Layout:
    """Metal and vias of a cell, joined into nets by overlap and by via cuts."""

    def __init__(self, shapes):
        self.shapes = shapes
        self.offset = {}
        count = 0
        for level in METALS:
            self.offset[level] = count
            count += len(shapes.get(("m", level), ()))
        self.sets = Sets(count)

        # Join overlapping metal on each level
        for level in METALS:
            boxes = shapes.get(("m", level))
            if boxes is None:
                continue
            for index in range(len(boxes)):
                for other in overlapping(boxes, boxes[index]):
                    self.sets.join(self.offset[level] + index, self.offset[level] + other)

        # Join the metals on either side of every via cut
        self.cuts = {}
        for level in VIAS:
            cuts = shapes.get(("v", level))
            if cuts is None:
                continue
            ends = []
            for x0, y0, x1, y1 in cuts:
                x, y = (x0 + x1) / 2, (y0 + y1) / 2
                below = containing(shapes.get(("m", level), np.zeros((0, 4))), x, y)
                above = containing(shapes.get(("m", level + 1), np.zeros((0, 4))), x, y)
                if len(below) == 0 or len(above) == 0:
                    raise SystemExit(f"Via{level} cut at ({x:.3f}, {y:.3f}) misses the metal "
                                     f"{'below' if len(below) == 0 else 'above'} it")
                low, high = self.offset[level] + below[0], self.offset[level + 1] + above[0]
                self.sets.join(low, high)
                ends.append((x, y, low))
            self.cuts[level] = ends

    def root_at(self, level, box):
        boxes = self.shapes.get(("m", level), np.zeros((0, 4)))
        found = overlapping(boxes, box)
        if len(found) == 0:
            raise SystemExit(f"no Metal{level} under the terminal at ({box[0]:.2f}, {box[1]:.2f})")
        return {self.sets.find(self.offset[level] + index) for index in found}

    def members(self, root):
        """Boxes of each metal level, and the via cuts, that belong to the net of root."""
        boxes, cuts = {}, {}
        for level in METALS:
            table = self.shapes.get(("m", level))
            if table is None:
                continue
            chosen = [index for index in range(len(table)) if self.sets.find(self.offset[level] + index) == root]
            if chosen:
                boxes[level] = table[chosen]
        for level, ends in self.cuts.items():
            chosen = [(x, y) for x, y, low in ends if self.sets.find(low) == root]
            if chosen:
                cuts[level] = chosen
        return boxes, cuts


def grid_lines(values, step):
    """Sorted distinct coordinates, with extra lines so that no interval is longer than step."""
    values = np.unique(np.round(values, 4))
    lines = [values[0]]
    for value in values[1:]:
        count = int(np.ceil((value - lines[-1]) / step - 1e-9))
        lines.extend(lines[-1] + (value - lines[-1]) * np.arange(1, count + 1) / count)
    return np.array(lines)


class Net:
    """One net's metal cut into rectangular pieces no longer than step, joined into a resistor network."""

    def __init__(self, boxes, cuts, sheet, cut, step=STEP):
        self.pieces = []  # (level, i0, j0, i1, j1), indices of the level's grid lines
        self.edges = []  # (a, b, conductance, kind, level, width)
        self.grids = {}
        for level, table in sorted(boxes.items()):
            self._cut_up(level, table, sheet[level], step)
        for level, points in cuts.items():
            for x, y in points:
                a, b = self.piece_at(level, x, y), self.piece_at(level + 1, x, y)
                self.edges.append((a, b, 1.0 / cut[level], "via", level, 1.0))

    def _cut_up(self, level, table, sheet, step):
        xs = grid_lines(table[:, 0::2].ravel(), step)
        ys = grid_lines(table[:, 1::2].ravel(), step)
        covered = np.zeros((len(xs) - 1, len(ys) - 1), bool)
        for x0, y0, x1, y1 in table:
            i0, i1 = np.searchsorted(xs, [x0 - 1e-5, x1 - 1e-5])
            j0, j1 = np.searchsorted(ys, [y0 - 1e-5, y1 - 1e-5])
            covered[i0:i1, j0:j1] = True

        # Merge cells into pieces of at most step a side, first along each row, then across rows
        owner = -np.ones(covered.shape, int)
        above = {}
        for j in range(covered.shape[1]):
            runs, i = [], 0
            while i < covered.shape[0]:
                if not covered[i, j]:
                    i += 1
                    continue
                end = i + 1
                while end < covered.shape[0] and covered[end, j] and xs[end + 1] - xs[i] <= step + 1e-9:
                    end += 1
                runs.append((i, end))
                i = end
            below = {}
            for i, end in runs:
                piece = above.get((i, end))
                if piece is not None and ys[j + 1] - ys[self.pieces[piece][2]] <= step + 1e-9:
                    self.pieces[piece] = (level, i, self.pieces[piece][2], end, j + 1)
                else:
                    piece = len(self.pieces)
                    self.pieces.append((level, i, j, end, j + 1))
                owner[i:end, j] = piece
                below[(i, end)] = piece
            above = below
        self.grids[level] = (xs, ys, owner)
        centre = {piece: ((xs[p[1]] + xs[p[3]]) / 2, (ys[p[2]] + ys[p[4]]) / 2)
                  for piece, p in enumerate(self.pieces) if p[0] == level}

        # Join neighbouring pieces
        for axis in (0, 1):
            here = owner[:-1, :] if axis == 0 else owner[:, :-1]
            there = owner[1:, :] if axis == 0 else owner[:, 1:]
            for i, j in zip(*np.nonzero((here >= 0) & (there >= 0))):
                a, b = here[i, j], there[i, j]
                if a == b:
                    continue
                if axis == 0:
                    length = centre[b][0] - centre[a][0]
                    width = ys[j + 1] - ys[j]
                else:
                    length = centre[b][1] - centre[a][1]
                    width = xs[i + 1] - xs[i]
                self.edges.append((a, b, width / (sheet * length), "metal", level, width))

    def piece_at(self, level, x, y):
        xs, ys, owner = self.grids[level]
        i = min(max(np.searchsorted(xs, x) - 1, 0), len(xs) - 2)
        j = min(max(np.searchsorted(ys, y) - 1, 0), len(ys) - 2)
        if owner[i, j] < 0:
            raise SystemExit(f"no Metal{level} piece at ({x:.3f}, {y:.3f})")
        return owner[i, j]

    def spread(self, level, box):
        """Share of a terminal's current taken by each cell under box, by area."""
        if level not in self.grids:
            raise SystemExit(f"the net has no Metal{level} under the terminal at ({box[0]:.2f}, {box[1]:.2f})")
        xs, ys, owner = self.grids[level]
        x0, y0, x1, y1 = box
        wx = np.clip(np.minimum(xs[1:], x1) - np.maximum(xs[:-1], x0), 0, None)
        wy = np.clip(np.minimum(ys[1:], y1) - np.maximum(ys[:-1], y0), 0, None)
        area = np.outer(wx, wy) * (owner >= 0)
        if area.sum() <= 0:
            raise SystemExit(f"no Metal{level} under the terminal at ({x0:.2f}, {y0:.2f})")
        share = {}
        for i, j in zip(*np.nonzero(area)):
            share[owner[i, j]] = share.get(owner[i, j], 0.0) + area[i, j] / area.sum()
        return share

    def solve(self, injections):
        """Node voltages for each column of injections (one row a cell piece, summing to zero a column)."""
        count = len(self.pieces)
        matrix = np.zeros((count, count))
        a = np.array([edge[0] for edge in self.edges])
        b = np.array([edge[1] for edge in self.edges])
        g = np.array([edge[2] for edge in self.edges])
        np.add.at(matrix, (a, a), g)
        np.add.at(matrix, (b, b), g)
        np.add.at(matrix, (a, b), -g)
        np.add.at(matrix, (b, a), -g)

        # Drop metal that no current can reach, then hold one piece at zero
        reached = np.zeros(count, bool)
        start = int(np.argmax(np.abs(injections).sum(axis=1)))
        frontier = [start]
        reached[start] = True
        neighbours = [[] for _ in range(count)]
        for x, y in zip(a, b):
            neighbours[x].append(y)
            neighbours[y].append(x)
        while frontier:
            node = frontier.pop()
            for other in neighbours[node]:
                if not reached[other]:
                    reached[other] = True
                    frontier.append(other)
        if np.abs(injections[~reached]).sum() > 0:
            raise SystemExit("a terminal of the net is not joined to the others in metal")
        keep = np.nonzero(reached)[0]
        keep = keep[keep != start]
        voltage = np.zeros(injections.shape)
        voltage[keep] = np.linalg.solve(matrix[np.ix_(keep, keep)], injections[keep])
        self.a, self.b, self.g = a, b, g
        return voltage

    def flows(self, voltage):
        """Current through each edge and its share of the electromigration limit."""
        current = self.g * (voltage[self.a] - voltage[self.b])
        rows = []
        for index, (_, _, _, kind, level, width) in enumerate(self.edges):
            limit = VIA_IMAX if kind == "via" else JMAX[level] * width
            rows.append((abs(current[index]) / limit, kind, level, abs(current[index]), width, index))
        return rows

    def place(self, index):
        """Centre of an edge, for the report."""
        a = self.edges[index][0]
        level, i0, j0, i1, j1 = self.pieces[a]
        xs, ys, _ = self.grids[level]
        return (xs[i0] + xs[i1]) / 2, (ys[j0] + ys[j1]) / 2


def injection(net, terminals, count):
    """One column of injections: terminals are (level, box, current) with currents summing to zero."""
    column = np.zeros((count,))
    for level, box, current in terminals:
        for piece, share in net.spread(level, box).items():
            column[piece] += current * share
    if abs(column.sum()) > 1e-9 * max(1.0, np.abs(column).sum()):
        raise ValueError(f"terminal currents add to {column.sum():.3g}, not zero")
    return column


def solve_nets(layout, sheet, cut, terminals, resistances, step=STEP):
    """Solve every net that has terminals.

    terminals maps a net to its (level, box, mA) at the operating point; resistances maps a name to
    (net, sources, sinks), each a list of (level, box, weight), for a resistance with one ampere in at the
    sources and out at the sinks. Returns each net's worst edges and each named resistance.
    """
    roots = {}
    for name, items in terminals.items():
        found = set()
        for level, box, _ in items:
            found |= layout.root_at(level, box)
        if len(found) != 1:
            raise SystemExit(f"net {name} is drawn in {len(found)} pieces that do not meet")
        root = found.pop()
        if root in roots.values():
            other = next(key for key, value in roots.items() if value == root)
            raise SystemExit(f"nets {other} and {name} are shorted in metal")
        roots[name] = root

    worst, ohms = {}, {}
    for name, root in roots.items():
        boxes, cuts = layout.members(root)
        size = step
        net = Net(boxes, cuts, sheet, cut, size)
        while len(net.pieces) > MOST_PIECES:
            size *= 2
            net = Net(boxes, cuts, sheet, cut, size)
        columns = [injection(net, terminals[name], len(net.pieces))]
        asked = [key for key, (owner, _, _) in resistances.items() if owner == name]
        for key in asked:
            _, sources, sinks = resistances[key]
            items = [(level, box, weight / sum(w for _, _, w in sources)) for level, box, weight in sources]
            items += [(level, box, -weight / sum(w for _, _, w in sinks)) for level, box, weight in sinks]
            columns.append(injection(net, items, len(net.pieces)))
        voltage = net.solve(np.array(columns).T)
        rows = net.flows(voltage[:, 0])
        worst[name] = [(*row, net.place(row[-1])) for row in sorted(rows, reverse=True)]
        for index, key in enumerate(asked, start=1):
            ohms[key] = float(columns[index] @ voltage[:, index])
    return worst, ohms
