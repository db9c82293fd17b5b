"""Drawing primitives on SG13G2 for the KLayout scripts."""

import pya

from ..layers import LAYERS, METALS, PIN_DATATYPE, VIAS

GRID = 5

# Via pads that meet enclosure and minimum area
VIA_SIZE = {"Via1": 190, "Via2": 190, "Via3": 190, "Via4": 190, "TopVia1": 420}
PAD = {"Metal1": 310, "Metal2": 380, "Metal3": 380, "Metal4": 380, "Metal5": 380,
       "TopMetal1": 1640}
TOP_VIA_LANDING = 620

# Metal2 stub from a via landing to a Metal3 track
STUB_WIDTH = 200
STUB_END = 145


def nm(value_um):
    value = int(round(value_um * 1000))
    if value % GRID:
        raise ValueError(f"{value_um} um is off the {GRID} nm grid")
    return value


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2, cell=None):
        target = cell or self.cell
        box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        for value in (box.left, box.bottom, box.right, box.top):
            if value % GRID:
                raise ValueError(f"{name} box {box} is off the {GRID} nm grid")
        target.shapes(self.layer(name)).insert(box)
        return box

    def centred(self, name, x, y, width, height, cell=None):
        return self.box(name, x - width // 2, y - height // 2,
                        x - width // 2 + width, y - height // 2 + height, cell)

    def pin(self, metal, net, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        layer = self.layer(metal, PIN_DATATYPE)
        self.cell.shapes(layer).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        centre = pya.Trans((x1 + x2) // 2 // GRID * GRID, (y1 + y2) // 2 // GRID * GRID)
        self.cell.shapes(layer).insert(pya.Text(net, centre))

    def via(self, x, y, bottom, top, cell=None):
        """Stacked vias at (x, y) from metal bottom up to metal top, with landing pads."""
        low = METALS.index(bottom)
        high = METALS.index(top)
        for level in range(low, high):
            via = VIAS[level]
            size = VIA_SIZE[via]
            self.centred(via, x, y, size, size, cell)
            for metal in (METALS[level], METALS[level + 1]):
                pad = PAD[metal]
                if via == "TopVia1" and metal == "Metal5":
                    pad = TOP_VIA_LANDING
                self.centred(metal, x, y, pad, pad, cell)

    def wire(self, metal, x1, y1, x2, y2, width, cell=None):
        """Straight wire between two points on one axis, square ends at the points."""
        half = width // 2
        if x1 == x2:
            return self.box(metal, x1 - half, min(y1, y2) - half, x1 - half + width,
                            max(y1, y2) + half, cell)
        if y1 == y2:
            return self.box(metal, min(x1, x2) - half, y1 - half, max(x1, x2) + half,
                            y1 - half + width, cell)
        raise ValueError("a wire runs along one axis")

    def vertical(self, metal, x, y1, y2, width, cell=None):
        return self.box(metal, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2), cell)

    def horizontal(self, metal, x1, x2, y, width, cell=None):
        """Wire along x whose ends reach half its width past both points."""
        return self.box(metal, min(x1, x2) - width // 2, y - width // 2, max(x1, x2) + width // 2,
                        y + width // 2, cell)

    def stub(self, x, y_from, y_to, cell=None):
        """Metal2 from a landing at y_from to a Via2 at y_to."""
        direction = 1 if y_to > y_from else -1
        self.box("Metal2", x - STUB_WIDTH // 2, y_from, x + STUB_WIDTH // 2,
                 y_to + direction * STUB_END, cell)
        self.centred("Via2", x, y_to, VIA_SIZE["Via2"], VIA_SIZE["Via2"], cell)

    def pcell(self, name, parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"the SG13_dev library has no PCell {name}")
        return cell

    def place(self, child, x, y, mirror_x=False, mirror_y=False, rotate=0, parent=None):
        if mirror_x and mirror_y:
            rotation, mirror = 2, False
        elif mirror_y:
            rotation, mirror = 0, True
        elif mirror_x:
            rotation, mirror = 2, True
        else:
            rotation, mirror = rotate, False
        transform = pya.Trans(rotation, mirror, x, y)
        (parent or self.cell).insert(pya.CellInstArray(child.cell_index(), transform))
        return transform


def shapes_of(layout, cell, name, recursive=True):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return pya.Region()
    if recursive:
        return pya.Region(cell.begin_shapes_rec(index))
    return pya.Region(cell.shapes(index))
