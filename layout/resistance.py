"""Path resistance of a net on a drawn GDS, from its pin label to the transistor terminals it feeds."""

from pathlib import Path

import gdstk
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from drawing import ACTIV, CONT, LayoutError, METAL, PIN, POLY, TEXT, VIA, top_cell

# Worst case: the maximum values of the SG13G2 process specification (sections 2.13 and 2.14),
# sheet resistances raised from 27 C to 85 C by their first-order temperature coefficients. Metals
# in ohm a square, cuts in ohm each.
RESISTANCE = {
    # name: (layer, ohm, temperature coefficient 1/K)
    "Metal1": (METAL[1], 0.135, 3400e-6),
    "Metal2": (METAL[2], 0.103, 3500e-6),
    "Metal3": (METAL[3], 0.103, 3500e-6),
    "Metal4": (METAL[4], 0.103, 3500e-6),
    "Metal5": (METAL[5], 0.103, 3500e-6),
    "TopMetal1": (METAL[6], 0.021, 3700e-6),
    "TopMetal2": (METAL[7], 0.0145, 3800e-6),
    "Cont": (CONT, 22.0, 0.0),
    "Via1": (VIA[1], 20.0, 0.0),
    "Via2": (VIA[2], 20.0, 0.0),
    "Via3": (VIA[3], 20.0, 0.0),
    "Via4": (VIA[4], 20.0, 0.0),
    "TopVia1": (VIA[5], 4.0, 0.0),
    "TopVia2": (VIA[6], 2.2, 0.0),
}
REFERENCE_TEMP = 27.0
TEMP = 85.0

LEVELS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}
CUTS = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}   # cut from level n to n + 1

# Grid intervals longer than this are split, so that current can spread across wide shapes.
STEP = 1.0


class PathError(LayoutError):
    pass


def ohms(name):
    _, value, coefficient = RESISTANCE[name]
    return value * (1 + coefficient * (TEMP - REFERENCE_TEMP))


# ---- reading the drawing ----

def read(path):
    return top_cell(path, PathError)


def manhattan(polygon, layer):
    points = polygon.points
    following = np.roll(points, -1, axis=0)
    straight = np.isclose(points[:, 0], following[:, 0]) | np.isclose(points[:, 1], following[:, 1])
    if not straight.all():
        raise PathError(f"a shape on layer {layer[0]}/{layer[1]} is not Manhattan")


class Shape:
    """One connected piece of metal."""

    def __init__(self, level, polygon):
        self.level = level
        self.polygon = polygon
        (self.x0, self.y0), (self.x1, self.y1) = polygon.bounding_box()


def pieces(cell, layer):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(polygons, [], "or") if polygons else []


def boxes(cell, layer, depth=None):
    found = [polygon.bounding_box() for polygon in cell.get_polygons(depth=depth, layer=layer[0], datatype=layer[1])]
    return np.array([(x0, y0, x1, y1) for (x0, y0), (x1, y1) in found]).reshape(-1, 4)


def locate(points, polygons):
    """Index of the polygon that holds each point, or -1."""
    owner = np.full(len(points), -1)
    for index, polygon in enumerate(polygons):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        near = np.nonzero((points[:, 0] >= x0) & (points[:, 0] <= x1)
                          & (points[:, 1] >= y0) & (points[:, 1] <= y1))[0]
        if near.size:
            inside = np.array(gdstk.inside(points[near], [polygon]))
            owner[near[inside]] = index
    return owner


def centres(cuts):
    return np.column_stack(((cuts[:, 0] + cuts[:, 2]) / 2, (cuts[:, 1] + cuts[:, 3]) / 2))


