#!/usr/bin/env python3
"""Draws gigrail_pass, the PMOS pass device, into build/gds/gigrail_pass.gds and measures its supply paths."""

import sys

from drawing import METAL, NWELL, ROOT, Drawing, LayoutError, Rect, mos, pcells, script, strap, strip_nets
import resistance

GDS = ROOT / "build/gds/gigrail_pass.gds"

# Kept equal to cells/gigrail_pass.spice. 240 fingers of 10 um, because the kit's sg13_lv_pmos
# model is fitted for 0.15 to 10 um a finger and its current falls off beyond that: at fs_hot,
# V_SD = 0.3 V and the gate at 0.33 V, 48 fingers of 50 um simulate at 0.38 mA and 96 of 25 um at
# 3.2 mA, against 10 mA for 240 of 10 um. The extraction simulates each finger as a device, so the
# macro's benches carry 240 more devices.
W, L, FINGERS = 2400, 0.3, 240
ROWS = 5                   # 48 fingers a row, 33 um wide, which keeps every P+ area within 20 um of the ring (LU.a)

# Straps. Bands on Metal3 to Metal5 with TopMetal1 over them cross the rows, vdd and out in turn,
# one band over each half row, and TopMetal1 spines join them at the sides, vdd on the left and out
# on the right. TopMetal1 for its 21 mohm a square and 15 mA/um, a fifth of Metal5's resistance,
# so that the vdd path keeps well inside 1 ohm on straps of a few um. The narrowest band, 4.8 um,
# carries 9.6 mA on Metal3 to Metal5 alone, over the 6 mA that every strap must carry.
BAND_SPACE = 1.64          # TM1.b, at the middle of each row
BAND_EDGE = 0.66           # the outer bands reach over the outer gate straps
SPINE = 5.0
SPINE_GAP = 1.0            # from the active to the spine
PIN_HEIGHT = 5.0

# gate feed and well ties
ROW_GAP = 1.02             # active to active, with one shared gate strap between
GATE_STRAP = 0.4
GATE_LINE_X = 1.0          # Metal2 lines that join the gate straps, this far outside the active
RING_GAP = 2.0             # active to the well tie ring
RING_WIDTH = 0.78
RING_CORNER = 0.4          # gap between the ring's bars, under which their nBuLay still merges
STRIP_PAD = 0.29           # Metal1 and Metal2 under a column of Via1 and Via2, narrow for M1.e

PITCH = 0.68               # the PCell's finger pitch at L = 0.3 um
SOURCE_DRAIN = 0.3         # the PCell's active beyond the last finger
TM1_VIA_MARGIN = 0.42      # TV1.d
VIA_MARGIN = 0.05


def sizes():
    per_row = FINGERS // ROWS
    if per_row * ROWS != FINGERS:
        raise LayoutError(f"{FINGERS} fingers do not fill {ROWS} rows")
    return per_row, W / FINGERS


def devices():
    """One row of fingers and the ring's bars, whose lengths follow from the rows' active."""
    per_row, finger = sizes()
    active_x = per_row * PITCH + SOURCE_DRAIN
    active_y = ROWS * finger + (ROWS - 1) * ROW_GAP
    row = active_x + 2 * (RING_GAP + RING_WIDTH)
    column = active_y + 2 * (RING_GAP - RING_CORNER)
    return {
        "pass_row": mos("pmos", per_row * finger, L, per_row),
        "pass_ring_row": ("ntap1", {"w": f"{row:.3f}u", "l": f"{RING_WIDTH}u"}),
        "pass_ring_column": ("ntap1", {"w": f"{column:.3f}u", "l": f"{RING_WIDTH}u"}),
    }


