#!/usr/bin/env python3
"""Draws gigrail_comp (Cc with Rz, Co and the bleed Rb) into build/gds/gigrail_comp.gds."""

import sys

from drawing import METAL, ROOT, Drawing, LayoutError, MimPlates, Rect, pcells, script, snap, top_via, um

GDS = ROOT / "build/gds/gigrail_comp.gds"

TILE = 57.74                 # cap_cmim w = l, 5 pF under the PCell's 8 pF limit
UNIT = (2, 1.3)              # rhigh w and l, 1 kOhm

# Every tile by its instance in cells/gigrail_comp.spice: column and row in the array, top plate
# (TopMetal1) and bottom plate (Metal5). Cc takes the middle of the bottom row, next to the
# resistor row, so that zc stays short, and Co the rest. The top row is set off by half a pitch.
TILES = [
    ("XCO1", 0, 0, "out", "vss"),
    ("XCO2", 1, 0, "out", "vss"),
    ("XCC2", 2, 0, "zc", "out"),
    ("XCC1", 3, 0, "zc", "out"),
    ("XCC3", 4, 0, "zc", "out"),
    ("XCO3", 5, 0, "out", "vss"),
    ("XCO4", 6, 0, "out", "vss"),
    ("XCO5", 0.5, 1, "out", "vss"),
    ("XCO6", 1.5, 1, "out", "vss"),
    ("XCO7", 2.5, 1, "out", "vss"),
    ("XCO8", 3.5, 1, "out", "vss"),
    ("XCO9", 4.5, 1, "out", "vss"),
    ("XCO10", 5.5, 1, "out", "vss"),
]

# The resistor row, left to right: instance with the nets of its bottom and top heads, or None for
# a dummy. Rz sits in the middle of Rb so that the two share a centre and track along the row.
UNITS = [
    None,
    ("XRB12", "vss", "b11"), ("XRB11", "b10", "b11"), ("XRB10", "b10", "b9"),
    ("XRB9", "b8", "b9"), ("XRB8", "b8", "b7"), ("XRB7", "b6", "b7"),
    ("XRZ3", "z2", "zc"), ("XRZ2", "z2", "z1"), ("XRZ1", "gate", "z1"),
    ("XRB6", "b6", "b5"), ("XRB5", "b4", "b5"), ("XRB4", "b4", "b3"),
    ("XRB3", "b2", "b3"), ("XRB2", "b2", "b1"), ("XRB1", "out", "b1"),
    None,
]

# The gap between two tiles' MIM edges holds a column of TopVia1 that joins one tile's bottom plate
# to the other's top plate. From the far tile: its Metal5 margin (0.6, MIM.c), 0.7 of Metal5 space,
# 0.1 of enclosure, the 0.42 cut and 0.42 of TopMetal1 around it, then 1.36 to the near MIM (0.6,
# MIM.e) and 1.88 to the near top plate (1.64, TM1.b).
GAP = 3.6
PITCH = TILE + GAP
JOIN_METAL5 = 1.3            # from the far MIM edge to the near plate's Metal5
JOIN_CUTS = (1.4, 1.82)      # TopVia1 column, from the far MIM edge
JOIN_TOP = 2.24              # far plate's TopMetal1 reach into the gap
JOIN_END = 1.0               # joins stop short of the tiles' corners
RUN = 5.0                    # least overlap of two neighbours

# bottom band, bottom up: out bus on TopMetal1 at the edge, resistor row under it, zc's island
BUS = (0.0, 10.0)
BASE = 14.4                  # MIM bottom edge of the lower row
ROW_Y = 5.6                  # resistor bodies
UNIT_PITCH = 3.0
TIE_GAP = 1.5                # resistor's implant and EXTBlock to the tie's Activ
JUMPER_DROP = 1.0            # Metal2 jumpers below the bottom heads
ISLAND_Y = BASE - 1.9        # zc's TopVia1 under the Cc plate's Metal5 margin
STRAP = 1.0                  # Metal5 from the tie bars to the vss port
VSS_TILE = "XCO2"            # its Metal5 goes down to the vss port
ROW_WIDTH = (len(UNITS) - 1) * UNIT_PITCH + UNIT[0]
TIE_REACH = 1.5              # tie bars beyond the row's end units
TIE_WIDTH = 0.78

DEVICES = {
    "comp_cmim": ("cmim", {"w": um(TILE), "l": um(TILE)}),
    "comp_rhigh": ("rhigh", {"w": um(UNIT[0]), "l": um(UNIT[1]), "b": "0"}),
    "comp_tie": ("ptap1", {"w": um(ROW_WIDTH + 2 * TIE_REACH), "l": um(TIE_WIDTH)}),
}


class Tile(MimPlates):
    def __init__(self, name, column, row, top, bottom, placed_cell, x, y):
        super().__init__(placed_cell, x, y)
        self.name, self.column, self.row, self.top, self.bottom = name, column, row, top, bottom


