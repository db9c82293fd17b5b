# Mixer layout; run as klayout -zz -r ninversionsizer/mixer/layout.py -rd description=... -rd gds=...
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import pya  # noqa: E402

from ninversionsizer.devices import Block  # noqa: E402
from ninversionsizer.layers import METALS, VIAS  # noqa: E402
from ninversionsizer.layout import mos, passive  # noqa: E402
from ninversionsizer.layout.arrange import load_segments, quad_rows  # noqa: E402
from ninversionsizer.layout.draw import GRID, Canvas, nm  # noqa: E402

# Floorplan, nm; the block is symmetric about x = 0
UNIT_GAP = 640
TRACK_PITCH = 600
TRACK_WIDTH = 300
VIA = 190
VIA_END = 145
# Both rows turn their drains, the LO, to the channel between them, and their gates and sources
# to an outer channel each. Row B takes the IF and gate tracks in the reverse order of row A, and
# in both a full-width IBIAS track keeps the gate tracks off the IF tracks.
CHANNEL_HALF = 700
OUTER_OFFSET = 1700
OUTER_NETS = (["IFP", "IFN", "IBIAS", "GP", "GN"], ["IFN", "IFP", "IBIAS", "GN", "GP"])
# The LO is drawn at the metal's minimum width and kept to the channel and a few risers, because
# the LO drive is paid on each femtofarad of it, and LOP against LON twice over. LOP runs near
# row A and LON near row B, each one track for both rows.
LO_WIDTH = 200
LO_TRACKS = {"LOP": 600, "LON": -600}
# Drains are strapped on Metal2. Two wires side by side on one layer couple over several microns
# in the extraction, so the LOP track and risers are on Metal4 and LON's on Metal5, clear of each
# other and of the outer tracks on Metal3.
LO_METALS = {"LOP": "Metal4", "LON": "Metal5"}
# A 200 nm wide piece of the minimum area, for the vias' pads and for the shortest stubs
PAD_LENGTH = 720
RING_WIDTH = 600
RING_GAP_Y = 500
RISER_CLEARANCE = 920
RISER_WIDTH = 400
RING_GAP = 600
GATE_JOIN_GAP = 800
BIAS_JOIN_GAP = 800
JOIN_WIDTH = 300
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