def bands(rows):
    """(net, bottom, top) of every band: a gap at the middle of each row, vdd under the first."""
    middles = [row.activ.cy for row in rows]
    edges = [rows[0].activ.y0 - BAND_EDGE]
    for middle in middles:
        edges += [middle - BAND_SPACE / 2, middle + BAND_SPACE / 2]
    edges.append(rows[-1].activ.y1 + BAND_EDGE)
    return [("vdd" if index % 2 == 0 else "out", edges[2 * index], edges[2 * index + 1])
            for index in range(len(edges) // 2)]


def crossings(drawing, rows, nets, found):
    """Via1 and Via2 columns from each strip up to the band of its own net over it."""
    for net, bottom, top in found:
        for row in rows:
            for strip, strip_net in zip(row.strips, nets):
                low, high = max(bottom, strip.y0), min(top, strip.y1)
                if strip_net != net or high <= low:
                    continue
                x0, x1 = strip.cx - STRIP_PAD / 2, strip.cx + STRIP_PAD / 2
                drawing.rect(METAL[1], x0, low, x1, high)
                drawing.rect(METAL[2], x0, low, x1, high)
                for level in (1, 2):
                    drawing.cuts(level, x0 + VIA_MARGIN, low + VIA_MARGIN, x1 - VIA_MARGIN, high - VIA_MARGIN)


def gate(drawing, rows, left, right, bottom_edge):
    """Poly straps at both ends of every row, a shared one between rows, with Metal1 and Metal2 over
    them, joined by Metal2 at both sides."""
    bars = [strap(drawing, rows[0].fingers, "bottom")]
    for row in rows:
        bars.append(strap(drawing, row.fingers, "top"))
    for row in rows[1:]:
        strap(drawing, row.fingers, "bottom")
    for bar in bars:
        for finger in rows[0].fingers:
            drawing.cont(finger.cx, bar.cy)
        drawing.rect(METAL[1], bar.x0, bar.y0, bar.x1, bar.y1)
        for strip in rows[0].strips[1:-1]:
            drawing.via(1, 2, strip.cx, bar.cy, pads=False)
        drawing.hwire(2, left - GATE_STRAP / 2, right + GATE_STRAP / 2, bar.cy, GATE_STRAP)
    for x in (left, right):
        drawing.vwire(2, x, bars[0].cy - GATE_STRAP / 2, bars[-1].cy + GATE_STRAP / 2, GATE_STRAP)

    # down to the bottom edge
    x = rows[0].strips[len(rows[0].strips) // 2].cx
    drawing.vwire(2, x, bottom_edge, bars[0].cy, GATE_STRAP)
    drawing.pin(2, "gate", x - GATE_STRAP / 2, bottom_edge, x + GATE_STRAP / 2, bottom_edge + 0.6)


def ring(drawing, area):
    """The well tie ring: two rows and two columns of ntap1, their Metal1 joined at the corners."""
    x0, x1 = area.x0 - RING_GAP - RING_WIDTH, area.x1 + RING_GAP + RING_WIDTH
    y0, y1 = area.y0 - RING_GAP - RING_WIDTH, area.y1 + RING_GAP + RING_WIDTH
    bars = [drawing.place("pass_ring_row", x0, y) for y in (y0, y1 - RING_WIDTH)]
    column = drawing.shape("pass_ring_column", 90)
    columns = [drawing.place("pass_ring_column", x - column.activ.x0,
                             y0 + RING_WIDTH + RING_CORNER - column.activ.y0, 90)
               for x in (x0, x1 - RING_WIDTH)]
    for side in columns:
        metal = side.strips[0]
        for bar in bars:
            edge = bar.strips[0]
            drawing.rect(METAL[1], metal.x0, min(edge.y0, metal.y0), metal.x1, max(edge.y1, metal.y1))
    well = Rect(x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)
    drawing.rect(NWELL, well.x0, well.y0, well.x1, well.y1)
    return columns[0].strips[0], well


def draw(work):
    per_row, finger = sizes()
    drawing = Drawing("gigrail_pass", pcells(devices(), work))
    rows = [drawing.place("pass_row", 0.0, index * (finger + ROW_GAP)) for index in range(ROWS)]
    width = rows[0].activ.x1 - rows[0].activ.x0
    if len(rows[0].fingers) != per_row or len(rows[0].strips) != per_row + 1 \
            or abs(width - per_row * PITCH - SOURCE_DRAIN) > 1e-3:
        raise LayoutError(f"a row drew {len(rows[0].fingers)} fingers and {len(rows[0].strips)} strips "
                          f"over {width:.3f} um")
    area = Rect(rows[0].activ.x0, rows[0].activ.y0, rows[-1].activ.x1, rows[-1].activ.y1)
    nets = strip_nets([("out", "vdd")] * per_row, "vdd")
    tie_metal, well = ring(drawing, area)
    gate(drawing, rows, area.x0 - GATE_LINE_X, area.x1 + GATE_LINE_X, well.y0)

    # spines and bands
    found = bands(rows)
    low, high = found[0][1], found[-1][2]
    vdd_spine = Rect(area.x0 - SPINE_GAP - SPINE, low, area.x0 - SPINE_GAP, high)
    out_spine = Rect(area.x1 + SPINE_GAP, low, area.x1 + SPINE_GAP + SPINE, high)
    for spine in (vdd_spine, out_spine):
        drawing.rect(METAL[6], spine.x0, spine.y0, spine.x1, spine.y1)
    crossings(drawing, rows, nets, found)
    for net, bottom, top in found:
        if net == "vdd":
            x0, x1 = vdd_spine.x0, rows[0].strips[-1].x1 + 0.2
            top_x0, top_x1 = vdd_spine.x0, out_spine.x0 - BAND_SPACE
            # the well ties join vdd where the band crosses the ring
            tie_low, tie_high = max(bottom, tie_metal.y0), min(top, tie_metal.y1)
            drawing.rect(METAL[2], tie_metal.x0, tie_low, tie_metal.x1, tie_high)
            for level in (1, 2):
                drawing.cuts(level, tie_metal.x0 + VIA_MARGIN, tie_low + VIA_MARGIN, tie_metal.x1 - VIA_MARGIN,
                             tie_high - VIA_MARGIN)
        else:
            x0, x1 = rows[0].strips[0].x0 - 0.2, out_spine.x1
            top_x0, top_x1 = vdd_spine.x1 + BAND_SPACE, out_spine.x1
        for level in (3, 4, 5):
            drawing.rect(METAL[level], x0, bottom, x1, top)
        for level in (3, 4):
            drawing.cuts(level, x0 + VIA_MARGIN, bottom + VIA_MARGIN, x1 - VIA_MARGIN, top - VIA_MARGIN)
        drawing.rect(METAL[6], top_x0, bottom, top_x1, top)
        drawing.cuts(5, max(x0, top_x0) + TM1_VIA_MARGIN, bottom + TM1_VIA_MARGIN,
                     min(x1, top_x1) - TM1_VIA_MARGIN, top - TM1_VIA_MARGIN)

    # pins at the middle of each spine's outer edge
    middle = area.cy
    drawing.pin(6, "vdd", vdd_spine.x0, middle - PIN_HEIGHT / 2, vdd_spine.x1, middle + PIN_HEIGHT / 2)
    drawing.pin(6, "out", out_spine.x0, middle - PIN_HEIGHT / 2, out_spine.x1, middle + PIN_HEIGHT / 2)
    return drawing


LIMIT = 1.0                # ohm from the vdd pin to every source, about 10.6 mV of dropout at fs_hot and 5 mA


def report(drawing, path):
    """The vdd and out path resistances, written for the pass device's own bench; the vdd path must hold LIMIT."""
    return resistance.report(path, "layout/gigrail_pass.py", LIMIT)


def main(argv=None):
    return script("gigrail_pass", draw, GDS, argv, report)


if __name__ == "__main__":
    sys.exit(main())
