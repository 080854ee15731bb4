"""Drawing code shared by the layout scripts: the kit's PCells, the primitives and our rule measure."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"

# layer, datatype
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2), 7: (134, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25), 7: (134, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
METAL_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}


# rules the drawing keeps to (um)
GRID = 0.005
VIA_SIZE = 0.19
VIA_PAD = {1: 0.31, 2: 0.38, 3: 0.38, 4: 0.38, 5: 0.38}   # 0.05 around the via, and M1.d / Mn.d areas
CONT_SIZE = 0.16
POLY_PAD = 0.30         # contact with 0.07 of poly around it
CONT_M1_PAD = 0.32      # M1.d needs 0.09 um2 of metal on a lone contact
POLY_SPACE = 0.18
TAP_OFFSET = 0.32       # gate pad centre beyond the poly end, so its Metal1 clears the strips
WIRE = 0.30
SUPPLY = 1.2
# cut size, space and space in arrays of more than three rows and columns, by the metal below:
# Via1 to Via4, TopVia1, TopVia2
CUT = {1: (0.19, 0.22, 0.29), 2: (0.19, 0.22, 0.29), 3: (0.19, 0.22, 0.29), 4: (0.19, 0.22, 0.29),
       5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 1.06)}


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return f"{value:g}u"


def mos(kind, w, l, ng):
    return (kind, {"w": um(w), "l": um(l), "ng": str(ng)})



# ---- devices from the kit's PCells ----

PCELL_SCRIPT = r"""
import json
import pya

specs = json.load(open(SPECS))
layout = pya.Layout()
layout.technology_name = "sg13g2"
for name, (kind, params) in specs.items():
    device = layout.create_cell(kind, "SG13_dev", params)
    if device is None:
        raise RuntimeError("the kit has no PCell " + kind)
    named = layout.create_cell(name)
    named.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    named.flatten(True)
keep = [layout.cell(name).cell_index() for name in specs]
for cell in list(layout.each_cell()):
    if cell.cell_index() not in keep and cell.is_top():
        cell.prune_cell()
