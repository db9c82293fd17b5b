# LNA layout; run as klayout -zz -r ninversionsizer/lna/layout.py -rd description=... -rd gds=...
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import pya  # noqa: E402

from ninversionsizer.devices import Block, Capacitor, Resistor  # noqa: E402
from ninversionsizer.layers import METALS  # noqa: E402
from ninversionsizer.layout import mos, passive  # noqa: E402
from ninversionsizer.layout.draw import GRID, PAD, STUB_WIDTH, Canvas, nm, shapes_of  # noqa: E402

# Floorplan, nm. Each ring holds one row of units; the NMOS row faces up with its drains and the
# PMOS row above it faces down, so both rows turn their drains to the gap between the rings.
CORE = ("MN", "MP")
UNIT_GAP = 640
TRACK_PITCH = 600
TRACK_WIDTH = 300
TRACK_END = 300
FIRST_TRACK = 400
RISER_GAP = 1000
RISER_PITCH = 800
RISER_WIDTH = 300
RING_WIDTH = 600
RING_CLEARANCE = 500
WELL_SPACE = 1000

# Supply and bypass paths carry several cuts a level, because a single cut is about 9 Ohm
CUTS = 3
CUT_PITCH = 420
BYPASS_WIDTH = 1200

# Resistor rows and capacitors beside the rings
SEGMENT_GAP = 1100
JOG = 1000
ROW_GAP = 2500
STACK_GAP = 1500
PLATE_CLEARANCE = 1000
TM_HALF = 820
PLATE_INSET = 330
PLATE_GROWTH = 600
PLATE_OVERLAP = 1000
STRAP_MARGIN = 1250
TAB_WIDTH = 1000
MIN_STRAPPED_SIDE = 2500
TM_SPACE = 2500
PIN_LENGTH = 1000

# Supply tracks, tied to their own ring on both sides
TIES = {"VSS": ("nmos", "gate"), "VDD": ("pmos", "gate")}
CHANNEL_ORDER = (("nmos", "gate"), ("nmos", "drain"), ("pmos", "drain"), ("pmos", "gate"))
# Nets that no unit lands on run on tracks between the two rings
BAND = ("band", "")
# Nearest the row first. The bias track, which stops at the core's resistors, sits between the
# input or gate track and the supply, so the supply runs a track further from them beyond.
TRACK_ORDER = ("OUT", "IN", "GP", "VBP", "VSS", "VDD", "NB", "RS", "SX")
# gate split and input capacitor, drawn together next to the core
SPLIT = "CG"
INPUT = "CM2"


def track_rank(net):
    return (TRACK_ORDER.index(net), "") if net in TRACK_ORDER else (len(TRACK_ORDER), net)


def snap(value):
    return int(value) // GRID * GRID


