# Mixer layout; run as klayout -zz -r ninversionsizer/layout/mixer.py -rd description=... -rd gds=...
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import pya  # noqa: E402

from ninversionsizer.devices import Block  # noqa: E402
from ninversionsizer.layout import mos, passive  # noqa: E402
from ninversionsizer.layout.draw import Canvas, nm  # noqa: E402
from ninversionsizer.mixer import REPLICAS, SWITCHES  # noqa: E402

# Floorplan, nm; the block is symmetric about x = 0
PITCH = 2400
ROW_A = 4500
MIDDLE_OFFSET = 1600
OUTER_OFFSET = 3000
TRACK_PITCH = 600
TRACK_WIDTH = 300
STUB_WIDTH = 200
VIA_END = 145
# Track order from each row outwards. Row B takes the IF and gate tracks in the reverse order,
# so that the mirror about y = 0, which swaps IFP with IFN and GP with GN, keeps each LO net.
MIDDLE_NETS = (["LOP", "LON", "IBIAS", "GP", "GN"], ["LOP", "LON", "IBIAS", "GN", "GP"])
OUTER_NETS = (["IFP", "IFN", "IBIAS"], ["IFN", "IFP", "IBIAS"])
RING_WIDTH = 600
RING_MARGIN = 1600
RISER = 13800
RISER_WIDTH = 400
# Each LO net rises at both +x and -x, so that the mirror which swaps IFP and IFN maps each LO
# net onto itself and the LO couples equally into both IF routes.
LO_RISERS = {"LOP": 800, "LON": 1600}
LO_PIN_SIDE = {"LOP": -1, "LON": 1}
GATE_JOIN = 16000
JOIN_WIDTH = 300
LOADS_BOTTOM = 13000
LOAD_PITCH = 2000
BIAS_BOTTOM = -2000
BIAS_FIRST = 17200
BIAS_PITCH = 1600
CAP_GAP = 2200
CAP_PLATE_TM_Y = 5000
DECOUPLING_GAP = 2900
LANDING_DROP = 1600
PLATE_OVERLAP = 1000

SWAP = {"MA1": "MA2", "MA2": "MA1", "MB1": "MB2", "MB2": "MB1", "MR1": "MR2", "MR2": "MR1"}