layout.write(OUT)
"""


def pcells(specs, work):
    """One klayout run that draws every device of specs {name: (kind, params)} and returns gdstk cells."""
    klayout = shutil.which("klayout")
    if not klayout:
        raise LayoutError("klayout is not installed")
    root = os.environ.get("PDK_ROOT")
    tech = Path(root or "", KIT, "libs.tech/klayout")
    if not root or not tech.is_dir():
        raise LayoutError(f"PDK_ROOT does not hold {KIT}")
    work.mkdir(parents=True, exist_ok=True)
    spec_file = work / "pcells.json"
    out = work / "pcells.gds"
    script = work / "pcells.py"
    spec_file.write_text(json.dumps(specs, indent=1))
    script.write_text(f"SPECS = {str(spec_file)!r}\nOUT = {str(out)!r}\n" + PCELL_SCRIPT)
    if out.exists():
        out.unlink()
    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary
    # folder and deletes them after loading, so two runs at once (signoff builds its faults in
    # parallel) raced on those files. Each run gets a temporary folder of its own.
    temporary = work / "tmp"
    temporary.mkdir(exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(tech), TMPDIR=str(temporary))
    done = subprocess.run([klayout, "-zz", "-r", str(script)], env=env, capture_output=True, text=True,
                          timeout=600)
    if done.returncode != 0 or not out.is_file():
        raise LayoutError(f"klayout could not draw the devices:\n{done.stdout}{done.stderr}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}
    missing = [name for name in specs if name not in cells]
    if missing:
        raise LayoutError("klayout drew no cell for " + ", ".join(missing))
    # Drop the PCells' own labels and pin shapes, because only the top cell's ports may be pins.
    for name in specs:
        cell = cells[name]
        cell.remove(*cell.labels)
        cell.remove(*[polygon for polygon in cell.polygons if polygon.datatype == 2])
    return {name: cells[name] for name in specs}


# ---- drawing primitives ----

class Rect:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


def rects_of(cell, layer, transform):
    found = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        corners = [transform(x, y) for x, y in ((x0, y0), (x1, y1))]
        rect = Rect(corners[0][0], corners[0][1], corners[1][0], corners[1][1])
        found[tuple(round(value, 3) for value in (rect.x0, rect.y0, rect.x1, rect.y1))] = rect
    return list(found.values())


MIM = (36, 0)


class MimPlates:
    """The MIM, the bottom plate on Metal5 and the top plate on TopMetal1 of a cap_cmim cell placed at (x, y)."""

    def __init__(self, cell, x=0.0, y=0.0):
        def moved(layer):
            found = rects_of(cell, layer, lambda px, py: (x + px, y + py))
            if len(found) != 1:
                raise LayoutError(f"the cmim PCell drew {len(found)} shapes on {layer}, expected one")
            return found[0]

        self.mim, self.metal5, self.plate = moved(MIM), moved(METAL[5]), moved(METAL[6])


def top_via(drawing, x, y):
    """One TopVia1 with its Metal5 pad; the TopMetal1 over it is the caller's."""
    half = 0.21
    drawing.rect(METAL[5], x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    drawing.cuts(5, x - half, y - half, x + half, y + half)


class Placed:
    """A placed device: its Metal1 strips and poly fingers in the top cell, left to right."""

    def __init__(self, cell, x, y, rotation):
        (left, bottom), (right, top) = cell.bounding_box()
        turn = round(rotation / 90) % 4
        cos, sin = [(1, 0), (0, 1), (-1, 0), (0, -1)][turn]

        def transform(px, py):
            return (x + px * cos - py * sin, y + px * sin + py * cos)

        def key(rect):
            return (round(rect.cx, 3), round(rect.cy, 3))

        self.strips = sorted(rects_of(cell, METAL[1], transform), key=key)
        self.fingers = sorted(rects_of(cell, POLY, transform), key=key)
        active = rects_of(cell, ACTIV, transform)
        self.activ = Rect(min(r.x0 for r in active), min(r.y0 for r in active),
                          max(r.x1 for r in active), max(r.y1 for r in active)) if active else None
        corners = [transform(px, py) for px, py in ((left, bottom), (right, top))]
        self.box = Rect(corners[0][0], corners[0][1], corners[1][0], corners[1][1])


class Drawing:
    """The top cell with the primitives that the rows draw with."""

    def __init__(self, name, devices):
        self.cell = gdstk.Cell(name)
        self.devices = devices
        self.used = {}
        self.drops = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y, rotation=0):
        """A device with its own origin at (x, y), turned counter-clockwise by `rotation` degrees."""
        device = self.devices[name]
        self.used[name] = device
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=math.radians(rotation)))
        return Placed(device, snap(x), snap(y), rotation)

    def shape(self, name, rotation=0):
        """A device as it would be placed at the origin, to line up its parts before placing it."""
        return Placed(self.devices[name], 0.0, 0.0, rotation)

    def via(self, lower, upper, x, y, pads=True):
        """A via stack from metal `lower` to metal `upper`, centred on (x, y).

        With pads=False only the cuts and 0.05 um of enclosure are drawn, for a via that lands on
        wires drawn anyway, where a full pad would crowd its neighbours.
        """
        for level in range(lower, upper + 1):
            half = VIA_PAD[level] / 2 if pads else VIA_SIZE / 2 + 0.05
            self.rect(METAL[level], x - half, y - half, x + half, y + half)
        for level in range(lower, upper):
            self.rect(VIA[level], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)

    def cuts(self, level, x0, y0, x1, y1):
        """As many cuts from metal `level` to the one above as fit in the box, centred in it.

        The metal around them, with its enclosure, is the caller's. Returns the number of cuts.
        """
        size, space, array_space = CUT[level]

        def fit(low, high, gap):
            count = int((high - low + gap) / (size + gap) + 1e-6)
            start = snap(low + (high - low - count * size - (count - 1) * gap) / 2)
            return count, start

        columns, x = fit(x0, x1, space)
        rows, y = fit(y0, y1, space)
        if columns > 3 and rows > 3:
            columns, x = fit(x0, x1, array_space)
            rows, y = fit(y0, y1, array_space)
            space = array_space
        for column in range(columns):
            for row in range(rows):
                left, bottom = x + column * (size + space), y + row * (size + space)
                self.rect(VIA[level], left, bottom, left + size, bottom + size)
        return columns * rows

    def poly_contact(self, x, y):
        """A gate contact centred on (x, y): poly pad, contact and a Metal1 pad."""
        self.rect(POLY, x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
        self.cont(x, y)
        half = CONT_M1_PAD / 2
        self.rect(METAL[1], x - half, y - half, x + half, y + half)

    def cont(self, x, y):
        self.rect(CONT, x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)

    def hwire(self, level, x0, x1, y, width=WIRE):
        self.rect(METAL[level], x0, y - width / 2, x1, y + width / 2)

    def vwire(self, level, x, y0, y1, width=WIRE):
        self.rect(METAL[level], x - width / 2, y0, x + width / 2, y1)

    def pin(self, level, net, x0, y0, x1, y1):
        """A port: a pin shape and its text on the same metal, over drawn metal of the net."""
        self.rect(METAL[level], x0, y0, x1, y1)
        self.rect(PIN[level], x0, y0, x1, y1)
        layer, texttype = TEXT[level]
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer,
                                  texttype=texttype))

    def drop(self, net, level, x, y):
        """A via stack from `level` up to Metal5 at (x, y), to be taken down to the net's channel track."""
        self.via(level, 5, x, y)
        self.drops.append((net, x, y))

    def library(self):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell, *self.used.values())
        return lib


