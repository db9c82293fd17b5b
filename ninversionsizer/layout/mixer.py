# Mixer layout; run as klayout -zz -r ninversionsizer/layout/mixer.py -rd description=... -rd gds=...
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import pya  # noqa: E402

from ninversionsizer.devices import Block  # noqa: E402
from ninversionsizer.layout import mos, passive  # noqa: E402
from ninversionsizer.layout.arrange import load_segments, quad_rows  # noqa: E402
from ninversionsizer.layout.draw import GRID, Canvas, nm  # noqa: E402

# Floorplan, nm; the block is symmetric about x = 0
UNIT_GAP = 640
ROW_A = 6700
OUTER_OFFSET = 3000
TRACK_PITCH = 600
TRACK_WIDTH = 300
STUB_WIDTH = 200
VIA_END = 145
# Middle channel, distance of each track below its row. Row B takes the IF and gate tracks in
# the reverse order, so that the mirror about y = 0, which swaps IFP with IFN and GP with GN,
# keeps each LO net.
# The LO tracks are drawn at the metal's minimum width with a wide space to every neighbour,
# because the LO drive is paid on each femtofarad of them, and LOP against LON twice over.
MIDDLE_TRACKS = ({"LOP": 1600, "LON": 3600, "IBIAS": 5000, "GP": 5600, "GN": 6200},
                 {"LOP": 1600, "LON": 3600, "IBIAS": 5000, "GN": 5600, "GP": 6200})
LO_WIDTH = 200
OUTER_NETS = (["IFP", "IFN", "IBIAS"], ["IFN", "IFP", "IBIAS"])
RING_WIDTH = 600
RISER_CLEARANCE = 920
RISER_WIDTH = 400
RING_GAP = 600
# Each LO net rises at both +x and -x, so that the mirror which swaps IFP and IFN maps each LO
# net onto itself and the LO couples equally into both IF routes. The risers stand well clear
# of the IBIAS riser on the axis and of each other.
LO_RISERS = {"LOP": 2700, "LON": 6600}
LO_PIN_SIDE = {"LOP": -1, "LON": 1}
GATE_JOIN_GAP = 800
JOIN_WIDTH = 300
BIAS_BOTTOM = -2000
BIAS_GAP = 1200
BIAS_SPACE = 1100
BIAS_HEADROOM = 1000
CAP_GAP = 1950
CAP_PLATE_TM_Y = 5000
TM_HALF = 820
PLATE_INSET = 220
PLATE_GROWTH = 600
DECOUPLING_GAP = 2900
LANDING_DROP = 1600
PLATE_OVERLAP = 1000
SIDE_PIN = 1000

# Above the ring: the IF turn, the IF capacitor and the loads
TURN_GAP = 1000
CROSS_RISER = 800
TAB_GAP = 1000
IF_CAP_BOTTOM = 1800
IF_CAP_GAP = 3000
IF_CAP_CLEARANCE = 2000
LOAD_GAP = 1500
LOAD_CLEARANCE = 1500
LOAD_DROP = 2800
TERMINAL = 280
LINK_LEVEL = {"RLP": 1000, "RLN": 1800}
TIE_OFFSET = 600
TAP_DROP = 1500
PIN_RISE = 1000
PIN_LENGTH = 1000


def snap(value):
    return int(value) // GRID * GRID


