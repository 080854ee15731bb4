#!/usr/bin/env python3
"""Places the three drawn leaves into the macro gigrail, with its routes, pins and LEF abstract."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

import resistance
from drawing import KIT, METAL, PIN, ROOT, TEXT, Drawing, LayoutError, Rect, script, snap

GDS = ROOT / "build/gds/gigrail.gds"
LEF = ROOT / "build/lef/gigrail.lef"
LEAVES = ("gigrail_core", "gigrail_pass", "gigrail_comp")

# floorplan (um): the core in the lower left corner with a margin for the trunks that take its
# left-edge ports up, the pass device to its right, the capacitor array over both
MARGIN = 12.0
PASS_GAP = 12.0              # core to the pass device's vdd spine
CHANNEL_GAP = 3.0            # from the top of the lower band to the first channel line
LINE_PITCH = 2.5
COMP_GAP = 3.0               # last channel line to the capacitor array

# left-margin trunks on Metal5, by net, as distances from the core's left edge
TRUNKS = {"gate": 3.0, "vdd": 5.5, "vss": 8.5}
TRUNK_WIDTH = {"gate": 0.5, "vdd": 1.2, "vss": 1.2}

# channel lines on Metal4, bottom up; gate is nearest the array, whose gate port comes down on Metal4
LINES = ("vdd", "vss", "gate")
LINE_WIDTH = {"gate": 0.5, "vdd": 1.2, "vss": 1.2}

# TopVia1 and the metals around it (TopMetal1's 1.64 um least width)
TOP_VIA_PAD = 1.64


class Leaf:
    """A drawn leaf read back from its GDS: its cells, its ports and its outline."""

    def __init__(self, name):
        path = ROOT / "build/gds" / f"{name}.gds"
        if not path.is_file():
            raise LayoutError(f"{path}: no such GDS; draw the leaf first")
        library = gdstk.read_gds(str(path))
        cells = {cell.name: cell for cell in library.cells}
        if name not in cells:
            raise LayoutError(f"{path} holds no cell {name}")
        self.name = name
        self.cell = cells[name]
        self.cells = list(cells.values())
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = Rect(x0, y0, x1, y1)
        self.ports = {}
        pins = {(level, datatype): [] for level, (_, datatype) in PIN.items()}
        for polygon in self.cell.polygons:
            for level, layer in PIN.items():
                if (polygon.layer, polygon.datatype) == layer:
                    (px0, py0), (px1, py1) = polygon.bounding_box()
                    pins[(level, layer[1])].append(Rect(px0, py0, px1, py1))
        for label in self.cell.labels:
            level = next((level for level, layer in TEXT.items() if (label.layer, label.texttype) == layer), None)
            if level is None:
                continue
            x, y = label.origin
            found = [rect for rect in pins[(level, PIN[level][1])]
                     if rect.x0 - 1e-6 <= x <= rect.x1 + 1e-6 and rect.y0 - 1e-6 <= y <= rect.y1 + 1e-6]
            if len(found) != 1 or label.text in self.ports:
                raise LayoutError(f"{name}: port {label.text} is not one labelled pin shape")
            self.ports[label.text] = (level, found[0])

        # Only the macro's own ports may be pins, so the leaves' labels and pin shapes go.
        self.cell.remove(*self.cell.labels)
        self.cell.remove(*[polygon for polygon in self.cell.polygons
                           if (polygon.layer, polygon.datatype) in PIN.values()])
        self.x = self.y = 0.0

    def place(self, drawing, x, y):
        self.x, self.y = snap(x - self.box.x0), snap(y - self.box.y0)
        drawing.cell.add(gdstk.Reference(self.cell, (self.x, self.y)))
        for cell in self.cells:
            drawing.used[cell.name] = cell

    @property
    def outline(self):
        return Rect(self.box.x0 + self.x, self.box.y0 + self.y, self.box.x1 + self.x, self.box.y1 + self.y)

    def port(self, net):
        if net not in self.ports:
            raise LayoutError(f"{self.name} has no port {net}")
        level, rect = self.ports[net]
        return level, Rect(rect.x0 + self.x, rect.y0 + self.y, rect.x1 + self.x, rect.y1 + self.y)


def top_via(drawing, x0, y0, x1, y1):
    """Metal5 and TopMetal1 over the box, joined by as many TopVia1 cuts as fit."""
    drawing.rect(METAL[5], x0, y0, x1, y1)
    drawing.rect(METAL[6], x0, y0, x1, y1)
    if drawing.cuts(5, x0 + 0.42, y0 + 0.42, x1 - 0.42, y1 - 0.42) < 1:
        raise LayoutError(f"no TopVia1 fits in ({x0}, {y0}, {x1}, {y1})")


def draw(work):
    leaves = {name: Leaf(name) for name in LEAVES}
    core, pass_device, comp = (leaves[name] for name in LEAVES)
    used = set()
    for leaf in leaves.values():
        clash = used & {cell.name for cell in leaf.cells}
        if clash:
            raise LayoutError(f"{leaf.name} repeats cell names " + ", ".join(sorted(clash)))
        used |= {cell.name for cell in leaf.cells}
    drawing = Drawing("gigrail", {})

    # lower band
    core.place(drawing, MARGIN, 0.0)
    pass_device.place(drawing, core.outline.x1 + PASS_GAP, 0.0)
    drawing.pass_outline = pass_device.outline
    band_top = max(core.outline.y1, pass_device.outline.y1)

    # channel lines and the array over them
    line_y = {}
    y = band_top + CHANNEL_GAP
    for net in LINES:
        line_y[net] = y + LINE_WIDTH[net] / 2
        y += LINE_WIDTH[net] + LINE_PITCH
    comp.place(drawing, 0.0, y - LINE_PITCH + COMP_GAP)
    right = max(comp.outline.x1, pass_device.outline.x1)

    # core's left-edge tracks out to the trunks, trunks up to their lines
    left = core.outline.x0
    for net, offset in TRUNKS.items():
        level, port = core.port(net)
        if level != 4:
            raise LayoutError(f"the core's {net} port is on metal {level}, not on its Metal4 track")
        x = left - offset
        width = TRUNK_WIDTH[net]
        drawing.hwire(4, x - width / 2, port.x1, port.cy, port.y1 - port.y0)
        drawing.vwire(5, x, port.cy - width / 2, line_y[net] + width / 2, width)
        for level_y in (port.cy, line_y[net]):
            drawing.via(4, 5, x, level_y, pads=False)
    for net in LINES:
        drawing.hwire(4, left - TRUNKS[net] - TRUNK_WIDTH[net] / 2, right, line_y[net], LINE_WIDTH[net])

    # the array's gate and vss ports down to their lines
    level, port = comp.port("gate")
    drawing.vwire(level, port.cx, line_y["gate"], port.y1, port.x1 - port.x0)
    level, port = comp.port("vss")
    if level != 5:
        raise LayoutError(f"the array's vss port is on metal {level}, expected Metal5")
    x = port.cx
    drawing.vwire(5, x, line_y["vss"] - 0.6, port.y1, 1.2)
    for offset in (-0.3, 0.3):
        drawing.via(4, 5, x + offset, line_y["vss"], pads=False)

    # pass device: gate up to its line on the left of the device, spines on TopMetal1
    level, port = pass_device.port("gate")
    gate_x = pass_device.outline.x0 - 2.0
    drawing.hwire(level, gate_x - 0.2, port.x1, port.y0 + 0.3, 0.4)
    drawing.via(level, 3, gate_x, port.y0 + 0.3)
    drawing.vwire(3, gate_x, port.y0 + 0.3, line_y["gate"], 0.4)
    drawing.via(3, 4, gate_x, line_y["gate"])

    # vdd: the spine down to the macro's bottom edge, and the core's supply from it over the vdd line
    level, vdd = pass_device.port("vdd")
    spine = Rect(vdd.x0, 0.0, vdd.x1, line_y["vdd"] + 1.0)
    drawing.rect(METAL[6], spine.x0, spine.y0, spine.x1, spine.y1)
    low, high = line_y["vdd"] - LINE_WIDTH["vdd"] / 2, line_y["vdd"] + LINE_WIDTH["vdd"] / 2
    drawing.cuts(4, spine.x0 + 0.1, low + 0.05, spine.x1 - 0.1, high - 0.05)
    top_via(drawing, spine.x0, high - TOP_VIA_PAD, spine.x1, high)

    # out: the spine up to the array's bus and down to the bottom edge
    level, out = pass_device.port("out")
    drawing.rect(METAL[6], out.x0, 0.0, out.x1, comp.outline.y0 + 5.0)     # the middle of the array's 10 um bus

    # ports on the edges
    for net in ("ref", "sense", "ib", "pd"):
        level, port = core.port(net)
        drawing.hwire(level, 0.0, port.x1, port.cy, port.y1 - port.y0)
        drawing.pin(level, net, 0.0, port.y0, 1.0, port.y1)
    for net in ("t4", "t3", "t2", "t1", "t0"):
        level, port = core.port(net)
        drawing.pin(level, net, port.x0, 0.0, port.x1, 1.0)
    drawing.pin(6, "vdd", vdd.x0, 0.0, vdd.x1, 2.0)
    drawing.pin(6, "out", out.x0, 0.0, out.x1, 2.0)
    x = left - TRUNKS["vss"]
    drawing.vwire(5, x, 0.0, line_y["vss"], TRUNK_WIDTH["vss"])
    drawing.pin(5, "vss", x - TRUNK_WIDTH["vss"] / 2, 0.0, x + TRUNK_WIDTH["vss"] / 2, 2.0)
    return drawing


# ---- LEF abstract by Magic ----

LEF_SCRIPT = """\
gds readonly true
gds read {gds}
load gigrail
select top cell
{ports}
lef write {lef} -hide
quit -noprompt
"""
PORT_USE = {"vdd": ("power", "inout"), "vss": ("ground", "inout"), "out": ("signal", "output")}


def write_lef(gds, lef, ports):
    magic = shutil.which("magic")
    if not magic:
        raise LayoutError("magic is not installed")
    rc = Path(os.environ.get("PDK_ROOT", ""), KIT, "libs.tech/magic", f"{KIT}.magicrc")
    if not rc.is_file():
        raise LayoutError(f"PDK_ROOT does not hold {KIT}'s magicrc")
    lef.parent.mkdir(parents=True, exist_ok=True)
    if lef.exists():
        lef.unlink()
    lines = []
    for net in ports:
        use, direction = PORT_USE.get(net, ("signal", "input"))
        lines.append(f"findlabel {net}\nport use {use}\nport class {direction}")
    script_path = lef.with_suffix(".tcl")
    script_path.write_text(LEF_SCRIPT.format(gds=gds, lef=lef, ports="\n".join(lines)))
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script_path)],
                          capture_output=True, text=True, timeout=300, cwd=lef.parent)
    if done.returncode != 0 or not lef.is_file():
        raise LayoutError(f"magic wrote no LEF:\n{(done.stdout + done.stderr)[-2000:]}")
    return lef


LIMIT = 1.0                # ohm from the vdd pin to every pass device source, about 10.6 mV of dropout at fs_hot


def report(drawing, path):
    box = drawing.pass_outline
    print("paths from the macro's pins to the pass device:")
    held = resistance.report(path, "layout/gigrail.py", LIMIT, within=(box.x0, box.y0, box.x1, box.y1))
    ports = [label.text for label in drawing.cell.labels]
    lef = write_lef(path, LEF, ports)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"macro {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(ports)} ports; wrote {lef}")
    return held


def main(argv=None):
    return script("gigrail", draw, GDS, argv, report)


if __name__ == "__main__":
    sys.exit(main())