class Layout:
    """The metal, cuts and device contacts of a drawing, with each cut tied to the shapes it joins."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = {}
        for level in LEVELS:
            found = pieces(cell, METAL[level])
            for polygon in found:
                manhattan(polygon, METAL[level])
            self.shapes[level] = [Shape(level, polygon) for polygon in found]

        # cut at level n joins shapes of n and n + 1: (boxes, lower index, upper index)
        self.cuts = {}
        for level, name in CUTS.items():
            found = boxes(cell, RESISTANCE[name][0])
            middle = centres(found)
            lower = locate(middle, [shape.polygon for shape in self.shapes[level]])
            upper = locate(middle, [shape.polygon for shape in self.shapes[level + 1]])
            self.cuts[level] = (found, lower, upper)

        # Source and drain contacts: Cont on an Activ area that a gate poly crosses, and not on poly.
        contacts = boxes(cell, CONT)
        middle = centres(contacts)
        poly = pieces(cell, POLY)
        active = [area for area in pieces(cell, ACTIV) if gdstk.boolean(area, poly, "and")]
        on_device = locate(middle, active) >= 0
        on_poly = np.array(gdstk.inside(middle, poly)) if poly and len(middle) else np.zeros(len(middle), bool)
        terminal = on_device & ~on_poly
        self.terminals = (contacts[terminal], locate(middle[terminal], [s.polygon for s in self.shapes[1]]))

    def pin(self, net):
        """The level, shape index and pin boxes of the net's one label in the top cell."""
        labels = [label for label in self.cell.labels if label.text == net
                  and (label.layer, label.texttype) in TEXT.values()]
        if not labels:
            raise PathError(f"no pin label {net} on metal in the top cell")
        if len(labels) > 1:
            raise PathError(f"{len(labels)} pin labels {net} in the top cell, expected one")
        label = labels[0]
        level = next(level for level, layer in TEXT.items() if layer == (label.layer, label.texttype))
        origin = np.array([label.origin])
        shape = locate(origin, [shape.polygon for shape in self.shapes[level]])[0]
        if shape < 0:
            raise PathError(f"the label {net} sits on no {LEVELS[level]}")
        pins = [box for box in boxes(self.cell, PIN[level], depth=0)
                if box[0] <= origin[0, 0] <= box[2] and box[1] <= origin[0, 1] <= box[3]]
        if not pins:
            raise PathError(f"the label {net} sits on no pin shape")
        return level, shape, pins

    def net(self, level, start):
        """Every shape reached from one shape through the cuts, as a set of (level, index)."""
        reached = {(level, start)}
        queue = [(level, start)]
        while queue:
            level, index = queue.pop()
            found = []
            if level in self.cuts:
                _, lower, upper = self.cuts[level]
                found += [(level + 1, other) for other in upper[(lower == index) & (upper >= 0)]]
            if level - 1 in self.cuts:
                _, lower, upper = self.cuts[level - 1]
                found += [(level - 1, other) for other in lower[(upper == index) & (lower >= 0)]]
            for item in found:
                item = (item[0], int(item[1]))
                if item not in reached:
                    reached.add(item)
                    queue.append(item)
        return reached


# ---- the resistor network ----

def lines(low, high, edges):
    """Grid lines of one axis: the edges given, clipped to [low, high], with long intervals split."""
    edges = np.unique(np.round(np.clip(np.concatenate([[low, high], edges]), low, high), 6))
    found = [edges[0]]
    for start, end in zip(edges[:-1], edges[1:]):
        parts = int(np.ceil((end - start) / STEP - 1e-9))
        found += list(np.linspace(start, end, parts + 1)[1:])
    return np.array(found)


class Network:
    def __init__(self):
        self.count = 0
        self.rows, self.cols, self.values = [], [], []
        self.shorts = []

    def nodes(self, count):
        first = self.count
        self.count += count
        return np.arange(first, first + count)

    def conductance(self, a, b, g):
        a, b = np.atleast_1d(a), np.atleast_1d(b)
        self.rows.append(a)
        self.cols.append(b)
        self.values.append(np.broadcast_to(np.asarray(g, float), a.shape))

    def short(self, group):
        group = np.asarray(group)
        if group.size > 1:
            self.shorts.append(np.column_stack((np.full(group.size - 1, group[0]), group[1:])))