def span(rect, axis):
    return (rect.x0, rect.x1) if axis == 0 else (rect.y0, rect.y1)


def box(axis, across, along):
    """A Rect from a range on `axis` and a range on the other axis."""
    if axis == 0:
        return Rect(across[0], along[0], across[1], along[1])
    return Rect(along[0], across[0], along[1], across[1])


def overlap(first, second):
    return max(first[0], second[0]), min(first[1], second[1])


def fill(drawing, layer, rect):
    drawing.rect(layer, rect.x0, rect.y0, rect.x1, rect.y1)


# ---- capacitor array ----

def place_tiles(drawing):
    tiles = []
    margin = -drawing.shape("comp_cmim").box.x0
    for name, column, row, top, bottom in TILES:
        x, y = margin + column * PITCH, BASE + row * PITCH
        drawing.place("comp_cmim", x, y)
        tiles.append(Tile(name, column, row, top, bottom, drawing.devices["comp_cmim"], x, y))
    return tiles


def neighbours(tiles):
    """Every pair of tiles that face each other across one gap: (low, high, axis)."""
    found = []
    for low in tiles:
        for high in tiles:
            for axis in (0, 1):
                gap = span(high.mim, axis)[0] - span(low.mim, axis)[1]
                run = overlap(span(low.mim, 1 - axis), span(high.mim, 1 - axis))
                if abs(gap - GAP) < 0.01 and run[1] - run[0] > RUN:
                    found.append((low, high, axis))
    return found


def plate_join(drawing, near, far, axis, along):
    """near's bottom plate to far's top plate, on a column of TopVia1 in the gap beside near."""
    sign = 1 if span(far.mim, axis)[0] > span(near.mim, axis)[0] else -1
    edge = span(far.mim, axis)[0] if sign > 0 else span(far.mim, axis)[1]
    near_edge = span(near.mim, axis)[1] if sign > 0 else span(near.mim, axis)[0]
    inner = (along[0] + JOIN_END, along[1] - JOIN_END)
    plate = span(far.plate, axis)[0] if sign > 0 else span(far.plate, axis)[1]

    def across(start, end):
        return tuple(sorted((edge - sign * start, edge - sign * end)))

    fill(drawing, METAL[5], box(axis, tuple(sorted((near_edge, edge - sign * JOIN_METAL5))), inner))
    fill(drawing, METAL[6], box(axis, tuple(sorted((plate + sign * 0.5, edge - sign * JOIN_TOP))), inner))
    cuts = box(axis, across(*JOIN_CUTS), (inner[0] + 0.5, inner[1] - 0.5))
    if drawing.cuts(5, cuts.x0, cuts.y0, cuts.x1, cuts.y1) == 0:
        raise LayoutError(f"no TopVia1 fits between {near.name} and {far.name}")


def join_tiles(drawing, tiles):
    """Metal5 between bottom plates of one net, TopMetal1 between top plates of one net, and TopVia1
    where one tile's bottom plate is the other's top plate."""
    for low, high, axis in neighbours(tiles):
        if low.bottom == high.bottom:
            fill(drawing, METAL[5], box(axis, (span(low.metal5, axis)[1], span(high.metal5, axis)[0]),
                                        overlap(span(low.metal5, 1 - axis), span(high.metal5, 1 - axis))))
        if low.top == high.top:
            fill(drawing, METAL[6], box(axis, (span(low.plate, axis)[1], span(high.plate, axis)[0]),
                                        overlap(span(low.plate, 1 - axis), span(high.plate, 1 - axis))))
        along = overlap(span(low.mim, 1 - axis), span(high.mim, 1 - axis))
        if low.bottom == high.top:
            plate_join(drawing, low, high, axis, along)
        if high.bottom == low.top:
            plate_join(drawing, high, low, axis, along)


# ---- resistor row ----

def resistor_row(drawing, x0):
    """The units with a tie bar along each side, the bars joined at both ends.

    Returns each unit's heads by side and the bars' Metal1.
    """
    units = []
    for index, unit in enumerate(UNITS):
        placed = drawing.place("comp_rhigh", x0 + index * UNIT_PITCH, ROW_Y)
        bottom, top = placed.strips
        units.append((unit, {"bottom": bottom, "top": top}))
    extent = drawing.shape("comp_rhigh").box
    bars = {}
    for side, y in (("bottom", ROW_Y + extent.y0 - TIE_GAP - TIE_WIDTH), ("top", ROW_Y + extent.y1 + TIE_GAP)):
        bars[side] = drawing.place("comp_tie", x0 - TIE_REACH, y).strips[0]
    for x in (bars["top"].x0 + 0.25, bars["top"].x1 - 0.25):
        drawing.vwire(1, x, bars["bottom"].y0, bars["top"].y1, 0.5)
    return units, bars


