"""Resistor and capacitor cells, guard rings."""

import pya

from .draw import nm, shapes_of

TERMINAL_OFFSET = 280
LINK_HALF = 150
RING_CONTACT_PITCH = 400
CONTACT = 160
PSD_GROWTH = 100
TAP_HALF = 400
WELL_ENCLOSURE = 400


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


def resistor_row(canvas, names, width, length, lefts, bottom, cell=None):
    """Series rppd segments NAMES at the left edges given, bodies up from bottom, in chain order.

    Neighbours are joined on Metal1, the first two over the top; returns the free terminals of
    the first and the last segment.
    """
    ends = []
    for name, left in zip(names, lefts):
        segment, terminals = rppd_cell(canvas, name, width, length)
        canvas.place(segment, left, bottom, parent=cell)
        ends.append([(left + x, bottom + y) for x, y in terminals])
    for index in range(len(ends) - 1):
        end = 1 - index % 2
        (x1, y), (x2, _) = ends[index][end], ends[index + 1][end]
        canvas.box("Metal1", x1, y - LINK_HALF, x2, y + LINK_HALF, cell)
    return ends[0][0], ends[-1][len(ends) % 2]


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


def guard_ring(canvas, x1, y1, x2, y2, width, cell=None, well=False):
    """Closed tap ring of diffusion, contacts and Metal1 around the inner box.

    A ptap ring, or with well an ntap ring in one n-well that covers the ring and all inside it.
    """
    for left, bottom, right, top in ring_sides(x1, y1, x2, y2, width):
        canvas.box("Activ", left, bottom, right, top, cell)
        canvas.box("Metal1", left, bottom, right, top, cell)
        if not well:
            canvas.box("pSD", left - PSD_GROWTH, bottom - PSD_GROWTH, right + PSD_GROWTH,
                       top + PSD_GROWTH, cell)
    if well:
        outer = width + WELL_ENCLOSURE
        canvas.box("NWell", x1 - outer, y1 - outer, x2 + outer, y2 + outer, cell)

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
