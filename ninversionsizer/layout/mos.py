"""Unit MOS cell: a kit PCell with its gate strap and via landings."""

from dataclasses import dataclass

import pya

from .draw import nm, shapes_of

STRAP_HEIGHT = 300
CONTACT = 160
POLY_END = 180
GATE_PAD_HALF = 280
VIA = 190
SOURCE_BAR = (-1150, -900)
DRAIN_PAD = (2300, 2590)
TIE_BAR = (-400, -200)
DRAIN_CLEARANCE = 300
POLY_ENCLOSURE = 70
METAL1_SPACE = 180


@dataclass
class UnitPorts:
    """Via landings in the unit's own coordinates."""
    drain: list
    gate: list
    source: tuple
    width: int
    height: int
    centre: int


def strips(layout, pcell):
    """Source and drain Metal1 strips of the PCell, left to right."""
    boxes = sorted((polygon.bbox() for polygon in shapes_of(layout, pcell, "Metal1").merged().each()),
                   key=lambda box: box.left)
    return boxes


def gates(layout, pcell):
    return sorted((polygon.bbox() for polygon in shapes_of(layout, pcell, "GatPoly").merged().each()),
                  key=lambda box: box.left)


def unit(canvas, name, kind, finger_width, length, fingers, dummy=False, odd_fingers=False):
    """Wrapper cell NAME holding one multi-finger device with its gate strap below the channel.

    An odd finger count ends on a drain, which only units drawn with odd_fingers may do.
    """
    if fingers % 2 and not odd_fingers:
        raise ValueError(f"{name}: the unit cell needs an even finger count, not {fingers}")
    layout = canvas.layout
    model = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[kind]
    pcell = canvas.pcell(model, {"w": f"{finger_width * fingers:.4g}u", "l": f"{length:.4g}u",
                                 "ng": fingers})
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))

    metal = strips(layout, pcell)
    poly = gates(layout, pcell)
    active_top = nm(finger_width)
    sources = metal[0::2]
    drains = metal[1::2]

    # gate strap under the channel; fingers of a narrow device end short of it and are extended
    strap_top = -POLY_END
    strap_bottom = strap_top - STRAP_HEIGHT
    for finger in poly:
        if finger.bottom > strap_top:
            canvas.box("GatPoly", finger.left, strap_top, finger.right, finger.bottom, cell)
    last_contact = drains[-1].center().x + CONTACT // 2 + POLY_ENCLOSURE
    canvas.box("GatPoly", poly[0].left, strap_bottom, max(poly[-1].right, last_contact), strap_top,
               cell)
    contact_y = (strap_bottom + strap_top) // 2
    gate_points = []
    for drain in drains:
        x = drain.center().x
        neighbours = [source for source in sources if source.right < x]
        pad_half = min(GATE_PAD_HALF, x - max(source.right for source in neighbours) - METAL1_SPACE)
        canvas.centred("Cont", x, contact_y, CONTACT, CONTACT, cell)
        canvas.box("Metal1", x - pad_half, strap_bottom + 20, x + pad_half, strap_top - 20, cell)
        if not dummy:
            landing(canvas, cell, x, contact_y)
        gate_points.append((x, contact_y))

    # sources joined below the strap
    for source in sources:
        canvas.box("Metal1", source.left, SOURCE_BAR[0], source.right, source.bottom, cell)
    source_x = sources[0].left + 50 + VIA // 2
    bar_right = max(sources[-1].right, source_x + VIA // 2 + 50)
    canvas.box("Metal1", sources[0].left, SOURCE_BAR[0], bar_right, SOURCE_BAR[1], cell)
    source_y = (SOURCE_BAR[0] + SOURCE_BAR[1]) // 2
    if not dummy:
        landing(canvas, cell, source_x, source_y)

    # drains joined above the channel, clear of the source strips
    pad_bottom = max(DRAIN_PAD[0], max(strip.top for strip in metal) + DRAIN_CLEARANCE)
    pad_top = pad_bottom + DRAIN_PAD[1] - DRAIN_PAD[0]
    drain_points = []
    for drain in drains:
        canvas.box("Metal1", drain.left, drain.top, drain.right, pad_top, cell)
        x = drain.center().x
        canvas.box("Metal1", x - VIA // 2 - 10, pad_bottom, x + VIA // 2 + 10, pad_top, cell)
        if not dummy:
            landing(canvas, cell, x, (pad_bottom + pad_top) // 2)
        drain_points.append((x, (pad_bottom + pad_top) // 2))
    if len(drains) > 1:
        canvas.box("Metal1", drains[0].left, pad_bottom, drains[-1].right, pad_top, cell)

    if dummy:
        tie(canvas, cell, sources[0], gate_points, strap_bottom, strap_top)

    width = metal[-1].right + metal[0].left
    centre = width // 2
    return cell, UnitPorts(drain_points, gate_points, (source_x, source_y), width, active_top, centre)


def landing(canvas, cell, x, y):
    canvas.centred("Via1", x, y, VIA, VIA, cell)
    canvas.centred("Metal2", x, y, VIA + 10, VIA + 100, cell)


def tie(canvas, cell, first_source, gate_points, strap_bottom, strap_top):
    """Dummy: drain, gate and source joined to a bar on the outer (left) side."""
    canvas.box("Metal1", TIE_BAR[0], SOURCE_BAR[0], TIE_BAR[1], DRAIN_PAD[1], cell)
    canvas.box("Metal1", TIE_BAR[0], SOURCE_BAR[0], first_source.left, SOURCE_BAR[1], cell)
    last_gate = gate_points[-1][0]
    canvas.box("Metal1", TIE_BAR[0], strap_bottom + 20, last_gate, strap_top - 20, cell)
    canvas.box("Metal1", TIE_BAR[0], DRAIN_PAD[0], gate_points[-1][0], DRAIN_PAD[1], cell)
