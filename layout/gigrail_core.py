#!/usr/bin/env python3
"""Draws gigrail_core (bias, error amplifier, trim array and slew assist) into build/gds/gigrail_core.gds."""

import sys

from drawing import (CONT, CONT_M1_PAD, CONT_SIZE, METAL, NWELL, POLY, POLY_PAD, ROOT, SUPPLY, TAP_OFFSET, VIA,
                     VIA_PAD, VIA_SIZE, WIRE, Drawing, LayoutError, MimPlates, Rect, extend, gate_tap, mos, pcells,
                     script, strap, strip_nets, strip_via, tie_gate, top_via, um)

GDS = ROOT / "build/gds/gigrail_core.gds"

# w and l (um) and fingers, and the MIMs' w and l, kept equal to cells/gigrail_ea.spice,
# cells/gigrail_bias.spice and cells/gigrail_assist.spice
SIZES = {
    "M1": (10, 4, 2), "M2": (10, 4, 2),
    "M3": (200, 2, 20), "M4": (200, 2, 20),
    "MB": (8, 1, 1), "MT": (8, 1, 1),
    "XPDP": (0.6, 0.13, 1), "XPDN": (0.3, 0.13, 1),
    "XSW": (1, 0.13, 1), "XSWP": (1, 0.13, 1), "MBZ": (0.3, 0.13, 1),
    "XBSN": (1, 0.13, 1), "XBSZ": (1, 0.13, 1),
    "MKR": (4, 1, 1), "MKH": (12, 1, 1), "MKD": (1, 2, 1), "MKN": (1, 2, 1), "MKS": (1, 2, 1),
    "MTN": (0.3, 4, 1), "MKC": (15, 8, 1),
    "XHIP": (2, 0.13, 1), "XHIN": (0.3, 4, 1), "XRIP": (0.3, 0.13, 1), "XRIN": (0.3, 0.13, 1),
    "MS": (48, 0.3, 12), "XSH": (10, 0.13, 1),
    "XFD": (0.5, 1, 1), "XFO": (20, 1, 4), "XFP": (0.3, 0.13, 1),
    "XRN": (0.5, 20),
    "XCHB": (7, 7), "XCS": (16, 16),
}

# MKS, MKN and MKD left to right in one diffusion, as (drain, source)
LEG = [("hold", "vss"), ("knee", "vss"), ("replica", "knee")]

# heights in the clamp's band over the NMOS Activ (um)
BIAS_LINE = -0.5         # Metal2, level with the gate taps under MB, MKS and MKN
BIASM_LINE = 1.5         # Metal2
INPUT = 1.9              # poly inputs and the Metal1 between them
HOLDB_LINE = 2.4         # Metal2
WELL = 2.6               # PMOS Activ
VDD_LINE = 3.3           # Metal2
HOLD_LINE = 3.9          # Metal2
GATE_LINE = 4.5          # Metal2
HOLDB_TRACK = 8.0        # Metal4 from XSH over the band to XCHB's plate

WELL_GAP = 1.8           # NW.b1, MKC's well on vss to the wells on vdd
ISLAND = 1.9             # TopVia1 island beyond a MIM edge, as in the comp leaf
MIM_GAP = 0.6            # Metal5 beside a plate wider than 10 um


def devices():
    pair_w, pair_l, pair_ng = SIZES["M1"]
    mirror_w, mirror_l, mirror_ng = SIZES["M3"]
    if SIZES["M2"] != SIZES["M1"] or SIZES["M4"] != SIZES["M3"] or SIZES["MT"] != SIZES["MB"]:
        raise LayoutError("the matched devices M1/M2, M3/M4 and MB/MT must have equal sizes")
    if pair_ng % 2 or mirror_ng % 2 or SIZES["MB"][2] != 1:
        raise LayoutError("the rows want an even finger count for M1..M4 and one finger for MB and MT")
    if SIZES["XBSZ"] != SIZES["XBSN"] or SIZES["XBSN"][2] != 1:
        raise LayoutError("XBSN and XBSZ share one diffusion and must be equal single fingers")
    if SIZES["MKS"] != SIZES["MKN"] or SIZES["MKD"] != SIZES["MKN"] or SIZES["MKN"][2] != 1:
        raise LayoutError("MKS, MKN and MKD share one diffusion and must be equal single fingers")
    replica_w, replica_l, _ = SIZES["MKR"]
    copies = SIZES["MKH"][0] / replica_w
    if SIZES["MKH"][1] != replica_l or copies != round(copies) or SIZES["MKH"][2] != 1:
        raise LayoutError("MKH is drawn as whole copies of MKR's finger")
    copies = round(copies)
    unit_w, unit_l, _ = SIZES["MB"]
    switch_w, switch_l, _ = SIZES["XBSN"]
    leg_w, leg_l, _ = SIZES["MKN"]
    shunt_w, shunt_l, _ = SIZES["XSH"]
    resistor_w, resistor_l = SIZES["XRN"]
    found = {
        "pair": mos("nmos", pair_w / pair_ng * (2 * pair_ng + 2), pair_l, 2 * pair_ng + 2),
        "mirror": mos("pmos", mirror_w / mirror_ng * (2 * mirror_ng + 2), mirror_l, 2 * mirror_ng + 2),
        "bias_end": mos("nmos", 2 * unit_w, unit_l, 2),
        "bias_mid": mos("nmos", unit_w, unit_l, 1),
        "switches": mos("nmos", 2 * switch_w, switch_l, 2),
        "leg": mos("nmos", len(LEG) * leg_w, leg_l, len(LEG)),
        "replica": mos("pmos", (copies + 1) * replica_w, replica_l, copies + 1),
        # folded in two, as tall as the pair row
        "xsh": mos("nmos", shunt_w, shunt_l, 2),
        "xrn": ("rhigh", {"w": um(resistor_w), "l": um(resistor_l), "b": "0"}),
        "ptap": ("ptap1", {}),
        "ntap_bar": ("ntap1", {"w": "4u", "l": "0.78u"}),
        "ntap": ("ntap1", {}),
    }
    for name, kind in (("XPDP", "pmos"), ("XPDN", "nmos"), ("XSW", "nmos"), ("XSWP", "pmos"), ("MBZ", "nmos"),
                       ("MTN", "nmos"), ("MKC", "pmos"), ("XHIP", "pmos"), ("XHIN", "nmos"), ("XRIP", "pmos"),
                       ("XRIN", "nmos"), ("MS", "pmos"), ("XFD", "pmos"), ("XFO", "pmos"), ("XFP", "pmos")):
        found[name.lower()] = mos(kind, *SIZES[name])
    for name in ("XCHB", "XCS"):
        width, length = SIZES[name]
        found[name.lower()] = ("cmim", {"w": um(width), "l": um(length)})
    return found


# ---- rows ----

def mirror_row(drawing, x, y):
    """M3 and M4 as pairs of fingers around shared drains in ABBA order, with a dummy at each end."""
    row = drawing.place("mirror", x, y)
    rail_y = row.activ.y1 + 0.9
    pairs = SIZES["M3"][2] // 2
    order = ["A" if index % 4 in (0, 3) else "B" for index in range(2 * pairs)]
    sides = {"A": ("mirr", "vdd"), "B": ("gate", "vdd")}
    labels = [None] + [sides[side] for side in order for _ in range(2)] + [None]
    nets = strip_nets(labels, "vdd")
    fingers, strips = row.fingers, row.strips
    top, bottom = row.activ.y1, row.activ.y0
    height = top - bottom
    buses = {"gate": bottom + 0.3 * height, "mirr": bottom + 0.7 * height}

    # gate strap, tied to every diode drain
    gate_strap = strap(drawing, fingers[1:-1], "top")
    for strip, net in zip(strips, nets):
        if net == "mirr":
            extend(drawing, strip, gate_strap.y1)
            drawing.cont(strip.cx, gate_strap.cy)

    # sources up to the rail, drains to their buses
    for strip, net in zip(strips, nets):
        if net == "vdd":
            extend(drawing, strip, rail_y)
        else:
            strip_via(drawing, strip, buses[net])
    for net, bus_y in buses.items():
        drawing.hwire(2, strips[0].x0, strips[-1].x1, bus_y, 0.5)

    # dummy gates to vdd
    for finger, strip in ((fingers[0], strips[0]), (fingers[-1], strips[-1])):
        tie_gate(drawing, finger, strip)

    # well ties along the top, in the vdd rail
    tap_y = rail_y + 0.05
    tap_x = row.activ.x0
    while tap_x + 4 <= row.activ.x1:
        drawing.place("ntap_bar", tap_x, tap_y)
        tap_x += 10
    rail = Rect(row.activ.x0 - 0.3, rail_y, row.activ.x1 + 0.3, tap_y + 0.83)
    drawing.rect(METAL[1], rail.x0, rail.y0, rail.x1, rail.y1)
    drawing.rect(NWELL, row.activ.x0 - 0.31, bottom - 0.31, row.activ.x1 + 0.31, tap_y + 0.78 + 0.31)
    return {"buses": buses, "rail": rail, "x1": strips[-1].x1}