# ---- device helpers ----

def strip_nets(fingers, first=None):
    """The net of every strip of a row of fingers that share one diffusion.

    `fingers` holds (drain, source) for each finger, or None for a dummy, which takes the net of the
    strip beside it on both sides and so is shorted. The first strip is `first`, or else the source
    of the first real finger where that works.
    """
    real = next(index for index, finger in enumerate(fingers) if finger)
    drain, source = fingers[real]
    for start in ([first] if first else [source, drain]):
        nets = [start] * (real + 1)
        for finger in fingers[real:]:
            here = nets[-1]
            if finger is None:
                nets.append(here)
            elif here in finger:
                nets.append(finger[1] if here == finger[0] else finger[0])
            else:
                break
        else:
            return nets
    raise LayoutError(f"no strip order fits the fingers {fingers}")


def gate_tap(drawing, finger, side):
    """A gate contact beyond one end of a finger, joined to it by a poly neck. Returns its centre."""
    x = finger.cx
    if side == "top":
        y = finger.y1 + TAP_OFFSET
        drawing.rect(POLY, finger.x0, finger.y1 - 0.01, finger.x1, y)
    else:
        y = finger.y0 - TAP_OFFSET
        drawing.rect(POLY, finger.x0, y, finger.x1, finger.y0 + 0.01)
    drawing.poly_contact(x, y)
    return x, y


def strap(drawing, chosen, side):
    """A poly bar that joins the chosen fingers one poly space beyond the ends of all of them."""
    x0, x1 = min(f.x0 for f in chosen), max(f.x1 for f in chosen)
    if side == "top":
        end = max(f.y1 for f in chosen)
        y0, y1 = end + POLY_SPACE, end + POLY_SPACE + POLY_PAD
        for finger in chosen:
            drawing.rect(POLY, finger.x0, finger.y1 - 0.01, finger.x1, y0 + 0.01)
    else:
        end = min(f.y0 for f in chosen)
        y0, y1 = end - POLY_SPACE - POLY_PAD, end - POLY_SPACE
        for finger in chosen:
            drawing.rect(POLY, finger.x0, y1 - 0.01, finger.x1, finger.y0 + 0.01)
    drawing.rect(POLY, x0, y0, x1, y1)
    return Rect(x0, y0, x1, y1)


def tie_gate(drawing, finger, strip):
    """A dummy's gate, contacted below the finger, tied to the strip beside it."""
    tap_x, tap_y = gate_tap(drawing, finger, "bottom")
    half = CONT_M1_PAD / 2
    drawing.rect(METAL[1], strip.x0, tap_y - half, strip.x1, strip.y0 + 0.01)
    drawing.rect(METAL[1], min(strip.x0, tap_x - half), tap_y - half, max(strip.x1, tap_x + half), tap_y + half)


def strip_via(drawing, strip, y):
    """Via1 on a Metal1 strip at height y."""
    drawing.via(1, 2, strip.cx, y, pads=False)


def extend(drawing, strip, y):
    """Metal1 strip continued up or down to y."""
    drawing.rect(METAL[1], strip.x0, min(strip.y0, y), strip.x1, max(strip.y1, y))