def wire_row(drawing, units, bars):
    """Heads of one net joined, neighbours on Metal1 and others on Metal2 beyond the heads, and vss
    heads to the tie bars. Returns the head of each net that leaves the row."""
    heads = {}
    for index, (unit, strips) in enumerate(units):
        for side in ("bottom", "top"):
            net = "vss" if unit is None else unit[1 if side == "bottom" else 2]
            heads.setdefault(net, []).append((index, side, strips[side]))

    for _, side, head in heads.pop("vss"):
        bar = bars[side]
        drawing.rect(METAL[1], head.x0, min(head.y0, bar.y1), head.x1, max(head.y1, bar.y0))

    ends = {}
    for net, found in heads.items():
        if len(found) == 1:
            ends[net] = found[0][2]
            continue
        if len(found) != 2 or found[0][1] != found[1][1]:
            raise LayoutError(f"{net} must join two heads on one side of the row")
        (first, side, a), (second, _, b) = found
        if second - first == 1:
            drawing.rect(METAL[1], a.x0, a.y0, b.x1, a.y1)
            continue
        y = a.cy - JUMPER_DROP if side == "bottom" else a.cy + JUMPER_DROP
        for head in (a, b):
            drawing.via(1, 2, head.cx, head.cy)
            drawing.vwire(2, head.cx, min(y, head.cy), max(y, head.cy))
        drawing.hwire(2, a.cx - 0.15, b.cx + 0.15, y)
    if set(ends) != {"gate", "zc", "out"}:
        raise LayoutError("the row must leave on gate, zc and out, not " + ", ".join(sorted(ends)))
    return ends


# ---- the leaf ----

def draw(work):
    drawing = Drawing("gigrail_comp", pcells(DEVICES, work))
    tiles = place_tiles(drawing)
    join_tiles(drawing, tiles)
    width = max(tile.metal5.x1 for tile in tiles)

    # resistor row under the middle of the array
    units, bars = resistor_row(drawing, snap(width / 2 - ROW_WIDTH / 2))
    ends = wire_row(drawing, units, bars)

    # zc: the Cc plate over the row's zc head down to an island of Metal5, then Metal4 to the head
    head = ends["zc"]
    cc = [tile for tile in tiles if tile.top == "zc" and tile.row == 0 and tile.mim.x0 < head.cx < tile.mim.x1]
    if len(cc) != 1:
        raise LayoutError("no Cc tile over the zc head")
    via_x = head.cx + 1.2
    drawing.rect(METAL[6], via_x - 1.5, ISLAND_Y - 0.7, via_x + 1.5, cc[0].plate.y0 + 1.0)
    top_via(drawing, via_x, ISLAND_Y)
    drawing.hwire(5, head.cx - 0.19, via_x, ISLAND_Y, 0.62)
    drawing.via(1, 4, head.cx, head.cy)
    drawing.vwire(4, head.cx, head.cy, ISLAND_Y)
    drawing.via(4, 5, head.cx, ISLAND_Y)

    # out: a TopMetal1 bus along the bottom edge under the lower row's Co plates, and Rb's end to it
    drawing.rect(METAL[6], 0.0, BUS[0], width, BUS[1])
    for tile in tiles:
        if tile.row == 0 and tile.top == "out":
            drawing.rect(METAL[6], tile.plate.x0, BUS[1] - 0.5, tile.plate.x1, tile.plate.y0 + 1.0)
    head = ends["out"]
    drawing.via(1, 5, head.cx, head.cy)
    drawing.vwire(5, head.cx, head.cy - 1.2, head.cy, 0.62)
    top_via(drawing, head.cx, head.cy - 1.2)
    drawing.pin(6, "out", width - 60.0, BUS[0], width - 10.0, BUS[0] + 2.0)

    # vss: the Metal5 of the lower row's second tile down to the edge, the tie bars to it
    vss = next(tile for tile in tiles if tile.name == VSS_TILE)
    strap = Rect(vss.mim.x0 + 10.0, BUS[0], vss.mim.x1 - 10.0, vss.metal5.y0 + 0.5)
    drawing.rect(METAL[5], strap.x0, strap.y0, strap.x1, strap.y1)
    bar = bars["bottom"]
    drawing.via(1, 5, bar.x0 + 0.5, bar.cy)
    drawing.hwire(5, strap.x1 - 0.5, bar.x0 + 0.5 + 0.19, bar.cy, STRAP)
    drawing.pin(5, "vss", strap.x0, BUS[0], strap.x1, BUS[0] + 2.0)

    # gate: Metal4 from Rz's end down to the edge
    head = ends["gate"]
    drawing.via(1, 4, head.cx, head.cy)
    drawing.vwire(4, head.cx, BUS[0], head.cy, 0.5)
    drawing.pin(4, "gate", head.cx - 0.25, BUS[0], head.cx + 0.25, BUS[0] + 1.0)
    return drawing


def main(argv=None):
    return script("gigrail_comp", draw, GDS, argv)


if __name__ == "__main__":
    sys.exit(main())