def grid(network, shape, sheet, boxes):
    """Cells of one shape. Returns a function that gives the cells under a box."""
    edges_x = [shape.polygon.points[:, 0]] + [box[[0, 2]] for box in boxes]
    edges_y = [shape.polygon.points[:, 1]] + [box[[1, 3]] for box in boxes]
    xs = lines(shape.x0, shape.x1, np.concatenate(edges_x))
    ys = lines(shape.y0, shape.y1, np.concatenate(edges_y))
    middle_x = (xs[:-1] + xs[1:]) / 2
    middle_y = (ys[:-1] + ys[1:]) / 2
    width, height = np.diff(xs), np.diff(ys)
    points = np.array(np.meshgrid(middle_x, middle_y, indexing="ij")).reshape(2, -1).T
    inside = np.array(gdstk.inside(points, [shape.polygon])).reshape(len(middle_x), len(middle_y))
    index = np.full(inside.shape, -1)
    index[inside] = network.nodes(int(inside.sum()))

    # Metal under a cut or a pin is held at one potential, so current crosses only the free half
    # of each cell between two centres.
    held = np.zeros(inside.shape, bool)
    for box in boxes:
        columns = (middle_x > box[0]) & (middle_x < box[2])
        rows = (middle_y > box[1]) & (middle_y < box[3])
        held |= columns[:, None] & rows[None, :]
    half_x = np.where(held, 0.0, width[:, None] / 2)
    half_y = np.where(held, 0.0, height[None, :] / 2)

    # neighbours across x, then across y
    i, j = np.nonzero(inside[:-1, :] & inside[1:, :])
    length = np.maximum(half_x[i, j] + half_x[i + 1, j], 1e-9)
    network.conductance(index[i, j], index[i + 1, j], height[j] / (sheet * length))
    i, j = np.nonzero(inside[:, :-1] & inside[:, 1:])
    length = np.maximum(half_y[i, j] + half_y[i, j + 1], 1e-9)
    network.conductance(index[i, j], index[i, j + 1], width[i] / (sheet * length))

    def under(box):
        columns = np.nonzero((middle_x > box[0]) & (middle_x < box[2]))[0]
        rows = np.nonzero((middle_y > box[1]) & (middle_y < box[3]))[0]
        cells = index[np.ix_(columns, rows)].ravel()
        return cells[cells >= 0]

    return under


def solve(network, pin, terminals):
    """Potentials with 1 A drawn evenly from the terminals and the pin held at zero."""
    count = network.count
    rows = np.concatenate(network.rows)
    cols = np.concatenate(network.cols)
    values = np.concatenate(network.values)

    # merge shorted nodes
    if network.shorts:
        pairs = np.concatenate(network.shorts)
        joined = coo_matrix((np.ones(len(pairs)), (pairs[:, 0], pairs[:, 1])), shape=(count, count))
        _, label = connected_components(joined, directed=False)
    else:
        label = np.arange(count)
    rows, cols = label[rows], label[cols]
    keep = rows != cols
    rows, cols, values = rows[keep], cols[keep], values[keep]
    size = int(label.max()) + 1
    pin, terminals = label[pin], label[terminals]

    # only what the pin reaches
    graph = coo_matrix((np.ones(len(rows)), (rows, cols)), shape=(size, size))
    _, part = connected_components(graph, directed=False)
    if np.any(part[terminals] != part[pin]):
        raise PathError("a terminal is not joined to the pin")
    live = np.nonzero(part == part[pin])[0]
    order = np.full(size, -1)
    free = live[live != pin]
    order[free] = np.arange(len(free))

    diagonal = np.bincount(rows, values, size) + np.bincount(cols, values, size)
    use = (order[rows] >= 0) & (order[cols] >= 0)
    matrix = coo_matrix((np.concatenate([-values[use], -values[use], diagonal[free]]),
                         (np.concatenate([order[rows[use]], order[cols[use]], np.arange(len(free))]),
                          np.concatenate([order[cols[use]], order[rows[use]], np.arange(len(free))]))),
                        shape=(len(free), len(free))).tocsc()
    current = np.zeros(len(free))
    np.add.at(current, order[terminals], -1.0 / len(terminals))
    potential = np.zeros(size)
    potential[free] = spsolve(matrix, current)
    return potential[terminals]