# ---- our own measure of two kit rules on the drawn GDS ----

LU_B = 20.0
SAMPLE = 0.1
# metal: (wide above, space beside a wide line, over a run above), and the 0.6 um beside lines whose
# width and run pass 10 um on Metal1 to Metal5
WIDE = {1: (0.30, 0.22, 1.0), 2: (0.39, 0.24, 1.0), 3: (0.39, 0.24, 1.0), 4: (0.39, 0.24, 1.0),
        5: (0.39, 0.24, 1.0), 7: (5.0, 5.0, 50.0)}
VERY_WIDE, VERY_WIDE_SPACE = 10.0, 0.6


class RuleError(LayoutError):
    pass


def flat(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def segment_distance(points, segments):
    """Distance from each point to the nearest of the segments (x0, y0, x1, y1)."""
    px, py = points[:, :1], points[:, 1:]
    x0, y0, x1, y1 = (segments[:, index][None, :] for index in range(4))
    dx, dy = x1 - x0, y1 - y0
    length = np.maximum(dx * dx + dy * dy, 1e-12)
    along = np.clip(((px - x0) * dx + (py - y0) * dy) / length, 0, 1)
    return np.sqrt((px - x0 - along * dx) ** 2 + (py - y0 - along * dy) ** 2).min(axis=1)


def edges(polygons):
    """Every edge as (x0, y0, x1, y1, turn), turn +1 for a counter-clockwise polygon, else -1."""
    found = []
    for polygon in polygons:
        points = polygon.points
        following = np.roll(points, -1, axis=0)
        area = np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1])
        turn = 1.0 if area > 0 else -1.0
        for start, end in zip(points, following):
            found.append((*start, *end, turn))
    return np.array(found).reshape(-1, 5)


