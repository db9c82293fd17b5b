"""Resistor and capacitor cells, guard rings."""

import pya

from .draw import nm, shapes_of

TERMINAL_OFFSET = 280
RING_CONTACT_PITCH = 400
CONTACT = 160
PSD_GROWTH = 100
TAP_HALF = 400


def rppd_cell(canvas, name, width, length):
    """Wrapper NAME around one rppd segment; the body runs up from y = 0."""
    pcell = canvas.pcell("rppd", {"w": f"{width:.4g}u", "l": f"{length:.4g}u"})
    cell = canvas.layout.create_cell(name)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    body_width = nm(width)
    body_length = nm(length)
    centre = body_width // 2
    terminals = ((centre, -TERMINAL_OFFSET), (centre, body_length + TERMINAL_OFFSET))
    return cell, terminals


def cmim_cell(canvas, name, width, length):
    """Wrapper NAME around one cap_cmim, with the TopMetal1 box of its top plate.

    The MIM spans (0, 0) to (width, length); the PCell draws the top plate's TopMetal1 inset
    from the MIM edge.
    """
    pcell = canvas.pcell("cmim", {"w": f"{width:.4g}u", "l": f"{length:.4g}u"})
    cell = canvas.layout.create_cell(name)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    return cell, shapes_of(canvas.layout, pcell, "TopMetal1").bbox()


def ring_sides(x1, y1, x2, y2, width):
    """Bottom, top, left and right sides of a ring whose inner edge is (x1, y1, x2, y2)."""
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def guard_ring(canvas, x1, y1, x2, y2, width, cell=None):
    """Closed ptap ring of diffusion, contacts and Metal1 around the inner box."""
    for left, bottom, right, top in ring_sides(x1, y1, x2, y2, width):
        canvas.box("Activ", left, bottom, right, top, cell)
        canvas.box("Metal1", left, bottom, right, top, cell)
        canvas.box("pSD", left - PSD_GROWTH, bottom - PSD_GROWTH, right + PSD_GROWTH,
                   top + PSD_GROWTH, cell)

    # contacts along the centre line
    half = width // 2
    for x in range(x1 - half, x2 + half + 1, RING_CONTACT_PITCH):
        for y in (y1 - half, y2 + half):
            canvas.centred("Cont", x, y, CONTACT, CONTACT, cell)
    first = y1 - half + RING_CONTACT_PITCH
    for y in range(first, y2 + half - RING_CONTACT_PITCH + 1, RING_CONTACT_PITCH):
        for x in (x1 - half, x2 + half):
            canvas.centred("Cont", x, y, CONTACT, CONTACT, cell)


def tap(canvas, x, y, cell=None):
    """Single substrate contact centred on (x, y)."""
    canvas.centred("Activ", x, y, 2 * TAP_HALF, 2 * TAP_HALF, cell)
    canvas.centred("Metal1", x, y, 2 * TAP_HALF, 2 * TAP_HALF, cell)
    canvas.centred("pSD", x, y, 2 * (TAP_HALF + PSD_GROWTH), 2 * (TAP_HALF + PSD_GROWTH), cell)
    canvas.centred("Cont", x, y, CONTACT, CONTACT, cell)