# Above the ring: the decoupling capacitor, the IF turn, the IF capacitor and the loads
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
    def row_y(self, row):
        offset = mos.DRAIN_PAD[1] + CHANNEL_HALF
        return offset if row == 0 else -offset

    def outer_track_y(self, net, row):
        offset = self.row_y(0) + OUTER_OFFSET + TRACK_PITCH * OUTER_NETS[row].index(net)
        return offset if row == 0 else -offset

    def reach(self, key, x):
        low, high = self.tracks.get(key, (x, x))
        self.tracks[key] = (min(low, x), max(high, x))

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

        # row A upside down, so that both rows face the channel with their drains
        drains = {}
        for row_index, row in enumerate(rows):
            names = [f"DUMMY_quad_{row_index + 1}_left"] + row + [f"DUMMY_quad_{row_index + 1}_right"]
            for slot, name in enumerate(names):
                cell, ports = cells[name]
                centre_x = round((slot - middle) * pitch)
                flip_x = slot > middle
                x = centre_x + ports.centre if flip_x else centre_x - ports.centre
                transform = canvas.place(cell, x, self.row_y(row_index), mirror_x=flip_x,
                                         mirror_y=row_index == 0)
                if name.startswith("DUMMY"):
                    self.tie_dummy(transform)
                    continue
                device = self.block.device(name)
                self.connect_unit(device, ports, transform, row_index)
                drains[slot, row_index] = (device.drain,
                                           [transform * pya.Point(*point) for point in ports.drain])
        self.lo_drains(drains, pitch)
        self.ring_extent = self.quad_ring()

    def connect_unit(self, device, ports, transform, row):
        for points, net in ((ports.gate, device.gate), ([ports.source], device.source)):
            for point in points:
                placed = transform * pya.Point(*point)
                self.canvas.stub(placed.x, placed.y, self.outer_track_y(net, row))
                self.reach((net, row), placed.x)

    def lo_drains(self, drains, pitch):
        """A column whose two units share an LO net is strapped across the channel in one piece.

        The replica's column has LOP above and LON below, so each of its drains takes a stub to
        its own track instead.
        """
        columns = []
        for slot in sorted({slot for slot, _ in drains}):
            (upper_net, upper), (lower_net, lower) = drains[slot, 0], drains[slot, 1]
            if upper_net == lower_net:
                for top, bottom in zip(upper, lower):
                    self.lo_strap(upper_net, top.x, (top.y, bottom.y))
                columns.append((upper[0].x, upper_net))
                continue
            for net, points in drains[slot, 0], drains[slot, 1]:
                for point in points:
                    self.lo_strap(net, point.x, (point.y,))

        # LON rises on the axis, past the replica or between its units, and LOP at the middle
        # of the innermost two neighbouring LOP columns on either side.
        pairs = [(left + right) // 2 for (left, first), (right, second) in zip(columns, columns[1:])
                 if first == second == "LOP" and right - left == pitch and right < 0]
        if not pairs:
            raise ValueError("the quad rows have no two neighbouring LOP columns for the LOP risers")
        offset = -max(pairs)
        self.lo_risers = {"LOP": (-offset, offset), "LON": (0,)}

    def lo_strap(self, net, x, ends):
        """Metal2 strap or stub from drain landings across the net's track, with vias up to it."""
        canvas = self.canvas
        y = LO_TRACKS[net]
        low, high = min(*ends, y) - VIA_END, max(*ends, y) + VIA_END

        # a stub too short for the minimum area runs on past its track
        shortfall = PAD_LENGTH - (high - low)
        if shortfall > 0 and y < min(ends):
            low -= shortfall
        elif shortfall > 0:
            high += shortfall
        canvas.box("Metal2", x - LO_WIDTH // 2, low, x + LO_WIDTH // 2, high)

        # via pads on the strap, on the side away from the other net's track
        nearest = min(ends, key=lambda end: abs(end - y))
        toward = 1 if nearest > y else -1
        first, last = METALS.index("Metal2"), METALS.index(LO_METALS[net])
        for level in range(first, last):
            canvas.centred(VIAS[level], x, y, VIA, VIA)
        for level in range(first + 1, last):
            canvas.box(METALS[level], x - LO_WIDTH // 2, y - toward * VIA_END, x + LO_WIDTH // 2,
                       y + toward * (PAD_LENGTH - VIA_END))
        self.reach(net, x)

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
        inner_y = self.outer_track_y(OUTER_NETS[0][-1], 0) + RING_GAP_Y
        passive.guard_ring(self.canvas, -inner_x, -inner_y, inner_x, inner_y, RING_WIDTH)
        return (inner_x + RING_WIDTH, inner_y + RING_WIDTH)

    def quad_tracks(self):
        canvas = self.canvas

        # outer tracks out to their joins and risers
        for row in (0, 1):
            self.reach(("IFP", row), -self.riser)
            self.reach(("IFN", row), self.riser)
            self.reach(("GP", row), -self.gate_join)
            self.reach(("GN", row), self.gate_join)
            self.reach(("IBIAS", row), -self.bias_join)
            self.reach(("IBIAS", row), self.bias_join)
        self.reach(("GP", 1), -self.bias_positions[0])
        self.reach(("GN", 1), self.bias_positions[0])
        if self.if_capacitor:
            self.reach(("IFN", 0), -self.cross_riser)
            self.reach(("IFP", 0), self.cross_riser)
        for net, xs in self.lo_risers.items():
            for x in xs:
                self.reach(net, x)

        for key, (low, high) in self.tracks.items():
            if key in LO_TRACKS:
                y = LO_TRACKS[key]
                canvas.box(LO_METALS[key], low - VIA_END, y - LO_WIDTH // 2, high + VIA_END,
                           y + LO_WIDTH // 2)
            else:
                y = self.outer_track_y(*key)
                canvas.box("Metal3", low - 300, y - TRACK_WIDTH // 2, high + 300, y + TRACK_WIDTH // 2)

        # LO risers on their tracks' layers, down to the pins on the bottom edge
        for net, xs in self.lo_risers.items():
            metal = LO_METALS[net]
            top = LO_TRACKS[net] + LO_WIDTH // 2
            for x in xs:
                canvas.box(metal, x - LO_WIDTH // 2, self.pin_bottom, x + LO_WIDTH // 2, top)
            x = xs[0]
            canvas.pin(metal, net, x - LO_WIDTH // 2, self.pin_bottom, x + LO_WIDTH // 2,
                       self.pin_bottom + PIN_LENGTH)

        # gate and bias joins of the two rows, outside the ring
        for net, x in (("GP", -self.gate_join), ("GN", self.gate_join)):
            top = max(self.outer_track_y(net, 0), CAP_PLATE_TM_Y)
            self.canvas.vertical("Metal4", x, self.outer_track_y(net, 1), top, JOIN_WIDTH)
            for row in (0, 1):
                canvas.via(x, self.outer_track_y(net, row), "Metal3", "Metal4")
        for x in (-self.bias_join, self.bias_join):
            low, high = self.outer_track_y("IBIAS", 1), self.outer_track_y("IBIAS", 0)
            self.canvas.vertical("Metal4", x, low, high, JOIN_WIDTH)
            for row in (0, 1):
                canvas.via(x, self.outer_track_y("IBIAS", row), "Metal3", "Metal4")

    def if_routes(self):
        """IF risers from the quad to the pins, turning out past the loads and the IF capacitor."""
        canvas = self.canvas
        straight = self.if_side == self.riser
        for net, side in (("IFP", -1), ("IFN", 1)):
            x = side * self.riser
            outer = side * self.if_side
            end = self.pin_top if straight else self.turn_y
            self.canvas.vertical("Metal4", x, self.outer_track_y(net, 1), end, RISER_WIDTH)
            for row in (0, 1):
                canvas.via(x, self.outer_track_y(net, row), "Metal3", "Metal4")
            if not straight:
                self.canvas.horizontal("Metal4", x, outer, self.turn_y, RISER_WIDTH)
                self.canvas.vertical("Metal4", outer, self.turn_y, self.pin_top, RISER_WIDTH)
            canvas.pin("Metal4", net, outer - RISER_WIDTH // 2, self.pin_top - PIN_LENGTH,
                       outer + RISER_WIDTH // 2, self.pin_top)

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
            self.canvas.vertical("Metal4", cross, track, tab_y, JOIN_WIDTH)
            canvas.via(cross, track, "Metal3", "Metal4")
            canvas.via(cross, tab_y, "Metal4", "Metal5")
            low, high = sorted((inner, outer))
            tab_x = min(max(cross, low + PLATE_OVERLAP), high - PLATE_OVERLAP)
            self.canvas.horizontal("Metal5", cross, tab_x, tab_y, SIDE_PIN)
            self.canvas.vertical("Metal5", tab_x, tab_y, bottom, SIDE_PIN)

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
                self.canvas.stub(x, y, level)
            left, right = sorted(x for x, _ in points)
            canvas.box("Metal3", left - TRACK_WIDTH // 2, level - TRACK_WIDTH // 2,
                       right + TRACK_WIDTH // 2, level + TRACK_WIDTH // 2)

        # supply ends joined on Metal4, and up to the pin
        supply = [segment for segment in segments if segment.link == load.segments - 1]
        points = [ends[segment.name][segment.supply_end] for segment in supply]
        for x, y in points:
            canvas.via(x, y, "Metal1", "Metal4")
        y = points[0][1]
        self.canvas.horizontal("Metal4", points[0][0], points[1][0], y, JOIN_WIDTH)
        self.canvas.vertical("Metal4", 0, y, self.pin_top, JOIN_WIDTH)
        canvas.pin("Metal4", "VDD", -JOIN_WIDTH // 2, self.pin_top - PIN_LENGTH, JOIN_WIDTH // 2,
                   self.pin_top)

        # IF ends out to the risers, mirror images
        for segment in segments:
            if segment.link:
                continue
            side = -1 if segment.load == "RLP" else 1
            x, y = ends[segment.name][segment.if_end]
            canvas.via(x, y, "Metal1", "Metal4")
            self.canvas.horizontal("Metal4", x, side * self.if_side, y, RISER_WIDTH)

        # dummy segments tied to a substrate tap each
        for name, side in (("DUMMY_loads_left", -1), ("DUMMY_loads_right", 1)):
            (x, y_low), (_, y_high) = ends[name]["bottom"], ends[name]["top"]
            bar = x + side * (width_half + TIE_OFFSET)
            tap_y = y_low - TAP_DROP
            for y in (y_low, y_high):
                canvas.box("Metal1", min(x, bar) - 150, y - 150, max(x, bar) + 150, y + 150)
            self.canvas.vertical("Metal1", bar, tap_y, y_high + 150, 300)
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
                canvas.place(cell, x, self.bias_bottom)
                ends.append({"bottom": (x + width_half, self.bias_bottom - TERMINAL),
                             "top": (x + width_half, self.bias_bottom + nm(resistor.length) + TERMINAL)})

            # neighbours joined on Metal1, alternately over the top and under the bottom
            for step in range(len(ends) - 1):
                end = "top" if step % 2 == 0 else "bottom"
                (x1, y), (x2, _) = ends[step][end], ends[step + 1][end]
                canvas.box("Metal1", min(x1, x2), y - 150, max(x1, x2), y + 150)
            for point, net in ((ends[-1]["bottom"], "IBIAS"), (ends[0]["bottom"], gate)):
                x, y = point
                canvas.via(x, y, "Metal1", "Metal2")
                self.canvas.stub(x, y, self.outer_track_y(net, 1))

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
        bottom = self.ring_extent[1] + DECOUPLING_GAP
        cell, plate = passive.cmim_cell(canvas, "CD", cap.width, cap.length)
        canvas.place(cell, snap(-width // 2), bottom)

        # bias node from row A's track onto the top plate
        landing = self.ring_extent[1] + LANDING_DROP
        track = self.outer_track_y("IBIAS", 0)
        self.canvas.vertical("Metal4", 0, track, landing, JOIN_WIDTH)
        canvas.via(0, track, "Metal3", "Metal4")
        canvas.via(0, landing, "Metal4", "TopMetal1")
        canvas.box("TopMetal1", -TM_HALF, landing - TM_HALF, TM_HALF,
                   bottom + plate.bottom + PLATE_OVERLAP)

        # supply plate to the ring, near the plate's outer edge
        tab_x = -(snap(width // 2) + PLATE_GROWTH - 500)
        canvas.box("Metal5", tab_x - 500, landing - 400, tab_x + 500, bottom)
        canvas.via(tab_x, landing, "Metal1", "Metal5")
        canvas.box("Metal1", tab_x - 155, self.ring_extent[1] - 300, tab_x + 155, landing + 155)

        # pins on the plates
        plate_top = bottom + height
        canvas.pin("TopMetal1", "IBIAS", -1000, plate_top - 1500, 1000, plate_top - 500)
        left = snap(-width // 2)
        canvas.pin("Metal5", "VSS", left + 1000, plate_top, left + 3000, plate_top + PLATE_GROWTH)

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
        self.bias_join = snap(self.bias_positions[-1] + nm(resistor.width) // 2 + BIAS_JOIN_GAP)
        self.coupling_inner = snap(self.bias_positions[-1] + nm(resistor.width) // 2 + CAP_GAP)

        # the gate-bias resistors start level with row B's first track, so their stubs stay short
        self.bias_bottom = self.outer_track_y(OUTER_NETS[1][0], 1) + TERMINAL

        # the gate's TopMetal1 bar lands inside the coupling plate
        coupling = block.device("CCP")
        height = nm(coupling.length)
        lowest = CAP_PLATE_TM_Y + TM_HALF + PLATE_INSET + 500 - height // 2
        self.coupling_centre = snap(max(0, lowest))
        coupling_top = self.coupling_centre + height // 2 + PLATE_GROWTH

        # LO pins on the bottom edge, which is the ring's or the coupling plates'
        coupling_bottom = self.coupling_centre - height // 2 - PLATE_GROWTH
        self.pin_bottom = min(-(ring_y + passive.PSD_GROWTH), coupling_bottom)

        self.if_capacitor = bool(block.group("if_capacitor"))
        decoupling_top = ring_y + DECOUPLING_GAP + nm(block.device("CD").length) + PLATE_GROWTH
        self.turn_y = max(ring_y, coupling_top, decoupling_top) + TURN_GAP
        self.if_side = max(self.riser, self.load_extent() + LOAD_CLEARANCE)
        if self.if_capacitor:
            side = nm(block.device("CIF1").width)
            self.if_cap_bottom = self.turn_y + TAB_GAP + IF_CAP_BOTTOM
            self.if_side = max(self.if_side, IF_CAP_GAP // 2 + side + PLATE_GROWTH + IF_CAP_CLEARANCE)
            below_loads = self.if_cap_bottom + side + PLATE_GROWTH
        else:
            below_loads = self.turn_y

        # The gate-bias resistors reach well above the ring. Loads wide enough to reach over them
        # start above their top ends, to keep the two rppd bodies and their contacts apart.
        bias_inner = self.bias_positions[0] - nm(resistor.width) // 2
        if self.load_extent() + LOAD_CLEARANCE > bias_inner:
            bias_top = self.bias_bottom + nm(resistor.length) + TERMINAL
            below_loads = max(below_loads, bias_top + BIAS_HEADROOM)
        self.loads_bottom = below_loads + LOAD_DROP + TERMINAL
        load = block.device("RLP")
        load_top = self.loads_bottom + nm(load.length) + TERMINAL
        self.pin_top = load_top + max(LINK_LEVEL.values()) + PIN_RISE + PIN_LENGTH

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