def samples(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    xs = np.arange(x0, x1 + SAMPLE / 2, SAMPLE)
    ys = np.arange(y0, y1 + SAMPLE / 2, SAMPLE)
    grid = np.array([(x, y) for x in xs for y in ys])
    inside = np.array(gdstk.inside(grid, [polygon]))
    return np.vstack([grid[inside], polygon.points])


def latch_up_ties(cell):
    """LU.b: the largest distance from any N+ area outside a well to a substrate tie, and where.

    A drawing with no N+ area outside a well gives (None, None).
    """
    active = flat(cell, ACTIV)
    psd = flat(cell, PSD)
    well = flat(cell, NWELL)
    n_plus = gdstk.boolean(gdstk.boolean(active, psd, "not"), well, "not")
    ties = gdstk.boolean(gdstk.boolean(active, psd, "and"), well, "not")
    if not n_plus:
        return None, None
    if not ties:
        raise RuleError("the drawing holds no substrate tie")
    tie_edges = edges(ties)[:, :4]
    worst, where = -1.0, None
    for area in n_plus:
        points = samples(area)
        distance = segment_distance(points, tie_edges)
        distance[np.array(gdstk.inside(points, ties))] = 0.0
        index = int(np.argmax(distance))
        if distance[index] > worst:
            worst, where = float(distance[index]), tuple(points[index])
    return worst, where


def facing(wide, others, width, least_run, very_wide):
    """Smallest space between an edge of the wide parts and a facing edge of any metal shape."""
    best = None
    for axis in (0, 1):
        # edges across the other axis: x = const for axis 0, y = const for axis 1
        def split(found):
            constant = np.isclose(found[:, axis], found[:, axis + 2])
            chosen = found[constant]
            low = np.minimum(chosen[:, 1 - axis], chosen[:, 3 - axis])
            high = np.maximum(chosen[:, 1 - axis], chosen[:, 3 - axis])
            # an edge's direction and its polygon's turn tell its outward side
            sign = np.sign(chosen[:, 3 - axis] - chosen[:, 1 - axis]) * (1 if axis == 0 else -1) * chosen[:, 4]
            return chosen[:, axis], low, high, sign

        place, low, high, outward = split(wide)
        other_place, other_low, other_high, other_outward = split(others)
        for index in range(len(place)):
            run = np.minimum(high[index], other_high) - np.maximum(low[index], other_low)
            gap = (other_place - place[index]) * outward[index]
            ok = (other_outward == -outward[index]) & (gap > 1e-6) & (run > least_run)
            if not ok.any():
                continue
            candidates = np.nonzero(ok)[0]
            chosen = candidates[int(np.argmin(gap[candidates]))]
            needed = VERY_WIDE_SPACE if very_wide and width >= VERY_WIDE and run[chosen] >= VERY_WIDE else None
            entry = (float(gap[chosen]), float(run[chosen]), needed)
            if best is None or entry[0] < best[0]:
                best = entry
    return best


def wide_spacing(cell, level):
    """Smallest space beside a wide line of one metal, with the rule for its width and run."""
    threshold, space, least_run = WIDE[level]
    shapes = gdstk.boolean(flat(cell, METAL[level]), [], "or")
    if not shapes:
        return None
    others = edges(shapes)
    worst = None
    for shape in shapes:
        reach = threshold / 2 + GRID / 2
        wide = gdstk.offset(gdstk.offset([shape], -reach, join="miter", precision=1e-4), reach, join="miter",
                            precision=1e-4)
        wide = [gdstk.Polygon(np.round(part.points / GRID) * GRID)
                for part in gdstk.boolean(wide, [shape], "and", precision=1e-4)]
        if not wide:
            continue
        (x0, y0), (x1, y1) = shape.bounding_box()
        width = min(x1 - x0, y1 - y0)
        found = facing(edges(wide), others, width, least_run, level <= 5)
        if found is None:
            continue
        gap, run, needed = found
        needed = needed or space
        if worst is None or gap - needed < worst[0] - worst[2]:
            worst = (gap, run, needed)
    return worst


def top_cell(path, error=LayoutError):
    """The one top cell of the GDS at path; a missing or unreadable file, or another count, raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as failure:
        raise error(f"{path}: unreadable GDS: {failure}") from failure
    tops = library.top_level()
    if len(tops) != 1:
        raise error(f"{path}: {len(tops)} top cells, expected one")
    return tops[0]


def measure(path):
    """Both rules on the GDS at path; returns printable lines and whether every figure holds."""
    top = top_cell(path, RuleError)

    lines = []
    good = True
    distance, where = latch_up_ties(top)
    if distance is None:
        # a drawing of PMOS devices in wells only, such as the pass device
        lines.append("LU.b: no N+ area outside a well, so none needs a substrate tie: met")
    else:
        held = distance <= LU_B
        good &= held
        lines.append(f"LU.b: farthest N+ area from a substrate tie {distance:.2f} um at "
                     f"({where[0]:.2f}, {where[1]:.2f}), limit {LU_B:g} um: {'met' if held else 'MISSED'}")
    for level in sorted(WIDE):
        found = wide_spacing(top, level)
        name = METAL_NAMES[level]
        if found is None:
            lines.append(f"{name}: no wide line beside another shape over a run above {WIDE[level][2]:g} um")
            continue
        gap, run, needed = found
        held = gap >= needed - 1e-6
        good &= held
        lines.append(f"{name}: smallest space beside a wide line {gap:.3f} um over a run of {run:.2f} um, "
                     f"rule {needed:g} um: {'met' if held else 'MISSED'}")
    return lines, good



def script(name, draw, default_out, argv=None, report=None):
    """Command line of a layout script: draw `name` with draw(work) into a GDS, then measure the rules.

    report(drawing, path) may print the script's own further figures and return whether they hold.
    """
    parser = argparse.ArgumentParser(description=f"Draws {name} into {default_out}.")
    parser.add_argument("--out", default=str(default_out))
    parser.add_argument("--measure", metavar="GDS", help="only measure the two rules on a GDS already drawn")
    args = parser.parse_args(argv)
    held = True
    try:
        if args.measure:
            path = Path(args.measure)
        else:
            path = Path(args.out)
            path.parent.mkdir(parents=True, exist_ok=True)
            drawing = draw(path.parent / "pcells" / name)
            drawing.library().write_gds(str(path))
            (x0, y0), (x1, y1) = drawing.cell.bounding_box()
            print(f"wrote {path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
        lines, good = measure(path)
        for line in lines:
            print(line)
        if report and not args.measure:
            held = report(drawing, path)
    except (LayoutError, RuleError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0 if good and held else 1