def path_resistance(layout, net, within=None):
    """Largest drop from the pin to a terminal of the net per ampere, and where that terminal is.

    The net's metal, found by connectivity from the pin, is cut into a Manhattan grid on the edges
    of each shape, its cuts and its pin. 1 A is drawn evenly from the net's source and drain
    contacts, with the pin held at zero.

    within, a box (x0, y0, x1, y1), keeps only the terminals whose contacts lie inside it: in the
    macro, the pass device's, which carry the load, and not the core's, which carry microamperes.
    """
    level, start, pins = layout.pin(net)
    reached = layout.net(level, start)
    network = Network()

    # boxes of every cut that lands on each shape of the net
    landing = {item: [] for item in reached}
    joins = []
    for cut_level, (found, lower, upper) in layout.cuts.items():
        for index in np.nonzero((lower >= 0) & (upper >= 0))[0]:
            low, high = (cut_level, int(lower[index])), (cut_level + 1, int(upper[index]))
            if low in reached and high in reached:
                landing[low].append(found[index])
                landing[high].append(found[index])
                joins.append((low, high, found[index], ohms(CUTS[cut_level])))
    contacts, owner = layout.terminals
    taps = [(contacts[index], (1, int(owner[index]))) for index in range(len(contacts))
            if (1, int(owner[index])) in reached and inside(contacts[index], within)]
    if not taps:
        raise PathError(f"the net {net} reaches no transistor source or drain contact")
    for box, item in taps:
        landing[item].append(box)
    for box in pins:
        landing[(level, start)].append(np.asarray(box))

    # every shape's cells, then the cuts between them
    under = {}
    for item in reached:
        shape = layout.shapes[item[0]][item[1]]
        under[item] = grid(network, shape, ohms(LEVELS[item[0]]), landing[item])

    def footprint(item, box):
        cells = under[item](box)
        if not cells.size:
            raise PathError(f"a cut at ({box[0]:.3f}, {box[1]:.3f}) covers no metal of its shape")
        network.short(cells)
        return cells[0]

    for low, high, box, value in joins:
        network.conductance(footprint(low, box), footprint(high, box), 1.0 / value)
    ends = network.nodes(len(taps))
    for end, (box, item) in zip(ends, taps):
        network.conductance(footprint(item, box), end, 1.0 / ohms("Cont"))
    pin_cells = np.concatenate([under[(level, start)](box) for box in pins])
    if not pin_cells.size:
        raise PathError(f"the pin shape of {net} covers no metal")
    network.short(pin_cells)

    drops = -solve(network, pin_cells[0], ends)
    worst = int(np.argmax(drops))
    box = taps[worst][0]
    return float(drops[worst]), ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def inside(box, within):
    return within is None or (within[0] <= box[0] and box[2] <= within[2] and within[1] <= box[1] and box[3] <= within[3])


def measure(path, nets, within=None):
    """{net: (ohms, worst terminal)} for each net on the GDS at path, to its terminals within a box if given."""
    layout = Layout(read(path))
    return {net: path_resistance(layout, net, within) for net in nets}


def report(path, script, limit, within=None):
    """Prints the vdd and out paths, writes them beside the GDS for the benches, and returns
    whether the vdd path holds limit."""
    found = measure(path, ("vdd", "out"), within)
    lines = []
    for net, (value, (x, y)) in found.items():
        print(f"{net} path: {value:.3f} ohm, worst terminal at ({x:.2f}, {y:.2f})")
        lines.append(f".param r_{net}_path={value:.3f}")
    written = Path(path).with_name(Path(path).stem + ".paths.spice")
    written.write_text(f"* written by {script} from its measure of {Path(path).name}\n" + "\n".join(lines) + "\n")
    held = found["vdd"][0] <= limit
    print(f"vdd path: limit {limit:g} ohm: {'met' if held else 'MISSED'}")
    return held
