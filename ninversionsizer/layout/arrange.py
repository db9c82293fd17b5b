"""Placement orders of the mixer's matched groups; no KLayout needed."""

from dataclasses import dataclass

SWAP = {"MA1": "MA2", "MA2": "MA1", "MB1": "MB2", "MB2": "MB1", "MR1": "MR2", "MR2": "MR1"}
SWITCH_ORDER = ("MA1", "MB2", "MB1", "MA2")


def count_units(block, names):
    return {name: len([device for device in block.group("quad")
                       if device.name.rsplit("_", 1)[0] == name]) for name in names}


def quad_rows(block):
    """Unit names of rows A and B without their dummies; row B is row A with P and N swapped."""
    units = count_units(block, list(SWAP))
    per_switch = units["MA1"]
    if per_switch < 2 or per_switch % 2 or any(units[name] != per_switch for name in SWITCH_ORDER):
        raise ValueError(f"the quad pattern needs the same even number of units per switch, not {units}")
    if units["MR1"] != units["MR2"]:
        raise ValueError("the replica needs as many units on LOP as on LON")

    # A half row of an odd number of pairs ends on MA1 and MB2, which the mirror balances.
    left = (list(SWITCH_ORDER) * (per_switch // 4 + 1))[:per_switch]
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


@dataclass(frozen=True)
class Segment:
    """One load segment; link is the chain step from the IF end, 0 for the segment on the IF pin."""
    name: str
    load: str
    position: int
    link: int

    @property
    def if_end(self):
        """Terminal towards the IF pin: the bottom one on even links."""
        return "bottom" if self.link % 2 == 0 else "top"

    @property
    def supply_end(self):
        return "top" if self.link % 2 == 0 else "bottom"


def load_segments(segments, loads=("RLP", "RLN")):
    """Interleaved load segments, left to right, between the two dummy positions.

    RLP takes the even positions and RLN the odd ones, and each chain starts at its outer end,
    so the mirror about the axis maps every RLP segment onto the RLN segment of the same link.
    Segment names follow the netlist, which numbers them from the supply end.
    """
    if segments < 1:
        raise ValueError(f"a load needs at least one segment, not {segments}")
    plus, minus = loads
    placed = []
    for link in range(segments):
        number = segments - link
        placed.append(Segment(f"{plus}_{number}", plus, 2 * link, link))
        placed.append(Segment(f"{minus}_{number}", minus, 2 * segments - 1 - 2 * link, link))
    return sorted(placed, key=lambda segment: segment.position)