def quad_rows(block):
    """Slot names of rows A and B, dummies at both ends; row B is row A with P and N swapped."""
    units = {name: len([d for d in block.group("quad") if d.name.rsplit("_", 1)[0] == name])
             for name in list(SWITCHES) + list(REPLICAS)}
    per_switch = units["MA1"]
    if per_switch % 4 or any(units[name] != per_switch for name in SWITCHES):
        raise ValueError(f"the quad pattern needs the same multiple of 4 units per switch, not {units}")
    if units["MR1"] != units["MR2"]:
        raise ValueError("the replica needs as many units on LOP as on LON")
    left = ["MA1", "MB2", "MB1", "MA2"] * (per_switch // 4)
    right = [SWAP[name] for name in reversed(left)]
    row_a = left + ["MR1"] * units["MR1"] + right
    row_b = [SWAP[name] for name in row_a]
    numbered = {name: 0 for name in units}
    rows = []
    for row in (row_a, row_b):
        named = []
        for name in row:
            numbered[name] += 1
            named.append(f"{name}_{numbered[name]}")
        rows.append(named)
    return rows


class Mixer:
    def __init__(self, block):
        self.block = block
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(block.name)
        self.canvas = Canvas(self.layout, self.top)
        self.tracks = {}

    # quad
    def middle_track_y(self, net, row):
        offset = ROW_A - MIDDLE_OFFSET - TRACK_PITCH * MIDDLE_NETS[row].index(net)
        return offset if row == 0 else -offset

    def outer_track_y(self, net, row):
        offset = ROW_A + OUTER_OFFSET + TRACK_PITCH * OUTER_NETS[row].index(net)
        return offset if row == 0 else -offset

    def reach(self, key, x):
        low, high = self.tracks.get(key, (x, x))
        self.tracks[key] = (min(low, x), max(high, x))

    def stub(self, x, y_from, y_to):
        direction = 1 if y_to > y_from else -1
        self.canvas.box("Metal2", x - STUB_WIDTH // 2, y_from, x + STUB_WIDTH // 2,
                        y_to + direction * VIA_END)
        self.canvas.centred("Via2", x, y_to, 190, 190)

    def quad(self):
        canvas = self.canvas
        rows = quad_rows(self.block)
        sample = self.block.device(rows[0][0])
        slots = len(rows[0]) + 2
        middle = (slots - 1) / 2
        cells = {}
        for row_index, row in enumerate(rows):
            names = [f"DUMMY_quad_{row_index + 1}_left"] + row + [f"DUMMY_quad_{row_index + 1}_right"]
            for slot, name in enumerate(names):
                dummy = name.startswith("DUMMY")
                device = sample if dummy else self.block.device(name)
                cell, ports = mos.unit(canvas, name, device.kind, device.finger_width, device.length,
                                       device.fingers, dummy=dummy)
                cells[name] = ports
                centre_x = round((slot - middle) * PITCH)
                flip_x = slot > middle
                x = centre_x + ports.centre if flip_x else centre_x - ports.centre
                y = ROW_A if row_index == 0 else -ROW_A
                transform = canvas.place(cell, x, y, mirror_x=flip_x, mirror_y=row_index == 1)
                if dummy:
                    self.tie_dummy(transform, row_index)
                    continue
                self.connect_unit(device, ports, transform, row_index)
        self.ring_extent = self.quad_ring(slots)

    def connect_unit(self, device, ports, transform, row):
        for port, net, channel in ((ports.gate, device.gate, "middle"),
                                   ([ports.source], device.source, "middle"),
                                   (ports.drain, device.drain, "outer")):
            for point in port:
                placed = transform * pya.Point(*point)
                track = (self.middle_track_y(net, row) if channel == "middle"
                         else self.outer_track_y(net, row))
                self.stub(placed.x, placed.y, track)
                self.reach((channel, net, row), placed.x)

    def tie_dummy(self, transform, row):
        bar = transform * pya.Box(mos.TIE_BAR[0], 800, mos.TIE_BAR[1], 1100)
        ring_x = self.ring_inner_x()
        if bar.center().x < 0:
            self.canvas.box("Metal1", -ring_x, bar.bottom, bar.right, bar.top)
        else:
            self.canvas.box("Metal1", bar.left, bar.bottom, ring_x, bar.top)

    def ring_inner_x(self):
        return RISER + RISER_WIDTH // 2 + 600

    def quad_ring(self, slots):
        inner_x = self.ring_inner_x()
        inner_y = ROW_A + OUTER_OFFSET + TRACK_PITCH * (len(OUTER_NETS[0]) - 1) + 800
        passive.guard_ring(self.canvas, -inner_x, -inner_y, inner_x, inner_y, RING_WIDTH)
        return (inner_x + RING_WIDTH, inner_y + RING_WIDTH)

    def quad_tracks(self):
        canvas = self.canvas
        outer_x, outer_y = self.ring_extent

        # joins between the two halves of the middle channel
        for net, offset in LO_RISERS.items():
            for x in (-offset, offset):
                for row in (0, 1):
                    self.reach(("middle", net, row), x)
        for row in (0, 1):
            self.reach(("middle", "IBIAS", row), 0)
        for net, x in (("GP", -GATE_JOIN), ("GN", GATE_JOIN)):
            for row in (0, 1):
                self.reach(("middle", net, row), x)
        self.reach(("middle", "GP", 0), -BIAS_FIRST)
        self.reach(("middle", "GN", 0), BIAS_FIRST)
        for row in (0, 1):
            self.reach(("outer", "IFP", row), -RISER)
            self.reach(("outer", "IFN", row), RISER)
            self.reach(("outer", "IBIAS", row), 0)

        # A full-width IBIAS track in both rows shields the gate tracks from the LO tracks.
        for row in (0, 1):
            self.reach(("middle", "IBIAS", row), -(BIAS_FIRST + BIAS_PITCH))
            self.reach(("middle", "IBIAS", row), BIAS_FIRST + BIAS_PITCH)

        for (channel, net, row), (low, high) in self.tracks.items():
            y = self.middle_track_y(net, row) if channel == "middle" else self.outer_track_y(net, row)
            canvas.box("Metal3", low - 300, y - TRACK_WIDTH // 2, high + 300, y + TRACK_WIDTH // 2)

        # Metal4 joins and risers
        bottom = self.outer_track_y("IBIAS", 1)
        self.vertical("Metal4", 0, self.outer_track_y("IBIAS", 0), bottom - 3000, JOIN_WIDTH)
        for y in (self.outer_track_y("IBIAS", 0), self.middle_track_y("IBIAS", 0),
                  self.middle_track_y("IBIAS", 1), bottom):
            canvas.via(0, y, "Metal3", "Metal4")
        for net, offset in LO_RISERS.items():
            for x in (-offset, offset):
                self.vertical("Metal4", x, self.middle_track_y(net, 0), self.pin_bottom, JOIN_WIDTH)
                for row in (0, 1):
                    canvas.via(x, self.middle_track_y(net, row), "Metal3", "Metal4")
            x = LO_PIN_SIDE[net] * offset
            canvas.pin("Metal4", net, x - JOIN_WIDTH // 2, self.pin_bottom,
                       x + JOIN_WIDTH // 2, self.pin_bottom + 1000)
        for net, x in (("GP", -GATE_JOIN), ("GN", GATE_JOIN)):
            self.vertical("Metal4", x, self.middle_track_y(net, 1), CAP_PLATE_TM_Y, JOIN_WIDTH)
            for row in (0, 1):
                canvas.via(x, self.middle_track_y(net, row), "Metal3", "Metal4")
        for net, x in (("IFP", -RISER), ("IFN", RISER)):
            self.vertical("Metal4", x, self.outer_track_y(net, 1), self.pin_top, RISER_WIDTH)
            for row in (0, 1):
                canvas.via(x, self.outer_track_y(net, row), "Metal3", "Metal4")
            canvas.pin("Metal4", net, x - RISER_WIDTH // 2, self.pin_top - 1000,
                       x + RISER_WIDTH // 2, self.pin_top)

    def vertical(self, metal, x, y1, y2, width):
        self.canvas.box(metal, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))

    # loads
    def loads(self):
        canvas = self.canvas
        order = ["DUMMY_loads_left", "RLP_2", "RLN_1", "RLP_1", "RLN_2", "DUMMY_loads_right"]
        load = self.block.device("RLP")
        terminals = {}
        for index, name in enumerate(order):
            cell, (bottom, top) = passive.rppd_cell(canvas, name, load.width, load.length)
            centre_x = (index - 2.5) * LOAD_PITCH
            x = round(centre_x) - bottom[0]
            canvas.place(cell, x, LOADS_BOTTOM)
            terminals[name] = ((x + bottom[0], LOADS_BOTTOM + bottom[1]),
                               (x + top[0], LOADS_BOTTOM + top[1]))
        low_y = terminals["RLP_1"][0][1]
        high_y = terminals["RLP_1"][1][1]

        # supply between the inner segments
        vdd_left = terminals["RLN_1"][0][0]
        vdd_right = terminals["RLP_1"][0][0]
        canvas.box("Metal1", vdd_left, low_y - 150, vdd_right, low_y + 150)
        canvas.via(0, low_y, "Metal1", "Metal4")
        self.vertical("Metal4", 0, low_y, self.pin_top, JOIN_WIDTH)
        canvas.pin("Metal4", "VDD", -JOIN_WIDTH // 2, self.pin_top - 1000, JOIN_WIDTH // 2,
                   self.pin_top)

        # series links over the top
        left, right = terminals["RLP_2"][1][0], terminals["RLP_1"][1][0]
        link_y = high_y + 1000
        for x in (left, right):
            canvas.via(x, high_y, "Metal1", "Metal2")
            self.vertical("Metal2", x, high_y, link_y, STUB_WIDTH)
        canvas.box("Metal2", left - STUB_WIDTH // 2, link_y - STUB_WIDTH // 2,
                   right + STUB_WIDTH // 2, link_y + STUB_WIDTH // 2)
        left, right = terminals["RLN_1"][1][0], terminals["RLN_2"][1][0]
        for x in (left, right):
            canvas.via(x, high_y, "Metal1", "Metal3")
        canvas.box("Metal3", left, high_y - 150, right, high_y + 150)

        # IF routes, mirror images
        for net, name, riser in (("IFP", "RLP_2", -RISER), ("IFN", "RLN_2", RISER)):
            x, y = terminals[name][0]
            canvas.via(x, y, "Metal1", "Metal4")
            canvas.box("Metal4", min(x, riser), y - 200, max(x, riser), y + 200)

        # dummy segments to the ring
        ring_top = self.ring_extent[1]
        for name, side in (("DUMMY_loads_left", -1), ("DUMMY_loads_right", 1)):
            (x, y_low), (_, y_high) = terminals[name]
            bar = x + side * 600
            canvas.box("Metal1", min(x, bar) - 150, y_low - 150, max(x, bar) + 150, y_low + 150)
            canvas.box("Metal1", min(x, bar) - 150, y_high - 150, max(x, bar) + 150, y_high + 150)
            self.vertical("Metal1", bar, ring_top - 300, y_high + 150, 300)

    # gate bias
    def gate_bias(self):
        canvas = self.canvas
        resistor = self.block.device("RBP")
        for side, prefix, gate in ((-1, "RBP", "GP"), (1, "RBN", "GN")):
            ends = []
            for index in (1, 2):
                name = f"{prefix}_{index}"
                cell, (bottom, top) = passive.rppd_cell(canvas, name, resistor.width, resistor.length)
                distance = BIAS_FIRST + (2 - index) * BIAS_PITCH
                centre_x = side * distance
                x = centre_x - bottom[0]
                canvas.place(cell, x, BIAS_BOTTOM)
                ends.append(((centre_x, BIAS_BOTTOM + bottom[1]), (centre_x, BIAS_BOTTOM + top[1])))
            (bias_low, bias_high), (gate_low, gate_high) = ends
            canvas.box("Metal1", min(bias_high[0], gate_high[0]), bias_high[1] - 150,
                       max(bias_high[0], gate_high[0]), bias_high[1] + 150)
            for (x, y), net in ((bias_low, "IBIAS"), (gate_low, gate)):
                track = self.middle_track_y(net, 0)
                canvas.via(x, y, "Metal1", "Metal2")
                self.stub(x, y, track)

    # coupling and decoupling
    def coupling(self):
        canvas = self.canvas
        cap = self.block.device("CCP")
        width, height = nm(cap.width), nm(cap.length)
        inner = BIAS_FIRST + BIAS_PITCH + CAP_GAP
        for side, name, rf, gate in ((-1, "CCP", "RFP", "GP"), (1, "CCN", "RFN", "GN")):
            cell, plate = passive.cmim_cell(canvas, name, cap.width, cap.length)
            x = -inner - width if side < 0 else inner
            canvas.place(cell, x, -height // 2)
            join = side * GATE_JOIN
            reach = inner + plate.left + PLATE_OVERLAP
            canvas.box("TopMetal1", side * reach, CAP_PLATE_TM_Y - 820, join - side * 820,
                       CAP_PLATE_TM_Y + 820)
            canvas.via(join, CAP_PLATE_TM_Y, "Metal4", "TopMetal1")
            outer = side * (inner + width + 600)
            canvas.pin("Metal5", rf, outer, -1000, outer - side * 1000, 1000)
        self.cap_extent = inner + width + 600

    def decoupling(self):
        canvas = self.canvas
        cap = self.block.device("CD")
        width, height = nm(cap.width), nm(cap.length)
        top = -(self.ring_extent[1] + DECOUPLING_GAP)
        cell, plate = passive.cmim_cell(canvas, "CD", cap.width, cap.length)
        canvas.place(cell, -width // 2, top - height)

        # bias node onto the top plate
        landing = -(self.ring_extent[1] + LANDING_DROP)
        canvas.via(0, landing, "Metal4", "TopMetal1")
        plate_top = top - height + plate.top
        canvas.box("TopMetal1", -820, plate_top - PLATE_OVERLAP, 820, landing + 820)

        # supply plate to the ring
        tab_x = -width // 4
        canvas.box("Metal5", tab_x - 500, top, tab_x + 500, landing + 400)
        canvas.via(tab_x, landing, "Metal1", "Metal5")
        canvas.box("Metal1", tab_x - 155, landing - 155, tab_x + 155, -self.ring_extent[1] + 300)

        # pins on the plates
        plate_bottom = top - height
        canvas.pin("TopMetal1", "IBIAS", -1000, plate_bottom + 500, 1000, plate_bottom + 1500)
        canvas.pin("Metal5", "VSS", -width // 2 + 1000, plate_bottom - 600, -width // 2 + 3000,
                   plate_bottom)
        self.pin_bottom = plate_bottom - 600

    def draw(self):
        self.pin_top = LOADS_BOTTOM + nm(self.block.device("RLP").length) + 3000
        cap = self.block.device("CD")
        self.pin_bottom = -(ROW_A + OUTER_OFFSET + TRACK_PITCH * 2 + 800 + RING_WIDTH
                            + DECOUPLING_GAP + nm(cap.length) + 600)
        self.quad()
        self.quad_tracks()
        self.loads()
        self.gate_bias()
        self.coupling()
        self.decoupling()

    def write(self, path):
        box = self.top.bbox()
        self.top.transform(pya.Trans(-box.left, -box.bottom))
        self.layout.write(str(path))


def main(description_path, gds_path):
    block = Block.from_json(Path(description_path).read_text())
    mixer = Mixer(block)
    mixer.draw()
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    mixer.write(gds_path)


main(description, gds)  # noqa: F821 (set by klayout -rd)