def even(value):
    """Rounded up to twice the grid, so that half of it stays on the grid."""
    return -(-int(value) // (2 * GRID)) * 2 * GRID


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
        offset = ROW_A - MIDDLE_TRACKS[row][net]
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

        # unit cells first, for the pitch
        cells = {}
        for row_index, row in enumerate(rows):
            for name in [f"DUMMY_quad_{row_index + 1}_left"] + row + [f"DUMMY_quad_{row_index + 1}_right"]:
                dummy = name.startswith("DUMMY")
                device = sample if dummy else self.block.device(name)
                cells[name] = mos.unit(canvas, name, device.kind, device.finger_width, device.length,
                                       device.fingers, dummy=dummy)
        widths = [ports.width for _, ports in cells.values()]
        pitch = even(max(widths) + UNIT_GAP)
        slots = len(rows[0]) + 2
        middle = (slots - 1) / 2
        self.riser = snap(middle * pitch + max(widths) // 2 + RISER_CLEARANCE)
        self.cross_riser = self.riser - CROSS_RISER

        for row_index, row in enumerate(rows):
            names = [f"DUMMY_quad_{row_index + 1}_left"] + row + [f"DUMMY_quad_{row_index + 1}_right"]
            for slot, name in enumerate(names):
                cell, ports = cells[name]
                centre_x = round((slot - middle) * pitch)
                flip_x = slot > middle
                x = centre_x + ports.centre if flip_x else centre_x - ports.centre
                y = ROW_A if row_index == 0 else -ROW_A
                transform = canvas.place(cell, x, y, mirror_x=flip_x, mirror_y=row_index == 1)
                if name.startswith("DUMMY"):
                    self.tie_dummy(transform)
                    continue
                self.connect_unit(self.block.device(name), ports, transform, row_index)
        self.ring_extent = self.quad_ring()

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

    def tie_dummy(self, transform):
        bar = transform * pya.Box(mos.TIE_BAR[0], 800, mos.TIE_BAR[1], 1100)
        ring_x = self.ring_inner_x()
        if bar.center().x < 0:
            self.canvas.box("Metal1", -ring_x, bar.bottom, bar.right, bar.top)
        else:
            self.canvas.box("Metal1", bar.left, bar.bottom, ring_x, bar.top)

    def ring_inner_x(self):
        return self.riser + RISER_WIDTH // 2 + RING_GAP

    def quad_ring(self):
        inner_x = self.ring_inner_x()
        inner_y = ROW_A + OUTER_OFFSET + TRACK_PITCH * (len(OUTER_NETS[0]) - 1) + 800
        passive.guard_ring(self.canvas, -inner_x, -inner_y, inner_x, inner_y, RING_WIDTH)
        return (inner_x + RING_WIDTH, inner_y + RING_WIDTH)

    def quad_tracks(self):
        canvas = self.canvas
        gate_join = self.gate_join
        bias_first = self.bias_positions[0]
        bias_last = self.bias_positions[-1]

        # joins between the two halves of the middle channel
        for net, offset in LO_RISERS.items():
            for x in (-offset, offset):
                for row in (0, 1):
                    self.reach(("middle", net, row), x)
        for net, x in (("GP", -gate_join), ("GN", gate_join)):
            for row in (0, 1):
                self.reach(("middle", net, row), x)
        self.reach(("middle", "GP", 0), -bias_first)
        self.reach(("middle", "GN", 0), bias_first)
        for row in (0, 1):
            self.reach(("outer", "IFP", row), -self.riser)
            self.reach(("outer", "IFN", row), self.riser)
            self.reach(("outer", "IBIAS", row), 0)
        if self.if_capacitor:
            self.reach(("outer", "IFN", 0), -self.cross_riser)
            self.reach(("outer", "IFP", 0), self.cross_riser)

        # A full-width IBIAS track in both rows shields the gate tracks from the LO tracks.
        for row in (0, 1):
            self.reach(("middle", "IBIAS", row), -bias_last)
            self.reach(("middle", "IBIAS", row), bias_last)

        for (channel, net, row), (low, high) in self.tracks.items():
            y = self.middle_track_y(net, row) if channel == "middle" else self.outer_track_y(net, row)
            width = LO_WIDTH if net in LO_RISERS else TRACK_WIDTH
            canvas.box("Metal3", low - 300, y - width // 2, high + 300, y + width // 2)

        # Metal4 joins and risers
        bottom = self.outer_track_y("IBIAS", 1)
        self.vertical("Metal4", 0, self.outer_track_y("IBIAS", 0), bottom - 3000, JOIN_WIDTH)
        for y in (self.outer_track_y("IBIAS", 0), self.middle_track_y("IBIAS", 0),
                  self.middle_track_y("IBIAS", 1), bottom):
            canvas.via(0, y, "Metal3", "Metal4")
        for net, offset in LO_RISERS.items():
            for x in (-offset, offset):
                self.vertical("Metal4", x, self.middle_track_y(net, 0), self.pin_bottom, LO_WIDTH)
                for row in (0, 1):
                    canvas.via(x, self.middle_track_y(net, row), "Metal3", "Metal4")
            x = LO_PIN_SIDE[net] * offset
            canvas.pin("Metal4", net, x - LO_WIDTH // 2, self.pin_bottom,
                       x + LO_WIDTH // 2, self.pin_bottom + PIN_LENGTH)
        for net, x in (("GP", -gate_join), ("GN", gate_join)):
            self.vertical("Metal4", x, self.middle_track_y(net, 1), CAP_PLATE_TM_Y, JOIN_WIDTH)
            for row in (0, 1):
                canvas.via(x, self.middle_track_y(net, row), "Metal3", "Metal4")

    def if_routes(self):
        """IF risers from the quad to the pins, turning out past the loads and the IF capacitor."""
        canvas = self.canvas
        straight = self.if_side == self.riser
        for net, side in (("IFP", -1), ("IFN", 1)):
            x = side * self.riser
            outer = side * self.if_side
            end = self.pin_top if straight else self.turn_y
            self.vertical("Metal4", x, self.outer_track_y(net, 1), end, RISER_WIDTH)
            for row in (0, 1):
                canvas.via(x, self.outer_track_y(net, row), "Metal3", "Metal4")
            if not straight:
                self.horizontal("Metal4", x, outer, self.turn_y, RISER_WIDTH)
                self.vertical("Metal4", outer, self.turn_y, self.pin_top, RISER_WIDTH)
            canvas.pin("Metal4", net, outer - RISER_WIDTH // 2, self.pin_top - PIN_LENGTH,
                       outer + RISER_WIDTH // 2, self.pin_top)

    def vertical(self, metal, x, y1, y2, width):
        self.canvas.box(metal, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))

    def horizontal(self, metal, x1, x2, y, width):
        self.canvas.box(metal, min(x1, x2) - width // 2, y - width // 2, max(x1, x2) + width // 2,
                        y + width // 2)

    # IF capacitor
    def if_capacitors(self):
        """CIF1 on the left and CIF2 on the right, mirror images of each other.

        Each minus plate belongs to the net of the other side. That net crosses the axis only
        inside the guard ring, on its row A track, so the IF routes outside the ring stay mirrored.
        """
        canvas = self.canvas
        cap = self.block.device("CIF1")
        side_nm = nm(cap.width)
        bottom = self.if_cap_bottom
        for name, side, plus_net in (("CIF1", -1, "IFP"), ("CIF2", 1, "IFN")):
            cell, _ = passive.cmim_cell(canvas, name, cap.width, cap.length)
            inner = side * (IF_CAP_GAP // 2)
            outer = side * (IF_CAP_GAP // 2 + side_nm)
            if side < 0:
                canvas.place(cell, outer, bottom)
            else:
                canvas.place(cell, outer, bottom, mirror_x=True)

            # plus plate from the IF riser on TopMetal1
            plate_y = bottom + side_nm // 2
            riser = side * self.if_side
            canvas.via(riser, plate_y, "Metal4", "TopMetal1")
            reach = inner + side * (PLATE_INSET + PLATE_OVERLAP)
            canvas.box("TopMetal1", riser, plate_y - TM_HALF, reach, plate_y + TM_HALF)

            # minus plate from the far net's riser on Metal5
            far = "IFN" if plus_net == "IFP" else "IFP"
            cross = side * self.cross_riser
            tab_y = self.turn_y + TAB_GAP
            track = self.outer_track_y(far, 0)
            self.vertical("Metal4", cross, track, tab_y, JOIN_WIDTH)
            canvas.via(cross, track, "Metal3", "Metal4")
            canvas.via(cross, tab_y, "Metal4", "Metal5")
            low, high = sorted((inner, outer))
            tab_x = min(max(cross, low + PLATE_OVERLAP), high - PLATE_OVERLAP)
            self.horizontal("Metal5", cross, tab_x, tab_y, SIDE_PIN)
            self.vertical("Metal5", tab_x, tab_y, bottom, SIDE_PIN)

    # loads
    def loads(self):
        canvas = self.canvas
        load = self.block.device("RLP")
        segments = load_segments(load.segments)
        count = len(segments) + 2
        pitch = even(nm(load.width) + LOAD_GAP)
        width_half = snap(nm(load.width) // 2)
        names = ["DUMMY_loads_left"] + [segment.name for segment in segments] + ["DUMMY_loads_right"]
        ends = {}
        for index, name in enumerate(names):
            cell, _ = passive.rppd_cell(canvas, name, load.width, load.length)
            centre_x = round((index - (count - 1) / 2) * pitch)
            x = snap(centre_x - width_half)
            canvas.place(cell, x, self.loads_bottom)
            ends[name] = {"bottom": (x + width_half, self.loads_bottom - TERMINAL),
                          "top": (x + width_half, self.loads_bottom + nm(load.length) + TERMINAL)}

        # series links, RLP and RLN at their own heights
        for segment in segments:
            if segment.link + 1 >= load.segments:
                continue
            following = next(other for other in segments
                             if other.load == segment.load and other.link == segment.link + 1)
            end = segment.supply_end
            direction = 1 if end == "top" else -1
            level = ends[segment.name][end][1] + direction * LINK_LEVEL[segment.load]
            points = [ends[segment.name][end], ends[following.name][end]]
            for x, y in points:
                canvas.via(x, y, "Metal1", "Metal2")
                self.stub(x, y, level)
            left, right = sorted(x for x, _ in points)
            canvas.box("Metal3", left - TRACK_WIDTH // 2, level - TRACK_WIDTH // 2,
                       right + TRACK_WIDTH // 2, level + TRACK_WIDTH // 2)

        # supply ends joined on Metal4, and up to the pin
        supply = [segment for segment in segments if segment.link == load.segments - 1]
        points = [ends[segment.name][segment.supply_end] for segment in supply]
        for x, y in points:
            canvas.via(x, y, "Metal1", "Metal4")
        y = points[0][1]
        self.horizontal("Metal4", points[0][0], points[1][0], y, JOIN_WIDTH)
        self.vertical("Metal4", 0, y, self.pin_top, JOIN_WIDTH)
        canvas.pin("Metal4", "VDD", -JOIN_WIDTH // 2, self.pin_top - PIN_LENGTH, JOIN_WIDTH // 2,
                   self.pin_top)

        # IF ends out to the risers, mirror images
        for segment in segments:
            if segment.link:
                continue
            side = -1 if segment.load == "RLP" else 1
            x, y = ends[segment.name][segment.if_end]
            canvas.via(x, y, "Metal1", "Metal4")
            self.horizontal("Metal4", x, side * self.if_side, y, RISER_WIDTH)

        # dummy segments tied to a substrate tap each
        for name, side in (("DUMMY_loads_left", -1), ("DUMMY_loads_right", 1)):
            (x, y_low), (_, y_high) = ends[name]["bottom"], ends[name]["top"]
            bar = x + side * (width_half + TIE_OFFSET)
            tap_y = y_low - TAP_DROP
            for y in (y_low, y_high):
                canvas.box("Metal1", min(x, bar) - 150, y - 150, max(x, bar) + 150, y + 150)
            self.vertical("Metal1", bar, tap_y, y_high + 150, 300)
            passive.tap(canvas, bar, tap_y)

    def load_extent(self):
        load = self.block.device("RLP")
        count = 2 * load.segments + 2
        pitch = even(nm(load.width) + LOAD_GAP)
        return snap((count - 1) / 2 * pitch + nm(load.width) // 2 + TIE_OFFSET + passive.TAP_HALF)

    # gate bias
    def gate_bias(self):
        canvas = self.canvas
        resistor = self.block.device("RBP")
        width_half = snap(nm(resistor.width) // 2)
        for side, prefix, gate in ((-1, "RBP", "GP"), (1, "RBN", "GN")):
            ends = []
            for step, distance in enumerate(self.bias_positions):
                name = f"{prefix}_{resistor.segments - step}"
                cell, _ = passive.rppd_cell(canvas, name, resistor.width, resistor.length)
                centre_x = side * distance
                x = snap(centre_x - width_half)
                canvas.place(cell, x, BIAS_BOTTOM)
                ends.append({"bottom": (x + width_half, BIAS_BOTTOM - TERMINAL),
                             "top": (x + width_half, BIAS_BOTTOM + nm(resistor.length) + TERMINAL)})

            # neighbours joined on Metal1, alternately over the top and under the bottom
            for step in range(len(ends) - 1):
                end = "top" if step % 2 == 0 else "bottom"
                (x1, y), (x2, _) = ends[step][end], ends[step + 1][end]
                canvas.box("Metal1", min(x1, x2), y - 150, max(x1, x2), y + 150)
            for point, net in ((ends[-1]["bottom"], "IBIAS"), (ends[0]["bottom"], gate)):
                x, y = point
                canvas.via(x, y, "Metal1", "Metal2")
                self.stub(x, y, self.middle_track_y(net, 0))

    # coupling and decoupling
    def coupling(self):
        canvas = self.canvas
        cap = self.block.device("CCP")
        width, height = nm(cap.width), nm(cap.length)
        inner = self.coupling_inner
        centre_y = self.coupling_centre
        for side, name, rf in ((-1, "CCP", "RFP"), (1, "CCN", "RFN")):
            cell, plate = passive.cmim_cell(canvas, name, cap.width, cap.length)
            x = -inner - width if side < 0 else inner
            canvas.place(cell, x, centre_y - height // 2)
            join = side * self.gate_join
            reach = inner + plate.left + PLATE_OVERLAP
            canvas.box("TopMetal1", side * reach, CAP_PLATE_TM_Y - TM_HALF, join - side * TM_HALF,
                       CAP_PLATE_TM_Y + TM_HALF)
            canvas.via(join, CAP_PLATE_TM_Y, "Metal4", "TopMetal1")
            outer = side * (inner + width + PLATE_GROWTH)
            canvas.pin("Metal5", rf, outer, centre_y - SIDE_PIN, outer - side * SIDE_PIN,
                       centre_y + SIDE_PIN)

    def decoupling(self):
        canvas = self.canvas
        cap = self.block.device("CD")
        width, height = nm(cap.width), nm(cap.length)
        top = -(self.ring_extent[1] + DECOUPLING_GAP)
        cell, plate = passive.cmim_cell(canvas, "CD", cap.width, cap.length)
        canvas.place(cell, snap(-width // 2), top - height)

        # bias node onto the top plate
        landing = -(self.ring_extent[1] + LANDING_DROP)
        canvas.via(0, landing, "Metal4", "TopMetal1")
        plate_top = top - height + plate.top
        canvas.box("TopMetal1", -TM_HALF, plate_top - PLATE_OVERLAP, TM_HALF, landing + TM_HALF)

        # supply plate to the ring, near the plate's outer edge
        tab_x = -(snap(width // 2) + PLATE_GROWTH - 500)
        canvas.box("Metal5", tab_x - 500, top, tab_x + 500, landing + 400)
        canvas.via(tab_x, landing, "Metal1", "Metal5")
        canvas.box("Metal1", tab_x - 155, landing - 155, tab_x + 155, -self.ring_extent[1] + 300)

        # pins on the plates
        plate_bottom = top - height
        canvas.pin("TopMetal1", "IBIAS", -1000, plate_bottom + 500, 1000, plate_bottom + 1500)
        left = snap(-width // 2)
        canvas.pin("Metal5", "VSS", left + 1000, plate_bottom - PLATE_GROWTH, left + 3000,
                   plate_bottom)

    # floorplan
    def plan(self):
        """Positions that depend on the sizes, once the quad has fixed the ring."""
        block = self.block
        ring_x, ring_y = self.ring_extent
        self.gate_join = ring_x + GATE_JOIN_GAP

        resistor = block.device("RBP")
        if resistor.segments % 2:
            raise ValueError(f"RBP has {resistor.segments} segments; the gate bias needs an even count "
                             f"so that both ends meet the channel tracks")
        bias_pitch = even(nm(resistor.width) + BIAS_SPACE)
        bias_first = self.gate_join + BIAS_GAP
        self.bias_positions = [bias_first + step * bias_pitch for step in range(resistor.segments)]
        self.coupling_inner = snap(self.bias_positions[-1] + nm(resistor.width) // 2 + CAP_GAP)

        # the gate's TopMetal1 bar lands inside the coupling plate
        coupling = block.device("CCP")
        height = nm(coupling.length)
        lowest = CAP_PLATE_TM_Y + TM_HALF + PLATE_INSET + 500 - height // 2
        self.coupling_centre = snap(max(0, lowest))
        coupling_top = self.coupling_centre + height // 2 + PLATE_GROWTH

        self.if_capacitor = bool(block.group("if_capacitor"))
        self.turn_y = max(ring_y, coupling_top) + TURN_GAP
        self.if_side = max(self.riser, self.load_extent() + LOAD_CLEARANCE)
        if self.if_capacitor:
            side = nm(block.device("CIF1").width)
            self.if_cap_bottom = self.turn_y + TAB_GAP + IF_CAP_BOTTOM
            self.if_side = max(self.if_side, IF_CAP_GAP // 2 + side + PLATE_GROWTH + IF_CAP_CLEARANCE)
            below_loads = self.if_cap_bottom + side + PLATE_GROWTH
        else:
            below_loads = self.turn_y

        # The gate-bias resistors stand well above the ring. Loads wide enough to reach over them
        # start above their top ends, to keep the two rppd bodies and their contacts apart.
        bias_inner = self.bias_positions[0] - nm(resistor.width) // 2
        if self.load_extent() + LOAD_CLEARANCE > bias_inner:
            bias_top = BIAS_BOTTOM + nm(resistor.length) + TERMINAL
            below_loads = max(below_loads, bias_top + BIAS_HEADROOM)
        self.loads_bottom = below_loads + LOAD_DROP + TERMINAL
        load = block.device("RLP")
        load_top = self.loads_bottom + nm(load.length) + TERMINAL
        self.pin_top = load_top + max(LINK_LEVEL.values()) + PIN_RISE + PIN_LENGTH

        cap = block.device("CD")
        self.pin_bottom = -(ring_y + DECOUPLING_GAP + nm(cap.length) + PLATE_GROWTH)

    def draw(self):
        self.quad()
        self.plan()
        self.quad_tracks()
        self.if_routes()
        if self.if_capacitor:
            self.if_capacitors()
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