def pair_row(drawing, x, y):
    """M1 and M2 in one diffusion, ABBA with a dummy at each end."""
    row = drawing.place("pair", x, y)
    fingers, strips = row.fingers, row.strips
    ng = SIZES["M1"][2]
    if ng == 2:
        order = ["A", "B", "B", "A"]
    elif ng % 4 == 0:
        order = [side for index in range(ng // 2) for side in ["AB", "BA"][index % 2] for _ in range(2)]
    else:
        raise LayoutError("the pair row draws 2 fingers a device, or a multiple of 4")
    sides = {"A": ("mirr", "tail"), "B": ("gate", "tail")}
    labels = [None] + [sides[side] for side in order] + [None]
    nets = strip_nets(labels)
    bottom, top = row.activ.y0, row.activ.y1
    buses = {"tail": bottom + 0.7, "gate": (bottom + top) / 2, "mirr": top - 0.7}
    for strip, net in zip(strips, nets):
        strip_via(drawing, strip, buses[net])
    for net, bus_y in buses.items():
        drawing.hwire(2, strips[0].x0, strips[-1].x1, bus_y, 0.4)

    # sense on the A fingers below, ref on the B fingers above
    real = fingers[1:-1]
    a_strap = strap(drawing, [f for f, side in zip(real, order) if side == "A"], "bottom")
    b_strap = strap(drawing, [f for f, side in zip(real, order) if side == "B"], "top")
    taps = {}
    for net, bar, finger in (("sense", a_strap, real[order.index("A")]),
                             ("ref", b_strap, real[order.index("B")])):
        drawing.cont(finger.cx, bar.cy)
        drawing.rect(METAL[1], finger.cx - CONT_M1_PAD / 2, bar.cy - CONT_M1_PAD / 2,
                     finger.cx + CONT_M1_PAD / 2, bar.cy + CONT_M1_PAD / 2)
        drawing.via(1, 2, finger.cx, bar.cy, pads=False)
        taps[net] = (finger.cx, bar.cy)

    # LVS drops a dummy only when its drain, gate and source are one net, so these go to mirr.
    for finger, strip in ((fingers[0], strips[0]), (fingers[-1], strips[-1])):
        tie_gate(drawing, finger, strip)
    return {"row": row, "buses": buses, "taps": taps, "x0": strips[0].x0, "x1": strips[-1].x1}


def sense_shunt(drawing, x, y, rail_top, sense_y):
    """XSH beside the pair, so that sense stays short, with both fingers on one strap on top."""
    shunt = drawing.place("xsh", x, y)
    nets = strip_nets([("sense", "vss")] * 2, "vss")
    for strip, net in zip(shunt.strips, nets):
        if net == "vss":
            extend(drawing, strip, rail_top)
        else:
            extend(drawing, strip, sense_y - VIA_SIZE / 2 - 0.05)
            strip_via(drawing, strip, sense_y)
            sense_x = strip.cx
    bar = strap(drawing, shunt.fingers, "top")
    drawing.cont(bar.cx, bar.cy)
    return {"sense_x": sense_x, "holdb": (bar.cx, bar.cy), "x1": shunt.activ.x1}


def bias_row(drawing, x, y, rail_top, gap=1.2):
    """MT1, MB, MT2 side by side with MB in the middle and a dummy outside each MT."""
    left = drawing.place("bias_end", x, y)
    middle = drawing.place("bias_mid", left.activ.x1 + gap, y)
    right = drawing.place("bias_end", middle.activ.x1 + gap, y)
    tail = ("tail", "vss")
    rows = [(left, strip_nets([None, tail], "vss")),
            (middle, strip_nets([("ib", "vss")], "vss")),
            (right, strip_nets([tail, None], "tail"))]
    for row, nets in rows:
        for strip, net in zip(row.strips, nets):
            if net == "vss":
                extend(drawing, strip, rail_top)
            elif net == "ib":
                ib = strip
    tail_strips = [left.strips[2], right.strips[0]]

    # MT1 and MT2 on a strap that passes over MB, out at its right end to Metal3 beside the row
    gate_strap = strap(drawing, [left.fingers[1], right.fingers[0]], "top")
    tap_x = right.fingers[0].cx
    biasm_x = right.activ.x1 + 0.6
    drawing.cont(tap_x, gate_strap.cy)
    drawing.hwire(1, tap_x - CONT_M1_PAD / 2, biasm_x + VIA_PAD[1] / 2, gate_strap.cy, CONT_M1_PAD)
    drawing.via(1, 3, biasm_x, gate_strap.cy)

    # MB's own gate below, on the bias line
    bias_x, bias_y = gate_tap(drawing, middle.fingers[0], "bottom")
    drawing.via(1, 2, bias_x, bias_y, pads=False)

    # dummy gates to vss
    for finger, strip in ((left.fingers[0], left.strips[0]), (right.fingers[1], right.strips[2])):
        tie_gate(drawing, finger, strip)
    return {"tail": tail_strips, "ib": ib, "bias_x": bias_x, "biasm": (biasm_x, gate_strap.cy),
            "x1": right.activ.x1}


def inverter(drawing, low_name, high_name, x, y, well_y, input_y, rail_top):
    """An NMOS at (x, y) under a PMOS at well_y on one vertical gate, with the input contact on the left at
    input_y, the NMOS source down to the rail and the drains joined. Returns the PMOS, the input contact
    and the output bar."""
    low = drawing.place(low_name, x, y)
    gate = low.fingers[0]
    high = drawing.place(high_name, gate.cx - drawing.shape(high_name).fingers[0].cx, well_y)
    drawing.rect(POLY, gate.x0, gate.y1 - 0.01, gate.x1, high.fingers[0].y0 + 0.01)
    tap = (low.strips[0].x0 - 0.45, input_y)
    drawing.rect(POLY, tap[0], input_y - POLY_PAD / 2, gate.x1, input_y + POLY_PAD / 2)
    drawing.poly_contact(*tap)
    extend(drawing, low.strips[0], rail_top)
    out = Rect(min(low.strips[1].x0, high.strips[1].x0), low.strips[1].y0,
               max(low.strips[1].x1, high.strips[1].x1), high.strips[1].y1)
    drawing.rect(METAL[1], out.x0, out.y0, out.x1, out.y1)
    return high, tap, out


def gate_input(drawing, finger, y):
    """A gate contact at height y over the top of a finger, on a neck as narrow as the finger."""
    drawing.rect(POLY, finger.x0, finger.y1 - 0.01, finger.x1, y)
    drawing.poly_contact(finger.cx, y)
    return finger.cx, y


# ---- start clamp ----

def replica_leg(drawing, x, y, rail_top):
    """MKS, MKN and MKD in one diffusion, and MKH as copies of MKR's finger in one diffusion over it, with
    MKR's drain straight above MKD's."""
    leg = drawing.place("leg", x, y)
    nets = strip_nets(LEG, "hold")
    strips = dict(zip(nets, leg.strips))
    sink, tail, diode = leg.fingers
    extend(drawing, strips["vss"], rail_top)
    bias_xs = []
    for finger in (sink, tail):
        tap_x, tap_y = gate_tap(drawing, finger, "bottom")
        drawing.via(1, 2, tap_x, tap_y, pads=False)
        bias_xs.append(tap_x)

    # MKD's diode and MKR's drain on one strip
    replica = strips["replica"]
    tap_x, tap_y = gate_tap(drawing, diode, "top")
    drawing.hwire(1, tap_x, replica.x1, tap_y, CONT_M1_PAD)
    copies = len(drawing.shape("replica").fingers) - 1
    mirror_nets = strip_nets([("hold", "vdd")] * copies + [("replica", "vdd")], "hold")
    top = drawing.place("replica", replica.cx - drawing.shape("replica").strips[-1].cx, y + WELL)
    drawing.rect(METAL[1], replica.x0, replica.y1 - 0.01, replica.x1, top.strips[-1].y0 + 0.01)

    # all gates on a bar over the top, contacted on MKR's drain
    end = top.fingers[0].y1
    drain = top.strips[-1]
    drawing.rect(POLY, top.fingers[0].x0, end - 0.01, drain.x1 + 0.07, end + POLY_PAD)
    drawing.cont(drain.cx, end + POLY_PAD / 2)
    extend(drawing, drain, end + POLY_PAD)

    # hold and vdd to their lines, MKS's drain up beside the well
    points = {"hold": [], "vdd": []}
    for strip, net in zip(top.strips, mirror_nets):
        if net in points:
            strip_via(drawing, strip, y + (HOLD_LINE if net == "hold" else VDD_LINE))
            points[net].append(strip.cx)
    hold = strips["hold"]
    extend(drawing, hold, y + HOLD_LINE + VIA_SIZE / 2 + 0.05)
    strip_via(drawing, hold, y + HOLD_LINE)
    points["hold"].append(hold.cx)
    return {"bias": bias_xs, "points": points, "pmos": [top.activ], "x1": leg.activ.x1}


def release_logic(drawing, x, y, rail_top):
    """MTN, the inverter from hold to holdb (XHIP over XHIN), the one from holdb to run (XRIP over XRIN) and
    the switches XBSN and XBSZ, left to right. MTN's drain rises to the hold line past XHIP's input."""
    input_y = y + INPUT
    points = {"hold": [], "vdd": []}

    # MTN, on pd from the channel
    sink = drawing.place("mtn", x, y)
    vss, hold = sink.strips
    extend(drawing, vss, rail_top)
    pd_x, pd_y = gate_tap(drawing, sink.fingers[0], "top")
    drawing.drop("pd", 1, pd_x, pd_y)
    extend(drawing, hold, y + HOLD_LINE + VIA_SIZE / 2 + 0.05)
    strip_via(drawing, hold, y + HOLD_LINE)
    points["hold"].append(hold.cx)

    # XHIP over XHIN, their drains one strip, the gates joined at the input level
    high = drawing.place("xhip", hold.cx + 0.45 - drawing.shape("xhip").strips[0].x0, y + WELL)
    source, drain = high.strips
    low = drawing.place("xhin", drain.x0 - drawing.shape("xhin").strips[0].x0, y)
    holdb, low_source = low.strips
    neck = low.fingers[0].x0 + 0.3
    drawing.rect(POLY, hold.cx, input_y - POLY_PAD / 2, neck, input_y + POLY_PAD / 2)
    drawing.rect(POLY, high.fingers[0].x0, input_y, high.fingers[0].x1, high.fingers[0].y0 + 0.01)
    drawing.rect(POLY, low.fingers[0].x0, low.fingers[0].y1 - 0.01, neck, input_y)
    drawing.poly_contact(hold.cx, input_y)
    extend(drawing, low_source, rail_top)
    out = Rect(drain.x0, holdb.y0, drain.x1, drain.y1)
    drawing.rect(METAL[1], out.x0, out.y0, out.x1, out.y1)
    strip_via(drawing, source, y + VDD_LINE)
    points["vdd"].append(source.cx)
    strip_via(drawing, drain, y + HOLDB_LINE)

    # well tie over MTN, on the vdd line
    tie_x = hold.cx - 0.9
    tie = drawing.place("ntap", tie_x - drawing.shape("ntap").activ.cx, y + VDD_LINE - 0.39)
    strip_via(drawing, tie.strips[0], y + VDD_LINE)
    drawing.drop("vdd", 2, tie_x, y + VDD_LINE)

    # XRIP over XRIN on holdb
    inverter_x = low.activ.x1 + 0.7
    run_high, holdb_tap, run = inverter(drawing, "xrin", "xrip", inverter_x, y, y + WELL, input_y, rail_top)
    drawing.hwire(1, out.x0, holdb_tap[0], input_y, CONT_M1_PAD)
    extend(drawing, run_high.strips[0], y + VDD_LINE + VIA_SIZE / 2 + 0.05)
    strip_via(drawing, run_high.strips[0], y + VDD_LINE)
    points["vdd"].append(run_high.strips[0].cx)

    # XBSN from bias to biasm on run, XBSZ from biasm to vss on holdb
    switches = drawing.place("switches", run.x1 + 0.6, y)
    bias, biasm, switch_vss = switches.strips
    extend(drawing, switch_vss, rail_top)
    extend(drawing, bias, y + BIAS_LINE - VIA_SIZE / 2 - 0.05)
    strip_via(drawing, bias, y + BIAS_LINE)
    strip_via(drawing, biasm, biasm.cy)
    drawing.vwire(2, biasm.cx, biasm.cy, y + BIASM_LINE)
    run_x, _ = gate_input(drawing, switches.fingers[0], input_y)
    drawing.hwire(1, run.x0, run_x, input_y, CONT_M1_PAD)
    holdb_x, _ = gate_input(drawing, switches.fingers[1], input_y)
    drawing.vwire(1, holdb_x, input_y, y + HOLDB_LINE, 0.2)
    drawing.via(1, 4, holdb_x, y + HOLDB_LINE)
    drawing.hwire(2, drain.cx, holdb_x, y + HOLDB_LINE)
    drawing.vwire(4, holdb_x, y + HOLDB_LINE, y + HOLDB_TRACK)
    return {"points": points, "bias": [bias.cx], "biasm_x": biasm.cx, "pmos": [high.activ, run_high.activ, tie.activ],
            "x1": switches.activ.x1}


def clamp_device(drawing, x, y):
    """MS with its gates on a strap underneath, contacted on the left and taken up to the hold line."""
    ms = drawing.place("ms", x, y + WELL)
    bar = strap(drawing, ms.fingers, "bottom")
    tap_x = ms.activ.x0 - 0.45
    drawing.rect(POLY, tap_x, bar.y0, bar.x0 + 0.01, bar.y1)
    drawing.poly_contact(tap_x, bar.cy)
    drawing.vwire(1, tap_x, bar.cy, y + HOLD_LINE, 0.2)
    drawing.via(1, 2, tap_x, y + HOLD_LINE, pads=False)

    # sources to vdd, drains to the gate line and down to the channel
    points = {"hold": [tap_x], "vdd": []}
    nets = strip_nets([("gate", "vdd")] * SIZES["MS"][2], "vdd")
    drains = [strip for strip, net in zip(ms.strips, nets) if net == "gate"]
    for strip, net in zip(ms.strips, nets):
        if net == "vdd":
            strip_via(drawing, strip, y + VDD_LINE)
            points["vdd"].append(strip.cx)
        else:
            strip_via(drawing, strip, y + GATE_LINE)
    drawing.hwire(2, drains[0].x0, drains[-1].x1, y + GATE_LINE)
    drawing.drop("gate", 2, drains[len(drains) // 2].cx, y + GATE_LINE)
    return {"points": points, "pmos": [ms.activ], "x1": ms.activ.x1}


def timer_capacitor(drawing, x, y, rail_top, hold_y):
    """MKC on its side in a well of its own on vss. Its gate comes out at the left end on the hold line, and
    a tie at the right end joins the well to both diffusions."""
    shape = drawing.shape("mkc", 90)
    origin_x = x - shape.activ.x0
    origin_y = rail_top + 0.6 - shape.activ.y0
    mkc = drawing.place("mkc", origin_x, origin_y, rotation=90)
    finger = mkc.fingers[0]
    low, high = mkc.strips

    # gate on hold
    tap_x = finger.x0 - TAP_OFFSET
    drawing.rect(POLY, tap_x, hold_y - POLY_PAD / 2, finger.x0 + 0.01, hold_y + POLY_PAD / 2)
    drawing.poly_contact(tap_x, hold_y)
    drawing.via(1, 2, tap_x, hold_y, pads=False)

    # tie, diffusions and the vss rail on one Metal1 column at the right end
    tie = drawing.place("ntap", mkc.activ.x1 + 0.6, mkc.activ.cy - 0.39)
    column = tie.strips[0]
    for strip in (low, high):
        drawing.rect(METAL[1], strip.x0, strip.y0, column.x1, strip.y1)
    drawing.rect(METAL[1], column.x0, rail_top - 0.01, column.x1, high.y1)
    well = Rect(mkc.activ.x0 - 0.31, mkc.activ.y0 - 0.31, tie.activ.x1 + 0.24, mkc.activ.y1 + 0.31)
    drawing.rect(NWELL, well.x0, well.y0, well.x1, well.y1)
    return {"well": well, "hold_x": tap_x, "x1": well.x1}


# ---- power-down and slew assist ----

def power_down(drawing, x, y, rail_top, bias_y):
    """The pd input inverter and the devices that pd and pdn drive: NMOS devices at y, PMOS devices in a well
    of their own above."""
    well_y = y + WELL
    pd_y = y + 0.9
    pdn_y = y + INPUT
    pitch = drawing.shape("xpdn").activ.x1 + 0.6

    # input inverter
    high, pd_tap, pdn = inverter(drawing, "xpdn", "xpdp", x, y, well_y, pd_y, rail_top)
    drawing.drop("pd", 1, *pd_tap)

    # XSWP over XPDP on the pd gate
    xswp = drawing.place("xswp", high.fingers[0].cx - drawing.shape("xswp").fingers[0].cx, well_y + 1.2)
    gate = xswp.fingers[0]
    drawing.rect(POLY, gate.x0, high.fingers[0].y1 - 0.01, gate.x1, gate.y0 + 0.01)
    bias_strip, ib_strip = xswp.strips
    drawing.via(1, 3, bias_strip.cx, bias_strip.y1 - 0.19)
    drawing.vwire(3, bias_strip.cx, bias_y, bias_strip.y1 - 0.19, 0.2)
    drawing.via(2, 3, bias_strip.cx, bias_y)
    drawing.drop("ib", 1, ib_strip.cx, ib_strip.y0 + 0.19)

    # vdd, well and tie
    vdd_y = y + VDD_LINE
    extend(drawing, high.strips[0], vdd_y + 0.145)
    strip_via(drawing, high.strips[0], vdd_y)
    tie_x = x + pitch + drawing.shape("xpdn").activ.cx
    tie = drawing.place("ntap", tie_x - drawing.shape("ntap").activ.cx, well_y + 1.2)
    drawing.via(1, 2, tie_x, tie.activ.cy, pads=False)
    drawing.vwire(2, tie_x, vdd_y, tie.activ.cy + 0.145)
    drawing.drop("vdd", 2, tie_x, vdd_y)
    pmos = [high.activ, xswp.activ, tie.activ]
    well = Rect(min(r.x0 for r in pmos) - 0.31, well_y - 0.31, max(r.x1 for r in pmos) + 0.31,
                max(r.y1 for r in pmos) + 0.31)
    drawing.rect(NWELL, well.x0, well.y0, well.x1, well.y1)
    drawing.hwire(2, high.strips[0].x0, tie_x + 0.15, vdd_y)

    # bias cut: XSW joins ib to bias with its gate on pdn from the left, MBZ pulls bias to vss
    xsw = drawing.place("xsw", x + 2 * pitch, y)
    finger = xsw.fingers[0]
    pdn_tap = (xsw.strips[0].x0 - 0.45, pdn_y)
    drawing.rect(POLY, pdn_tap[0], pdn_y - POLY_PAD / 2, finger.x1, pdn_y + POLY_PAD / 2)
    drawing.rect(POLY, finger.x0, finger.y1 - 0.01, finger.x1, pdn_y)
    drawing.poly_contact(*pdn_tap)
    drawing.hwire(1, pdn.x0, pdn_tap[0], pdn_y, CONT_M1_PAD)
    drawing.drop("ib", 1, xsw.strips[1].cx, xsw.strips[1].cy)
    mbz = drawing.place("mbz", x + pitch, y)
    finger = mbz.fingers[0]
    drawing.rect(POLY, x, pd_y - POLY_PAD / 2, finger.x1, pd_y + POLY_PAD / 2)
    drawing.rect(POLY, finger.x0, finger.y1 - 0.01, finger.x1, pd_y)
    extend(drawing, mbz.strips[0], rail_top)
    drawing.rect(METAL[1], mbz.strips[1].x0, bias_y - VIA_PAD[1] / 2, xsw.strips[0].x1, mbz.strips[1].y1)
    bias_x = (mbz.strips[1].x0 + xsw.strips[0].x1) / 2
    drawing.via(1, 2, bias_x, bias_y, pads=False)

    return {"bias": [bias_x, bias_strip.cx], "pdn_x": pdn_tap[0], "vdd_x": tie_x, "well": well,
            "x1": xsw.activ.x1}


def slew_assist(drawing, x, y, pdn_x, vdd_x, well_x0):
    """XFP, XFD and XFO left to right in one well. XFD and XFO share a strap underneath, which XFD's drain
    takes together with the slope stack, and XFP's gate comes from pdn on the left."""
    well_y = y + WELL
    input_y = y + INPUT

    # XFP
    pull = drawing.place("xfp", x, well_y)
    pull_vdd, pull_slope = pull.strips
    finger = pull.fingers[0]
    tap_x = pull_vdd.x0 - 0.45
    drawing.rect(POLY, tap_x, input_y - POLY_PAD / 2, finger.x1, input_y + POLY_PAD / 2)
    drawing.rect(POLY, finger.x0, input_y, finger.x1, finger.y0 + 0.01)
    drawing.poly_contact(tap_x, input_y)
    drawing.hwire(1, pdn_x, tap_x, input_y, CONT_M1_PAD)

    # XFD and XFO on one strap, 0.7 um apart for pSD.b
    diode = drawing.place("xfd", pull.activ.x1 + 0.7, well_y)
    copy = drawing.place("xfo", diode.activ.x1 + 0.7, well_y)
    bar = strap(drawing, diode.fingers + copy.fingers, "bottom")
    diode_vdd, slope = diode.strips
    drawing.cont(slope.cx, bar.cy)
    extend(drawing, slope, bar.cy)
    drawing.via(1, 5, slope.cx, bar.cy)
    extend(drawing, pull_slope, bar.cy)
    strip_via(drawing, pull_slope, bar.cy)
    drawing.hwire(2, pull_slope.cx, slope.cx, bar.cy)

    # sources to vdd, XFO's drains to the gate line and down to the channel
    sources = [pull_vdd, diode_vdd]
    nets = strip_nets([("gate", "vdd")] * SIZES["XFO"][2], "vdd")
    drains = [strip for strip, net in zip(copy.strips, nets) if net == "gate"]
    sources += [strip for strip, net in zip(copy.strips, nets) if net == "vdd"]
    for strip in sources:
        extend(drawing, strip, y + VDD_LINE + VIA_SIZE / 2 + 0.05)
        strip_via(drawing, strip, y + VDD_LINE)
    drawing.hwire(2, vdd_x, sources[-1].cx + 0.15, y + VDD_LINE)
    for strip in drains:
        strip_via(drawing, strip, y + GATE_LINE)
    drawing.hwire(2, drains[0].x0, drains[-1].x1, y + GATE_LINE)
    drawing.drop("gate", 2, drains[0].cx, y + GATE_LINE)

    well = Rect(well_x0, well_y - 0.31, copy.activ.x1 + 0.31, copy.activ.y1 + 0.31)
    drawing.rect(NWELL, well.x0, well.y0, well.x1, well.y1)
    return {"slope": (slope.cx, bar.cy), "well": well, "x1": well.x1}


def trim_isolation(drawing, x, y):
    """XRN standing up beside the mirror row, bias at its foot, nbias from its head down to the channel."""
    shape = drawing.shape("xrn")
    resistor = drawing.place("xrn", x - shape.box.x0, y + 1.0 - shape.strips[0].cy)
    foot, head = resistor.strips
    drawing.via(1, 2, foot.cx, foot.cy, pads=False)
    drawing.vwire(2, foot.cx, foot.cy - 0.145, y + BIAS_LINE)
    drawing.drop("nbias", 1, head.cx, head.cy)
    return {"bias_x": foot.cx, "x1": resistor.box.x1}


# ---- MIM capacitors ----

def place_mim(drawing, name, x, y):
    drawing.place(name, x, y)
    return MimPlates(drawing.devices[name], x, y)


def plate_up(drawing, plates, x):
    """The top plate out over the upper MIM edge to a TopVia1 island at x. Returns the island's centre."""
    island_y = plates.mim.y1 + ISLAND
    drawing.rect(METAL[6], x - 1.5, plates.plate.y1 - 1.0, x + 1.5, island_y + 0.7)
    top_via(drawing, x, island_y)
    return x, island_y


def capacitors(drawing, x, slope, holdb_y, turn_y):
    """XCS at the foot of the core with its slope island under the assist's stack where it can be, and XCHB
    beside the island over XCS. XCHB's bottom plate rises to the holdb track and its top plate to the vdd
    track."""
    slope_x, slope_y = slope
    margin = -drawing.shape("xcs").box.x0
    xcs = place_mim(drawing, "xcs", x + margin, margin)
    island_x = min(max(slope_x, xcs.plate.x0 + 1.5), xcs.plate.x1 - 1.5)
    _, island_y = plate_up(drawing, xcs, island_x)

    # Metal5 may run along under the channel, where no drop reaches, if the stack is not over XCS.
    if island_x != slope_x:
        drawing.vwire(5, island_x, island_y, turn_y + 0.19, 0.38)
        drawing.hwire(5, min(island_x, slope_x) - 0.19, max(island_x, slope_x) + 0.19, turn_y, 0.38)
        drawing.vwire(5, slope_x, turn_y - 0.19, slope_y, 0.38)
    else:
        drawing.vwire(5, slope_x, island_y, slope_y, 0.38)

    # XCHB's top plate one TopMetal1 space from the island's
    small = MimPlates(drawing.devices["xchb"])
    xchb = place_mim(drawing, "xchb", island_x + 1.5 + 1.64 + 0.1 - small.plate.x0,
                     xcs.metal5.y1 + MIM_GAP - small.metal5.y0)
    vdd_x = xchb.plate.cx
    _, vdd_y = plate_up(drawing, xchb, vdd_x)
    drawing.drop("vdd", 5, vdd_x, vdd_y)
    holdb_x = xchb.metal5.x0 + 1.0
    drawing.vwire(5, holdb_x, xchb.metal5.y1 - 0.5, holdb_y, 0.38)
    drawing.via(4, 5, holdb_x, holdb_y)

    # XCS's bottom plate up to the vss track beside XCHB
    vss_x = xcs.metal5.x1 - 0.5
    if vss_x - 0.19 - xchb.metal5.x1 < MIM_GAP:
        raise LayoutError("XCS's vss drop comes too close to XCHB")
    drawing.drop("vss", 5, vss_x, xcs.metal5.y1 - 0.19)
    return {"holdb_x": holdb_x, "x1": xcs.metal5.x1}


def vss_rail(drawing, x0, x1, y):
    """The vss rail in Metal1 over a ptap every 10 um."""
    drawing.rect(METAL[1], x0, y, x1, y + 0.8)
    tap_x = x0 + 0.2
    while tap_x + 0.78 <= x1:
        drawing.place("ptap", tap_x, y + 0.01)
        tap_x += 10
    return y + 0.8


# pd sits beside ib on the left edge, where the macro's routes to the core's ports already arrive
TRACKS = [("vss", SUPPLY), ("pd", 0.4), ("ib", 0.4), ("nbias", 0.4), ("mirr", 0.4), ("gate", 0.4), ("vdd", SUPPLY)]
PORTS_ON_TRACKS = ("vss", "pd", "ib", "gate", "vdd")


def channel(drawing, y, terminals):
    """Metal4 tracks above the trim array.

    Drops from the rows come down on Metal5 and the trim pads come up on Metal3, so the two never
    meet whatever x the trim array puts its pads at.
    """
    track_y, gap = {}, 0.5
    level = y + 1.0
    for net, width in TRACKS:
        track_y[net] = (level + width / 2, width)
        level += width + gap
    for net, width in TRACKS:
        ty = track_y[net][0]
        xs = [x for name, x, _ in drawing.drops if name == net]
        if net in terminals:
            xs.append(terminals[net][0])
        if net in PORTS_ON_TRACKS:
            xs.append(0.0)
        if len(xs) < 2:
            raise LayoutError(f"{net} has one end only in the channel")
        drawing.hwire(4, min(xs) - 0.3 if min(xs) > 0 else 0.0, max(xs) + 0.3, ty, width)
        if net in PORTS_ON_TRACKS:
            drawing.pin(4, net, 0.0, ty - width / 2, 1.0, ty + width / 2)
        if net in terminals:
            tx, pad_y = terminals[net]
            drop = 1.0 if width > 1 else 0.38
            drawing.vwire(3, tx, pad_y, ty + 0.2, drop)
            for offset in ((-0.25, 0.25) if width > 1 else (0.0,)):
                drawing.via(3, 4, tx + offset, ty, pads=False)
    for net, x, src_y in drawing.drops:
        ty = track_y[net][0]
        drawing.vwire(5, x, ty - 0.19, src_y + 0.19, 0.38)
        drawing.via(4, 5, x, ty)
    xs = sorted(x for _, x, _ in drawing.drops)
    for a, b in zip(xs, xs[1:]):
        if b - a < 0.38 + 0.3:
            raise LayoutError(f"two Metal5 drops at x = {a:g} and {b:g} are too close")


# ---- trim array ----
TRIM_DEVICES = {
    "trim_leg": ("nmos", {"w": "2u", "l": "11u", "ng": "4"}),
    "trim_dummy": ("nmos", {"w": "0.5u", "l": "2u", "ng": "1"}),
    "trim_switch_pair": ("nmos", {"w": "1u", "l": "0.13u", "ng": "2"}),
    "trim_switch": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "trim_inverter_n": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "trim_inverter_p": ("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    "trim_code_tap": ("ptap1", {"w": "0.78u", "l": "0.78u"}),
    "trim_array_tap": ("ptap1", {"w": "97.63u", "l": "0.78u"}),
    "trim_well_tap": ("ntap1", {"w": "1u", "l": "1.2u"}),
}

TRIM_BITS = 5

# One leg is four 0.5/11 fingers in series in one diffusion, and a unit sink is three legs.
# Each row holds two legs between short dummies, drains facing the middle. Rows bottom first:
# d dummy, 0..4 bit, f fixed unit on mirr. Bits 1 to 4 are point-symmetric about the centre, and
# bit 0 and the fixed unit take the middle rows, each the other's mirror image.
TRIM_ARRAY = (
    "d34d", "d42d", "d34d", "d44d", "d43d", "d24d", "d43d", "d14d",
    "d43d", "d24d", "d43d", "d43d", "d24d", "d43d", "d44d", "d34d",
    "d42d", "d34d", "d41d", "d34d", "d42d", "d34d", "d1fd", "d0fd",
    "d0fd", "d01d", "d43d", "d24d", "d43d", "d14d", "d43d", "d24d",
    "d43d", "d44d", "d34d", "d42d", "d34d", "d34d", "d42d", "d34d",
    "d41d", "d34d", "d42d", "d34d", "d44d", "d43d", "d24d", "d43d",
)

# bus lines beside each leg column's drain strip, nearest first
TRIM_BUS_NETS = {1: "43210", 2: "4321f"}

TRIM_LEG_LENGTH = 45.82      # PCell active, four fingers of 11 um
TRIM_DUMMY_LENGTH = 2.68     # PCell active, l = 2 um
TRIM_FINGER_WIDTH = 0.5
TRIM_GAP_X = 0.21
TRIM_PITCH_Y = TRIM_FINGER_WIDTH + 0.21
TRIM_STRIP_LEFT = (0.07, 0.23)
TRIM_ARRAY_LEFT = 0.2
TRIM_BASE_TAP_Y = 7.05
TRIM_ARRAY_BASE = 8.28       # 0.45 um over the bottom tie's Activ
TRIM_LEG_CONTACTS = (5.84, 17.22, 28.60, 39.98)    # over each finger of a leg
TRIM_INNER_STRIPS = (11.53, 22.91, 34.29)          # centres of a leg's inner strips
TRIM_DUMMY_CONTACT = 1.34
TRIM_TAP_GAP = 0.17                                # gate strap to the tie's Activ

# code row heights above the bottom edge
TRIM_VSS_RAIL_Y = 0.20
TRIM_INVERTER_N_Y = 0.60
TRIM_INPUT_Y = 1.25
TRIM_INVERTER_P_Y = 1.60
TRIM_VDD_RAIL_Y = 2.60
TRIM_SWITCH_GATE_Y = 3.15
TRIM_SWITCH_Y = 3.50
TRIM_GATE_LINE_Y = 3.75
TRIM_MIRR_LINE_Y = 4.16

# Metal2 lines from the steering switches to the bus lines
TRIM_LINE_NETS = ("s0", "s1", "s2", "s3", "s4", "sf")
TRIM_LINE_BASE = 4.70
TRIM_LINE_PITCH = 0.41
TRIM_LINE_WIDTH = 0.2
TRIM_TRACK_WIDTH = 0.21      # Metal1 that takes a via along its length

# inverter origin x for t4..t0, then the always-on switch
TRIM_SLICE_X = {4: 44.0, 3: 46.5, 2: 49.0, 1: 57.5, 0: 60.0}
TRIM_FIXED_SWITCH_X = 62.5
TRIM_CODE_TAPS_X = (39.2, 66.0)
TRIM_WELL_TAPS_X = (42.0, 64.4)

# Metal3 from the top pads down: x, line width, pad width
TRIM_RISERS = {"vss": (39.6, 0.5, 1.0), "vdd": (41.2, 0.5, 1.0), "gate": (43.0, 0.3, 0.5),
               "mirr": (65.4, 0.3, 0.5)}
TRIM_NBIAS_PAD_X = 67.0


# Bare cuts land on 0.2 um lines at 0.41 um pitch, where even the core's small pads would
# come within 0.21 um of the next line.
def _trim_cut(drawing, level, x, y):
    half = VIA_SIZE / 2
    drawing.rect(VIA[level], x - half, y - half, x + half, y + half)


def _trim_line_y(net):
    return TRIM_LINE_BASE + TRIM_LINE_NETS.index(net) * TRIM_LINE_PITCH


def _trim_to_line(drawing, x, bottom, net):
    """Metal1 from a switch strip up to the Metal2 line of its net."""
    y = _trim_line_y(net)
    drawing.vwire(1, x, bottom, y + VIA_SIZE / 2 + 0.05, TRIM_TRACK_WIDTH)
    _trim_cut(drawing, 1, x, y)


def _trim_to_metal3(drawing, x, bottom, y):
    """Metal1 from a switch strip up to a Metal3 line at y."""
    drawing.vwire(1, x, bottom, y, TRIM_TRACK_WIDTH)
    drawing.via(1, 2, x, y)
    _trim_cut(drawing, 2, x, y)


def trim_code_row(drawing, x0, y0):
    """Code inverters and steering switches between the vss and vdd rails."""
    n_y = y0 + TRIM_INVERTER_N_Y
    p_y = y0 + TRIM_INVERTER_P_Y
    switch_y = y0 + TRIM_SWITCH_Y
    gate_pad_y = y0 + TRIM_SWITCH_GATE_Y
    input_y = y0 + TRIM_INPUT_Y
    vss_rail = (y0 + TRIM_VSS_RAIL_Y - 0.2, y0 + TRIM_VSS_RAIL_Y + 0.2)
    vdd_rail = (y0 + TRIM_VDD_RAIL_Y - 0.2, y0 + TRIM_VDD_RAIL_Y + 0.2)
    strips = {"s" + str(bit): [] for bit in range(TRIM_BITS)}
    strips.update({"sf": [], "gate": [], "mirr": []})

    # substrate ties and vss rail
    for x in TRIM_CODE_TAPS_X:
        drawing.place("trim_code_tap", x0 + x, y0 + 0.05)
    drawing.rect(METAL[1], x0 + TRIM_CODE_TAPS_X[0] + 0.07, vss_rail[0], x0 + TRIM_CODE_TAPS_X[1] + 0.71,
                 vss_rail[1])

    # n-well, well ties and vdd rail
    for x in TRIM_WELL_TAPS_X:
        drawing.place("trim_well_tap", x0 + x, p_y)
    drawing.rect(NWELL, x0 + TRIM_WELL_TAPS_X[0] - 0.24, p_y - 0.31, x0 + TRIM_WELL_TAPS_X[1] + 1.24,
                 vdd_rail[1] + 0.25)
    drawing.rect(METAL[1], x0 + TRIM_RISERS["vdd"][0] - 0.3, vdd_rail[0], x0 + TRIM_WELL_TAPS_X[1] + 0.92,
                 vdd_rail[1])

    for bit in range(TRIM_BITS):
        x = x0 + TRIM_SLICE_X[bit]
        t_line = x + 0.15
        tb_line = x + 0.66

        # inverter
        drawing.place("trim_inverter_n", x, n_y)
        drawing.place("trim_inverter_p", x, p_y)
        drawing.rect(POLY, x + 0.34, n_y + 0.47, x + 0.47, p_y - 0.17)
        drawing.poly_contact(x + 0.205, input_y)
        drawing.rect(METAL[1], x + 0.005, input_y - 0.16, x + 0.205, input_y + 0.16)
        drawing.rect(METAL[1], x + 0.07, vss_rail[1] - 0.05, x + 0.23, n_y + 0.05)
        drawing.rect(METAL[1], x + 0.07, p_y + 0.55, x + 0.23, vdd_rail[0] + 0.05)
        drawing.rect(METAL[1], x + 0.555, n_y + 0.25, x + 0.765, p_y + 0.05)
        _trim_cut(drawing, 1, t_line, input_y)
        _trim_cut(drawing, 1, tb_line, input_y)

        # steering pair: gate strip, s<bit>, mirr strip, each finger contacted on its own
        left = x - 0.255
        drawing.place("trim_switch_pair", left, switch_y)
        for finger, line in ((0.34, t_line), (0.85, tb_line)):
            drawing.rect(POLY, left + finger, gate_pad_y, left + finger + 0.13, switch_y - 0.17)
            drawing.poly_contact(line, gate_pad_y)
            _trim_cut(drawing, 1, line, gate_pad_y)
        strips["gate"].append(left + 0.15)
        strips[f"s{bit}"].append(left + 0.66)
        strips["mirr"].append(left + 1.17)

        # code pin and Metal2 up to both gates
        top = gate_pad_y + VIA_SIZE / 2 + 0.05
        drawing.vwire(2, t_line, y0, top, TRIM_LINE_WIDTH)
        drawing.vwire(2, tb_line, input_y - VIA_SIZE / 2 - 0.05, top, TRIM_LINE_WIDTH)
        drawing.pin(2, f"t{bit}", t_line - 0.1, y0, t_line + 0.1, y0 + 0.5)

    # always-on switch, gate on the vdd rail
    x = x0 + TRIM_FIXED_SWITCH_X
    drawing.place("trim_switch", x, switch_y)
    drawing.rect(POLY, x + 0.34, gate_pad_y, x + 0.47, switch_y - 0.17)
    drawing.poly_contact(x + 0.405, gate_pad_y)
    drawing.rect(METAL[1], x + 0.245, vdd_rail[1] - 0.05, x + 0.565, gate_pad_y)
    strips["mirr"].append(x + 0.15)
    strips["sf"].append(x + 0.66)

    # gate and mirr collected on Metal3 over the switches
    for net, y in (("gate", y0 + TRIM_GATE_LINE_Y), ("mirr", y0 + TRIM_MIRR_LINE_Y)):
        for strip in strips[net]:
            _trim_to_metal3(drawing, strip, switch_y, y)
        points = strips[net] + [x0 + TRIM_RISERS[net][0]]
        drawing.hwire(3, min(points) - 0.15, max(points) + 0.15, y, TRIM_LINE_WIDTH)
    for net in TRIM_LINE_NETS:
        for strip in strips[net]:
            _trim_to_line(drawing, strip, switch_y, net)

    # supplies up to Metal3
    drawing.via(1, 3, x0 + TRIM_RISERS["vdd"][0], y0 + TRIM_VDD_RAIL_Y)
    drawing.via(1, 3, x0 + TRIM_RISERS["vss"][0], y0 + TRIM_VSS_RAIL_Y)
    return {net: strips[net] for net in TRIM_LINE_NETS}


def trim_columns(x0):
    """Left edge and active length of the four columns: dummy, leg, leg, dummy."""
    lengths = (TRIM_DUMMY_LENGTH, TRIM_LEG_LENGTH, TRIM_LEG_LENGTH, TRIM_DUMMY_LENGTH)
    columns, x = [], x0 + TRIM_ARRAY_LEFT
    for length in lengths:
        columns.append((x, length))
        x += length + TRIM_GAP_X
    return columns


def _trim_strip_right(column):
    x, length = column
    return (x + length - 0.23, x + length - 0.07)


def _trim_strip_left(column):
    x, _ = column
    return (x + TRIM_STRIP_LEFT[0], x + TRIM_STRIP_LEFT[1])


def trim_units(drawing, x0, y0):
    """Unit legs between dummies, sources to vss columns, drains to bus lines."""
    base = y0 + TRIM_ARRAY_BASE
    columns = trim_columns(x0)
    bus_x = {}
    for column, nets in TRIM_BUS_NETS.items():
        for order, net in enumerate(nets):
            if column == 1:
                bus_x[column, "s" + net] = _trim_strip_right(columns[column])[0] - 0.45 - 0.5 * order
            else:
                bus_x[column, "s" + net] = _trim_strip_left(columns[column])[1] + 0.45 + 0.5 * order

    # The inner strips of a leg join nothing, so their Metal1 is widened to the 0.09 um2 of M1.d.
    for row in range(len(TRIM_ARRAY)):
        y = base + row * TRIM_PITCH_Y
        for column, (x, _) in enumerate(columns):
            if column not in TRIM_BUS_NETS:
                drawing.place("trim_dummy", x, y)
                continue
            drawing.place("trim_leg", x, y)
            for centre in TRIM_INNER_STRIPS:
                drawing.rect(METAL[1], x + centre - 0.1, y, x + centre + 0.1, y + TRIM_FINGER_WIDTH)
    top_active = base + (len(TRIM_ARRAY) - 1) * TRIM_PITCH_Y + TRIM_FINGER_WIDTH
    band = (top_active + 0.10, top_active + 0.46)
    rail = band[1] + TRIM_TAP_GAP + 0.09
    bottom_rail = y0 + TRIM_BASE_TAP_Y + 0.09

    # drains: Metal1 into the leg, then Via1 and Via2 onto the bus line
    reach = {}
    for row, pattern in enumerate(TRIM_ARRAY):
        y = base + row * TRIM_PITCH_Y + TRIM_FINGER_WIDTH / 2
        for column in TRIM_BUS_NETS:
            net = "s" + pattern[column]
            x = bus_x[column, net]
            end = VIA_SIZE / 2 + 0.05
            if column == 1:
                drawing.hwire(1, x - end, _trim_strip_right(columns[column])[1], y, TRIM_TRACK_WIDTH)
            else:
                drawing.hwire(1, _trim_strip_left(columns[column])[0], x + end, y, TRIM_TRACK_WIDTH)
            drawing.via(1, 2, x, y)
            drawing.via(2, 3, x, y, pads=False)
            reach[column, net] = y

    # bus lines down to the Metal2 line of their net
    for (column, net), top in reach.items():
        x = bus_x[column, net]
        line = _trim_line_y(net)
        drawing.vwire(3, x, line - VIA_SIZE / 2 - 0.05, top + VIA_SIZE / 2 + 0.05, TRIM_LINE_WIDTH)
        _trim_cut(drawing, 2, x, line)

    # vss columns on the dummies' outer strips and on the source junctions, from tie to tie
    vss_columns = [_trim_strip_left(columns[0]), _trim_strip_right(columns[3]),
                   (_trim_strip_right(columns[0])[0], _trim_strip_left(columns[1])[1]),
                   (_trim_strip_right(columns[2])[0], _trim_strip_left(columns[3])[1])]
    for left, right in vss_columns:
        drawing.rect(METAL[1], left, bottom_rail, right, rail + 0.1)

    # Gate straps over the top row. The dummies get their own strap on vss, because LVS drops a
    # dummy only when every terminal is on one net.
    strap_y = (band[0] + band[1]) / 2
    for first, last in ((0, 0), (1, 2), (3, 3)):
        right = columns[last][0] + columns[last][1]
        drawing.rect(POLY, columns[first][0] + 0.34, band[0], right - 0.34, band[1])
    contacts = []
    for column, (x, _) in enumerate(columns):
        if column in TRIM_BUS_NETS:
            contacts += [(x + offset, False) for offset in TRIM_LEG_CONTACTS]
        else:
            contacts.append((x + TRIM_DUMMY_CONTACT, True))
    for x, dummy in contacts:
        drawing.rect(CONT, x - CONT_SIZE / 2, strap_y - CONT_SIZE / 2, x + CONT_SIZE / 2, strap_y + CONT_SIZE / 2)
        drawing.rect(METAL[1], x - 0.16, strap_y - 0.16, x + 0.16, strap_y + 0.16)
        if dummy:
            drawing.rect(METAL[1], x - 0.16, strap_y, x + 0.16, rail + 0.1)
        else:
            _trim_cut(drawing, 1, x, strap_y)
    gates = [x for x, dummy in contacts if not dummy]
    drawing.hwire(2, min(gates) - 0.5, max(gates) + 0.5, strap_y, TRIM_LINE_WIDTH)
    return bus_x, band


def trim_bus_lines(drawing, strips, bus_x):
    """Metal2 lines that join each bit's bus lines to its steering pair."""
    reach = {net: list(points) for net, points in strips.items()}
    for (_, net), x in bus_x.items():
        reach[net].append(x)
    end = VIA_SIZE / 2 + 0.05
    for net, points in reach.items():
        drawing.hwire(2, min(points) - end, max(points) + end, _trim_line_y(net), TRIM_LINE_WIDTH)


def trim_ties(drawing, x0, y0, band):
    """Substrate ties under and over the array with their vss rails, and the Metal3 pads on the top edge."""
    columns = trim_columns(x0)
    left, right = columns[0][0], columns[-1][0] + columns[-1][1]
    tap_y = band[1] + TRIM_TAP_GAP
    for y in (y0 + TRIM_BASE_TAP_Y, tap_y):
        drawing.place("trim_array_tap", left, y)
        drawing.rect(METAL[1], left + 0.07, y + 0.09, right - 0.07, y + 0.69)
        drawing.via(1, 3, x0 + TRIM_RISERS["vss"][0], y + 0.39)
    top = tap_y + 0.81

    bottoms = {"vss": TRIM_VSS_RAIL_Y - 0.19, "vdd": TRIM_VDD_RAIL_Y - 0.19, "gate": TRIM_GATE_LINE_Y - 0.1,
               "mirr": TRIM_MIRR_LINE_Y - 0.1}
    terminals = {}
    for net, (x, width, pad) in TRIM_RISERS.items():
        x += x0
        height = 0.6 if pad >= 1 else 0.5
        drawing.rect(METAL[3], x - pad / 2, top - height, x + pad / 2, top)
        drawing.vwire(3, x, y0 + bottoms[net], top, width)
        terminals[net] = (x, round(top - height / 2, 3))

    # nbias pad down to the strap's Metal2 line
    x = x0 + TRIM_NBIAS_PAD_X
    strap_y = (band[0] + band[1]) / 2
    drawing.rect(METAL[3], x - 0.25, top - 0.5, x + 0.25, top)
    drawing.vwire(3, x, strap_y - VIA_SIZE / 2 - 0.05, top, 0.3)
    _trim_cut(drawing, 2, x, strap_y)
    terminals["nbias"] = (x, round(top - 0.25, 3))
    return top, terminals


def trim_block(drawing, x0, y0):
    """The whole of gigrail_trim with its lower-left corner at (x0, y0), and its pads on the top edge."""
    polygons = len(drawing.cell.polygons)
    references = len(drawing.cell.references)

    strips = trim_code_row(drawing, x0, y0)
    bus_x, band = trim_units(drawing, x0, y0)
    trim_bus_lines(drawing, strips, bus_x)
    top, terminals = trim_ties(drawing, x0, y0, band)

    boxes = [polygon.bounding_box() for polygon in drawing.cell.polygons[polygons:]]
    boxes += [reference.bounding_box() for reference in drawing.cell.references[references:]]
    x_min = min(box[0][0] for box in boxes)
    y_min = min(box[0][1] for box in boxes)
    x_max = max(box[1][0] for box in boxes)
    y_max = max(box[1][1] for box in boxes)
    if x_min < x0 - 1e-6 or y_min < y0 - 1e-6 or y_max > top + 1e-6:
        raise LayoutError(f"trim block drawn outside its box: {x_min}, {y_min}, {y_max}")
    return {"box": (x0, y0, round(x_max, 3), round(top, 3)), "terminals": terminals}


# ---- the core ----

def draw(work):
    specs = devices()
    clash = set(specs) & set(TRIM_DEVICES)
    if clash:
        raise LayoutError("the trim array reuses device names " + ", ".join(sorted(clash)))
    drawing = Drawing("gigrail_core", pcells({**specs, **TRIM_DEVICES}, work))

    # trim array at the bottom, channel above it
    trim = trim_block(drawing, 0.0, 0.0)
    trim_x1, trim_top = trim["box"][2], trim["box"][3]
    rail_y = trim_top + 1.5 + sum(width + 0.5 for _, width in TRACKS)
    rail_top = rail_y + 0.8
    y = rail_y + 2.6

    # pair, sense shunt and bias row
    pair = pair_row(drawing, 2.0, y)
    shunt = sense_shunt(drawing, pair["row"].activ.x1 + 1.0, y, rail_top, pair["taps"]["sense"][1])
    bias = bias_row(drawing, shunt["x1"] + 1.2, y, rail_top)

    # start clamp in one well, MKC in a well of its own beside it
    leg = replica_leg(drawing, bias["biasm"][0] + 0.9, y, rail_top)
    logic = release_logic(drawing, leg["x1"] + 0.8, y, rail_top)
    clamp = clamp_device(drawing, logic["x1"] + 1.0, y)
    groups = [leg, logic, clamp]
    pmos = [box for group in groups for box in group["pmos"]]
    well = Rect(min(box.x0 for box in pmos) - 0.31, y + WELL - 0.31, max(box.x1 for box in pmos) + 0.31,
                max(box.y1 for box in pmos) + 0.31)
    drawing.rect(NWELL, well.x0, well.y0, well.x1, well.y1)
    mkc_x = max(well.x1 + WELL_GAP + 0.31, max(group["x1"] for group in groups) + 1.0)
    timer = timer_capacitor(drawing, mkc_x, y, rail_top, y + HOLD_LINE)

    # power-down and slew assist in one well
    down = power_down(drawing, timer["x1"] + WELL_GAP + 0.31, y, rail_top, y + BIAS_LINE)
    assist = slew_assist(drawing, down["x1"] + 1.0, y, down["pdn_x"], down["vdd_x"], down["well"].x0)

    # bias, hold and vdd lines along the band
    lines = {"bias": [bias["bias_x"]] + leg["bias"] + logic["bias"] + down["bias"], "hold": [timer["hold_x"]],
             "vdd": []}
    for group in groups:
        for net, xs in group["points"].items():
            lines[net] += xs
    for net, xs in lines.items():
        line_y = y + {"bias": BIAS_LINE, "hold": HOLD_LINE, "vdd": VDD_LINE}[net]
        drawing.hwire(2, min(xs) - 0.15, max(xs) + 0.15, line_y)

    # mirror over the band, at least one NW.b1 space above MKC's well
    (_, _), (_, band_top) = drawing.cell.bounding_box()
    mirror = mirror_row(drawing, 2.0, max(band_top + 1.2, timer["well"].y1 + WELL_GAP + 0.31))

    # biasm from the bias row's strap to XBSN
    biasm_x, strap_y = bias["biasm"]
    drawing.vwire(3, biasm_x, y + BIASM_LINE, strap_y)
    drawing.via(2, 3, biasm_x, y + BIASM_LINE)
    drawing.hwire(2, biasm_x - 0.15, logic["biasm_x"] + 0.15, y + BIASM_LINE)

    # XRN beyond the mirror row's end, the bias line run on to its foot
    isolation = trim_isolation(drawing, max(mirror["rail"].x1, assist["x1"]) + 0.5, y)
    drawing.hwire(2, max(lines["bias"]) - 0.15, isolation["bias_x"] + 0.15, y + BIAS_LINE)

    # the MIMs right of the trim array, holdb from XSH over the band to XCHB
    slope_x, _ = assist["slope"]
    caps = capacitors(drawing, max(trim_x1 + 1.0, slope_x - 4.0), assist["slope"], y + HOLDB_TRACK,
                      trim_top + 0.5)
    holdb_x, holdb_y = shunt["holdb"]
    drawing.via(1, 4, holdb_x, holdb_y)
    drawing.vwire(4, holdb_x, holdb_y, y + HOLDB_TRACK)
    drawing.hwire(4, holdb_x - 0.15, caps["holdb_x"] + 0.15, y + HOLDB_TRACK)
    vss_rail(drawing, 0.5, max(trim_x1, mirror["x1"] + 1.0, isolation["x1"] + 1.0) - 0.5, rail_y)

    # tail line
    tail_y = pair["buses"]["tail"]
    for strip in bias["tail"]:
        strip_via(drawing, strip, tail_y)
    drawing.hwire(2, pair["x1"] - 0.2, bias["tail"][-1].x1, tail_y, 0.4)

    # pair to mirror
    for net, x in (("gate", pair["x0"] + 20.0), ("mirr", pair["x0"] + 7.0)):
        low_y, high_y = pair["buses"][net], mirror["buses"][net]
        drawing.via(2, 3, x, low_y)
        drawing.via(2, 3, x, high_y)
        drawing.vwire(3, x, low_y, high_y)

    # ref and sense to the left edge, sense on to XSH
    for net, (x, tap_y) in pair["taps"].items():
        end = shunt["sense_x"] if net == "sense" else x
        drawing.hwire(2, 0.0, end + 0.15, tap_y)
        drawing.pin(2, net, 0.0, tap_y - WIRE / 2, 0.6, tap_y + WIRE / 2)

    # drops to the channel
    drawing.drop("mirr", 2, pair["x0"] + 2.3, pair["buses"]["mirr"])
    drawing.drop("gate", 2, pair["x0"] + 24.0, pair["buses"]["gate"])
    drawing.drop("ib", 1, bias["ib"].cx, y + 4.0)
    drawing.drop("vss", 1, bias["x1"] + 1.0, rail_y + 0.4)
    drawing.drop("vdd", 1, mirror["rail"].x1 - 1.5, mirror["rail"].cy)
    channel(drawing, trim_top, trim["terminals"])
    return drawing


def main(argv=None):
    return script("gigrail_core", draw, GDS, argv)


if __name__ == "__main__":
    sys.exit(main())