class Lna:
    def __init__(self, block):
        self.block = block
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(block.name)
        self.canvas = Canvas(self.layout, self.top)
        self.tracks = {}
        self.stubs = {}
        self.far_sources = []

    # rows
    def core_box(self, cell):
        box = pya.Box()
        for name in ("Activ", "GatPoly", "Metal1", "Metal2"):
            box += shapes_of(self.layout, cell, name).bbox()
        return box

    def rows(self):
        """Units of each ring, right-aligned at x = 0 with the core device on the right."""
        self.units = {}
        for group in ("nmos", "pmos"):
            devices = sorted(self.block.group(group), key=lambda device: device.name not in CORE)
            cursor = 0
            placed = []
            for device in devices:
                cell, ports = mos.unit(self.canvas, device.name, device.kind, device.finger_width,
                                       device.length, device.fingers, odd_fingers=True)
                core = self.core_box(cell)
                x = cursor - core.right
                placed.append((device, cell, ports, x))
                cursor = x + core.left - UNIT_GAP
            boxes = [self.core_box(cell) for _, cell, _, _ in placed]
            self.units[group] = {"placed": placed, "left": cursor + UNIT_GAP,
                                 "bottom": min(box.bottom for box in boxes),
                                 "top": max(box.top for box in boxes)}

    def channel_y(self, group, side, index):
        """Centre of a channel's track, the index counted from the row outwards."""
        row = self.units[group]
        if group == "nmos":
            if side == "gate":
                return self.row_y[group] + row["bottom"] - FIRST_TRACK - index * TRACK_PITCH
            return self.row_y[group] + row["top"] + FIRST_TRACK + index * TRACK_PITCH
        if side == "drain":
            return self.row_y[group] - row["top"] - FIRST_TRACK - index * TRACK_PITCH
        return self.row_y[group] - row["bottom"] + FIRST_TRACK + index * TRACK_PITCH

    def band_y(self, index):
        return self.band_bottom + RING_CLEARANCE + TRACK_WIDTH // 2 + index * TRACK_PITCH

    def channel_of(self, net):
        """Channel of the track that passives on the net reach."""
        if net in TIES:
            return TIES[net]
        for channel in CHANNEL_ORDER:
            if net in self.channel_nets[channel]:
                return channel
        return BAND

    def track_y(self, net, channel=None):
        channel = channel or self.channel_of(net)
        index = self.channel_nets[channel].index(net)
        return self.band_y(index) if channel == BAND else self.channel_y(*channel, index)

    def reach(self, channel, net, x):
        low, high = self.tracks.get((channel, net), (x, x))
        self.tracks[channel, net] = (min(low, x), max(high, x))

    def terminals(self):
        """Landings of every unit by channel and net, in the units' own coordinates."""
        for group in ("nmos", "pmos"):
            for device, cell, ports, x in self.units[group]["placed"]:
                points = [("drain", device.drain, point) for point in ports.drain]
                points += [("gate", device.gate, point) for point in ports.gate]
                points += [("gate", device.source, ports.source)]

                # A core unit lands its source bar at the last source too, which halves the bar
                # and landing in the source's RF path.
                if device.name in CORE:
                    sources = mos.strips(self.layout, next(cell.each_inst()).cell)[0::2]
                    inset = ports.source[0] - sources[0].left
                    far = (sources[-1].right - inset, ports.source[1])
                    points.append(("gate", device.source, far))
                    self.far_sources.append((group, x + far[0], far[1]))
                for side, net, (px, py) in points:
                    self.stubs.setdefault((group, side), []).append((net, x + px, py))

        # tracks of each channel: the landings' nets and the supply ties
        nets = {channel: {net for net, _, _ in self.stubs.get(channel, ())}
                for channel in CHANNEL_ORDER}
        for net, channel in TIES.items():
            nets[channel].add(net)
        landed = set().union(*nets.values())
        passive_nets = {net for device in self.passives for net in device.nets}
        nets[BAND] = passive_nets - landed - set(self.block.pins)
        self.channel_nets = {channel: sorted(names, key=track_rank)
                             for channel, names in nets.items()}

    # rings
    def plan_rings(self):
        nmos, pmos = self.units["nmos"], self.units["pmos"]
        counts = {channel: len(nets) for channel, nets in self.channel_nets.items()}

        # NMOS row at y = 0, its ring, the band, then the n-well and the PMOS row
        self.row_y = {"nmos": 0}
        lowest = self.channel_y("nmos", "gate", counts["nmos", "gate"] - 1)
        highest = self.channel_y("nmos", "drain", counts["nmos", "drain"] - 1)
        self.inner_y = {"nmos": (lowest - TRACK_WIDTH // 2 - RING_CLEARANCE,
                                 highest + TRACK_WIDTH // 2 + RING_CLEARANCE)}
        self.band_bottom = self.inner_y["nmos"][1] + RING_WIDTH
        band = 2 * RING_CLEARANCE + counts[BAND] * TRACK_PITCH
        well_bottom = self.band_bottom + max(WELL_SPACE, band)
        pmos_inner = well_bottom + passive.WELL_ENCLOSURE + RING_WIDTH
        drain_tracks = FIRST_TRACK + (counts["pmos", "drain"] - 1) * TRACK_PITCH
        self.row_y["pmos"] = (pmos_inner + RING_CLEARANCE + TRACK_WIDTH // 2 + drain_tracks
                              + pmos["top"])
        highest = self.channel_y("pmos", "gate", counts["pmos", "gate"] - 1)
        self.inner_y["pmos"] = (pmos_inner, highest + TRACK_WIDTH // 2 + RING_CLEARANCE)

        # Risers join a net's tracks in several channels. Only the core's nets rise beside the
        # core, so the reference's risers and tracks stay clear of the output's.
        channels = {}
        for channel, nets in self.channel_nets.items():
            for net in nets:
                channels.setdefault(net, []).append(channel)
        rows_left = min(nmos["left"], pmos["left"])
        self.risers = {}
        sides = {"left": [], "right": []}
        for net in sorted(channels, key=track_rank):
            if len(channels[net]) > 1:
                sides["right" if net in self.core else "left"].append(net)
        for index, net in enumerate(sides["right"]):
            self.risers[net] = (RISER_GAP + index * RISER_PITCH, channels[net])
        for index, net in enumerate(sides["left"]):
            self.risers[net] = (rows_left - RISER_GAP - index * RISER_PITCH, channels[net])
        xs = [x for x, _ in self.risers.values()] + [0, rows_left]
        self.inner_x = (min(xs) - RISER_WIDTH // 2 - RING_CLEARANCE,
                        max(xs) + RISER_WIDTH // 2 + RING_CLEARANCE)
        self.ring_x = (self.inner_x[0] - RING_WIDTH // 2, self.inner_x[1] + RING_WIDTH // 2)
        self.outer_x = (self.inner_x[0] - RING_WIDTH - passive.PSD_GROWTH,
                        self.inner_x[1] + RING_WIDTH + passive.PSD_GROWTH)

    def place_rows(self):
        for group in ("nmos", "pmos"):
            for _, cell, _, x in self.units[group]["placed"]:
                self.canvas.place(cell, x, self.row_y[group], mirror_y=group == "pmos")
        for group, x, y in self.far_sources:
            sign = -1 if group == "pmos" else 1
            mos.landing(self.canvas, self.top, x, self.row_y[group] + sign * y)

        # stubs to the tracks
        for (group, side), stubs in self.stubs.items():
            sign = -1 if group == "pmos" else 1
            for net, x, y in stubs:
                y_from = self.row_y[group] + sign * y
                track = self.track_y(net, (group, side))
                self.canvas.stub(x, y_from, track)
                self.reach((group, side), net, x)

    def rings(self):
        left, right = self.inner_x
        bottom, top = self.inner_y["nmos"]
        passive.guard_ring(self.canvas, left, bottom, right, top, RING_WIDTH)
        bottom, top = self.inner_y["pmos"]
        passive.guard_ring(self.canvas, left, bottom, right, top, RING_WIDTH, well=True)

        for net, channel in TIES.items():
            y = self.track_y(net)
            for x in self.ring_x:
                self.via_row(x, y, "Metal1", "Metal3", 1 if x == self.ring_x[0] else -1, 2)
                self.reach(channel, net, x)

    def via_row(self, x, y, bottom, top, direction, count=CUTS):
        """Stacked vias at x and further cut pitches towards direction, their pads joined."""
        xs = [x + direction * index * CUT_PITCH for index in range(count)]
        for at in xs:
            self.canvas.via(at, y, bottom, top)
        for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            half = PAD[metal] // 2
            self.canvas.box(metal, min(xs) - half, y - half, max(xs) + half, y + half)

    def routes(self):
        canvas = self.canvas
        for net, (x, channels) in self.risers.items():
            ys = [self.track_y(net, channel) for channel in channels]
            canvas.vertical("Metal4", x, min(ys) - RISER_WIDTH // 2, max(ys) + RISER_WIDTH // 2,
                            RISER_WIDTH)
            for channel, y in zip(channels, ys):
                canvas.via(x, y, "Metal3", "Metal4")
                self.reach(channel, net, x)

    def draw_tracks(self):
        for (channel, net), (low, high) in self.tracks.items():
            y = self.track_y(net, channel)
            self.canvas.box("Metal3", low - TRACK_END, y - TRACK_WIDTH // 2, high + TRACK_END,
                            y + TRACK_WIDTH // 2)

    def bypass(self):
        """Metal4 over the tracks that join the PMOS source's bypass capacitor to the source and
        to the ring, because their resistance would degenerate the PMOS at RF.

        The source's strap is wide; the supply's starts at the ring and stays a track wide,
        clear of the tracks beside it.
        """
        source = self.block.device(CORE[1]).source
        capacitor = next(device for device in self.passives
                         if isinstance(device, Capacitor) and source in device.nets)
        for net in capacitor.nets:
            channel = self.channel_of(net)
            low, high = self.tracks[channel, net]
            if net in TIES:
                xs, width = [self.ring_x[1], high], TRACK_WIDTH
            else:
                xs = [x for name, x, _ in self.stubs[channel] if name == net] + [high]
                width = BYPASS_WIDTH
            y = self.track_y(net)
            for x in xs:
                self.canvas.via(x, y, "Metal3", "Metal4")
            self.canvas.box("Metal4", min(xs) - TRACK_END, y - width // 2, high + TRACK_END,
                            y + width // 2)

    # resistors and capacitors
    @staticmethod
    def row_width(device):
        """Resistor row with the risers of its two free ends."""
        return 2 * JOG + (device.segments - 1) * (nm(device.width) + SEGMENT_GAP) + nm(device.width)

    def resistor_row(self, device, x, chain_to_right):
        """Segments of a resistor from x on, in chain order to the right or to the left; returns
        each free end with the riser it jogs to.

        Each free end jogs away from the row to a Metal2 riser, so no riser crosses a body.
        """
        names = ([device.name] if device.segments == 1 else
                 [f"{device.name}_{index}" for index in range(1, device.segments + 1)])
        pitch = nm(device.width) + SEGMENT_GAP
        steps = range(len(names)) if chain_to_right else reversed(range(len(names)))
        lefts = [x + JOG + step * pitch for step in steps]
        first, last = passive.resistor_row(self.canvas, names, device.width, device.length,
                                           lefts, self.resistor_bottom)
        outwards = -JOG if chain_to_right else JOG
        return {device.plus: (first, first[0] + outwards), device.minus: (last, last[0] - outwards)}

    def jog(self, end, y_to):
        """Resistor end to a Metal2 riser beside the row, up or down to a Via2 at y_to."""
        (x, y), riser = end
        self.canvas.via(x, y, "Metal1", "Metal2")
        self.canvas.horizontal("Metal2", x, riser, y, STUB_WIDTH)
        self.canvas.stub(riser, y, y_to)
        return riser

    def core_riser(self, end, net):
        """Length of the riser from a resistor end to the net's track, for the core's nets."""
        (_, y), _ = end
        return abs(y - self.track_y(net)) if net in self.core else 0

    def to_track(self, end, net):
        riser = self.jog(end, self.track_y(net))
        self.reach(self.channel_of(net), net, riser)

    def capacitor(self, name, left, strap_y):
        """Capacitor from x = left, as low as the rings allow with its top plate under a
        TopMetal1 strap at strap_y."""
        device = self.block.device(name)
        width, height = nm(device.width), nm(device.length)
        if min(width, height) < MIN_STRAPPED_SIDE:
            raise ValueError(f"{name} is {device.width} x {device.length} um; a side under "
                             f"{MIN_STRAPPED_SIDE / 1000} um takes no TopMetal1 strap")
        bottom = min(max(self.floor, strap_y + STRAP_MARGIN - height), strap_y - STRAP_MARGIN)
        cell, _ = passive.cmim_cell(self.canvas, name, device.width, device.length)
        self.canvas.place(cell, left, snap(bottom))
        return pya.Box(left, snap(bottom), left + width, snap(bottom) + height)

    def top_strap(self, x, y, mim):
        """TopMetal1 from a stack at (x, y) into the top plate of the MIM box."""
        inside = mim.left + PLATE_INSET + PLATE_OVERLAP if x < mim.left else \
            mim.right - PLATE_INSET - PLATE_OVERLAP
        self.canvas.box("TopMetal1", x, y - TM_HALF, inside, y + TM_HALF)

    def bottom_tab(self, x, y, mim):
        """Metal5 from a stack at (x, y) into the bottom plate of the MIM box."""
        canvas = self.canvas
        edge = mim.left - PLATE_GROWTH if x < mim.left else mim.right + PLATE_GROWTH
        half = TAB_WIDTH // 2
        canvas.horizontal("Metal5", x, edge, y, TAB_WIDTH)
        low, high = mim.bottom - PLATE_GROWTH + half, mim.top + PLATE_GROWTH - half
        if not low <= y <= high:
            into = min(max(y, low), high)
            canvas.vertical("Metal5", edge + half if x < mim.left else edge - half, y, into,
                            TAB_WIDTH)

    def stack(self, x, net, top, direction=0):
        """Vias from the net's track up to the metal top, on the track; with a direction, a row
        of cuts that way up to Metal5."""
        y = self.track_y(net)
        if direction:
            self.via_row(x, y, "Metal3", "Metal5", direction)
            if top != "Metal5":
                self.canvas.via(x, y, "Metal5", top)
        else:
            self.canvas.via(x, y, "Metal3", top)
        self.reach(self.channel_of(net), net, x)
        return y

    def input_pair(self, x):
        """Gate split and input capacitor from x on, their top plates joined on the gate node, the
        split's bottom plate on the PMOS gate and the input capacitor's on the RF input."""
        canvas = self.canvas
        split, match = self.block.device(SPLIT), self.block.device(INPUT)
        gate = x + ROW_GAP
        bottom_stack = gate + STACK_GAP
        gate_y = self.track_y(split.plus)
        mim = self.capacitor(SPLIT, bottom_stack + PLATE_CLEARANCE + PLATE_GROWTH, gate_y)
        self.top_strap(gate, self.stack(gate, split.plus, "TopMetal1", -1), mim)
        self.bottom_tab(bottom_stack, self.stack(bottom_stack, split.minus, "Metal5", 1), mim)

        # top plates bridged on TopMetal1 over the gap between the bottom plates
        self.input_mim = self.capacitor(INPUT, mim.right + 2 * PLATE_GROWTH + PLATE_CLEARANCE,
                                        gate_y)
        canvas.box("TopMetal1", mim.right - PLATE_INSET - PLATE_OVERLAP, gate_y - TM_HALF,
                   self.input_mim.left + PLATE_INSET + PLATE_OVERLAP, gate_y + TM_HALF)

        # bottom plate up to the TopMetal1 lead of the RF input, drawn with the pins
        feed = self.input_mim.right + TM_SPACE
        feed_y = self.input_mim.bottom - PLATE_GROWTH + TAB_WIDTH // 2
        self.bottom_tab(feed, feed_y, self.input_mim)
        canvas.via(feed, feed_y, "Metal5", "TopMetal1")
        self.feed = (feed, feed_y, match.minus)

    def side(self, devices, x, direction):
        """Resistor rows and capacitors outwards from x, to the right for direction 1; returns
        where the last one ends.

        A resistor is turned so that the risers of the core's nets are the shorter. A
        capacitor's top plate is strapped from a stack on its net's track, and its bottom plate
        tabbed from a stack nearer the plate.
        """
        for device in devices:
            if isinstance(device, Resistor):
                width = self.row_width(device)
                left = x + ROW_GAP - JOG if direction > 0 else x - ROW_GAP + JOG - width
                ends = self.resistor_row(device, left, direction > 0)
                (first_net, first), (last_net, last) = ends.items()
                if (self.core_riser(first, last_net) + self.core_riser(last, first_net)
                        < self.core_riser(first, first_net) + self.core_riser(last, last_net)):
                    ends = {last_net: first, first_net: last}
                for net, end in ends.items():
                    self.to_track(end, net)
                x = left + width if direction > 0 else left
                continue
            top = x + direction * ROW_GAP
            bottom = top + direction * STACK_GAP
            width = nm(device.width)
            clearance = PLATE_CLEARANCE + PLATE_GROWTH
            left = bottom + clearance if direction > 0 else bottom - clearance - width
            mim = self.capacitor(device.name, left, self.track_y(device.plus))
            self.top_strap(top, self.stack(top, device.plus, "TopMetal1", -direction), mim)
            self.bottom_tab(bottom, self.stack(bottom, device.minus, "Metal5", direction), mim)
            x = mim.right + PLATE_GROWTH if direction > 0 else mim.left - PLATE_GROWTH
        return x

    def sides(self):
        """Passives on the core's own nets to the right, the PMOS source's last with its bypass
        capacitor first, then the input pair; all others go to the left.

        Only the input pair's tracks run past the others, so the output track and the bypass
        path stay short, and no track runs under the pair's plates.
        """
        source = self.block.device(CORE[1]).source
        others = [device for device in self.passives if device.name not in (SPLIT, INPUT)]
        near = sorted((device for device in others if self.core & set(device.nets)),
                      key=lambda device: (source in device.nets, isinstance(device, Resistor)))
        self.input_pair(self.side(near, self.outer_x[1], 1))
        self.side([device for device in others if device not in near], self.outer_x[0], -1)

    def pins(self):
        canvas = self.canvas
        box = self.top.bbox()
        middle = snap((self.inner_x[0] + self.inner_x[1]) // 2)

        # supplies from the rings to the top and bottom edges
        ring_top = self.inner_y["pmos"][1] + RING_WIDTH // 2
        self.via_row(middle - CUT_PITCH, ring_top, "Metal1", "Metal2", 1)
        canvas.vertical("Metal2", middle, ring_top, box.top, STUB_WIDTH)
        canvas.pin("Metal2", "VDD", middle - STUB_WIDTH // 2, box.top - PIN_LENGTH,
                   middle + STUB_WIDTH // 2, box.top)
        ring_bottom = self.inner_y["nmos"][0] - RING_WIDTH // 2
        self.via_row(middle - CUT_PITCH, ring_bottom, "Metal1", "Metal2", 1)
        canvas.vertical("Metal2", middle, box.bottom, ring_bottom, STUB_WIDTH)
        canvas.pin("Metal2", "VSS", middle - STUB_WIDTH // 2, box.bottom,
                   middle + STUB_WIDTH // 2, box.bottom + PIN_LENGTH)

        # output down its riser beside the core, and the RF input down from its feed
        riser = self.risers["OUT"][0]
        canvas.vertical("Metal4", riser, box.bottom, self.track_y("OUT"), RISER_WIDTH)
        canvas.pin("Metal4", "OUT", riser - RISER_WIDTH // 2, box.bottom, riser + RISER_WIDTH // 2,
                   box.bottom + PIN_LENGTH)
        feed, feed_y, net = self.feed
        canvas.vertical("TopMetal1", feed, box.bottom, feed_y + TM_HALF, 2 * TM_HALF)
        canvas.pin("TopMetal1", net, feed - TM_HALF, box.bottom, feed + TM_HALF,
                   box.bottom + PIN_LENGTH)

    def draw(self):
        self.passives = [device for device in self.block.devices
                         if device.group not in ("nmos", "pmos")]
        self.core = {net for name in CORE for net in self.block.device(name).nets} - set(TIES)
        self.rows()
        self.terminals()
        self.plan_rings()
        self.resistor_bottom = self.inner_y["nmos"][0] - RING_WIDTH + passive.TERMINAL_OFFSET
        self.floor = self.inner_y["nmos"][0] - RING_WIDTH + PLATE_GROWTH
        self.place_rows()
        self.rings()
        self.routes()
        self.sides()
        self.draw_tracks()
        self.bypass()
        self.pins()

    def write(self, path):
        box = self.top.bbox()
        self.top.transform(pya.Trans(-box.left, -box.bottom))
        self.layout.write(str(path))


def main(description_path, gds_path):
    block = Block.from_json(Path(description_path).read_text())
    lna = Lna(block)
    lna.draw()
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    lna.write(gds_path)


main(description, gds)  # noqa: F821 (set by klayout -rd)
