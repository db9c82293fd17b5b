import argparse
import importlib
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import layers
from ..devices import Block, DescriptionError, Mos, Resistor
from ..layers import LAYERS

BUILD = Path(__file__).resolve().parents[2] / "build"
OPTIONS = ("LAYOUT_RINGS", "LAYOUT_MATCHED", "LAYOUT_MIRRORED")

# GDS layers
ACTIV = LAYERS["Activ"]
PSD = LAYERS["pSD"]
NWELL = LAYERS["NWell"]
CONT = LAYERS["Cont"]
METALS = tuple((name, LAYERS[name][0]) for name in layers.METALS)
VIAS = tuple((name, LAYERS[name][0]) for name in layers.VIAS)
LABEL_DATATYPES = (25, 2, 0)
GDS_HEADER = b"\x00\x06\x00\x02"

# Tolerances in um
CONTACT_REACH = 0.6
GRID_FORGIVENESS = 0.003


@dataclass(frozen=True)
class Unit:
    name: str
    group: str
    dummy: bool
    box: db.Box

    @property
    def x(self):
        return (self.box.left + self.box.right) / 2

    @property
    def y(self):
        return (self.box.bottom + self.box.top) / 2


def position(point, dbu):
    return f"x={point.x * dbu:.3f}, y={point.y * dbu:.3f} um"


def read_description(path, problems):
    path = Path(path)
    try:
        return Block.from_json(path.read_text())
    except FileNotFoundError:
        problems.append(f"description {path} is missing")
    except (DescriptionError, ValueError, TypeError, AttributeError, KeyError) as error:
        reason = str(error).removeprefix("garbled description: ")
        problems.append(f"description {path} is not valid: {reason}")
    except OSError as error:
        problems.append(f"description {path} cannot be read: {error}")
    return None


def read_layout(path, problems):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except FileNotFoundError:
        problems.append(f"GDS {path} is missing")
        return None
    except OSError as error:
        problems.append(f"GDS {path} cannot be read: {error}")
        return None
    if header != GDS_HEADER:
        problems.append(f"GDS {path} is not a GDS stream")
        return None

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        problems.append(f"GDS {path} is garbled: {error}")
        return None
    return layout


def find_top(layout, name, problems):
    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        problems.append("GDS holds no cell")
        return None
    if name not in tops:
        problems.append(f"top cell is {', '.join(tops)}, not {name}")
        return None
    if len(tops) > 1:
        others = ", ".join(top for top in tops if top != name)
        problems.append(f"GDS holds other top cells beside {name}: {others}")
    return layout.cell(name)


def unit_names(block):
    names = {}
    for device in block.devices:
        if isinstance(device, Resistor) and device.segments > 1:
            for segment in range(1, device.segments + 1):
                names[f"{device.name}_{segment}"] = device.group
        else:
            names[device.name] = device.group
    return names


def dummy_group(name, groups):
    owners = [group for group in groups if name.startswith(f"DUMMY_{group}_")]
    return max(owners, key=len) if owners else None


def placed_units(layout, top, names, groups):
    wanted = {}
    for cell in layout.each_cell():
        if cell.name in names:
            wanted[cell.cell_index()] = (cell.name, names[cell.name], False)
        elif (group := dummy_group(cell.name, groups)) is not None:
            wanted[cell.cell_index()] = (cell.name, group, True)
    holders = {cell.cell_index() for cell in layout.each_cell()
               if any(index in wanted for index in cell.called_cells())}

    # walk down to the wrappers
    units = []

    def visit(cell, trans):
        for instance in cell.each_inst():
            index = instance.cell_index
            if index not in wanted and index not in holders:
                continue
            child = layout.cell(index)
            for element in instance.cell_inst.each_cplx_trans():
                placement = trans * element
                if index in wanted:
                    name, group, dummy = wanted[index]
                    units.append(Unit(name, group, dummy, placement * child.bbox()))
                else:
                    visit(child, placement)

    visit(top, db.ICplxTrans())
    return units


def row_problems(group, units, dbu):
    # Units share a row where their outlines overlap in y; dummies may be a little shorter.
    rows = []
    for unit in sorted(units, key=lambda unit: unit.box.bottom):
        if rows and unit.box.bottom < max(member.box.top for member in rows[-1]):
            rows[-1].append(unit)
        else:
            rows.append([unit])

    problems = []
    for row in rows:
        row.sort(key=lambda unit: unit.x)
        where = f"{group} row at y={row[0].y * dbu:.3f} um"
        if not row[0].dummy:
            problems.append(f"{where}: no dummy at the left end ({row[0].name} is first)")
        if not row[-1].dummy:
            problems.append(f"{where}: no dummy at the right end ({row[-1].name} is last)")
    return problems


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def enclosing(region, extent):
    best = None
    for polygon in region.each_merged():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (db.Region(extent) - inside).is_empty():
                if best is None or polygon.bbox().area() < best.bbox().area():
                    best = polygon
                break
    return best


def opening(region, extent):
    # An open loop still spans the group, and its mouth is where the inside reaches the hull edge.
    best = None
    for polygon in region.each_merged():
        hull = polygon.bbox()
        if not extent.inside(hull):
            continue
        inside = (db.Region(hull) - db.Region(polygon)).interacting(db.Region(extent))
        mouth = inside.edges() & db.Region(hull).edges()
        if mouth.is_empty():
            continue
        if best is None or hull.area() < best[0].area():
            best = (hull, mouth.bbox().center())
    return best


def ring_problems(group, extent, taps, metal, contacts, dbu):
    covered = metal & taps
    reach = round(CONTACT_REACH / dbu)
    landed = contacts.inside(covered).sized(reach).merged()
    loops = (("tap diffusion", taps, ""),
             ("Metal1 over the tap", covered, ""),
             ("contact row", landed, f" (a gap of {2 * CONTACT_REACH:.1f} um or more)"))

    problems = []
    for item, region, note in loops:
        if enclosing(region, extent) is not None:
            continue
        gap = opening(region, extent)
        near = f" near {position(gap[1], dbu)}" if gap else ""
        problems.append(f"{group} guard ring: {item} is open{near}{note}")

    # ring outline for the routes
    ring = enclosing(taps, extent)
    if ring is not None:
        return problems, ring.bbox()
    gap = opening(taps, extent)
    return problems, gap[0] if gap else None


def ring_kind(block, group):
    """ntap for a group of PMOS alone, ptap for any group without PMOS, None if it mixes them."""
    pmos = [isinstance(device, Mos) and device.kind == "sg13_lv_pmos"
            for device in block.group(group)]
    if all(pmos):
        return "ntap"
    return None if any(pmos) else "ptap"


def well_problems(group, ring, wells, dbu):
    """The ring and all inside it lie in one n-well."""
    if any((db.Region(ring) - db.Region(well)).is_empty() for well in wells.each_merged()):
        return []
    return [f"{group} guard ring: no one n-well holds the ring and all inside it "
            f"(ring at {position(ring.center(), dbu)})"]


def label_seeds(layout, top, net):
    seeds = []
    for level, (_, layer) in enumerate(METALS):
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text.string == net:
                    seeds.append((level, db.Point(shape.text.x, shape.text.y)))
    return seeds


def trace(metals, vias, seeds):
    found = [db.Region() for _ in metals]
    for level, point in seeds:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        found[level] += metals[level].interacting(probe)

    # grow through the vias
    while True:
        area = sum(region.area() for region in found)
        for level, via in enumerate(vias):
            hits = via.interacting(found[level]) + via.interacting(found[level + 1])
            for side in (level, level + 1):
                found[side] = metals[side].interacting(found[side] + hits)
        if sum(region.area() for region in found) == area:
            return found


def mirror_problems(pair, layout, top, stack, outline):
    dbu = layout.dbu
    problems = []
    routes = []
    for net in pair:
        seeds = label_seeds(layout, top, net)
        if not seeds:
            problems.append(f"{net}: no label in the top cell")
            continue
        found = trace(*stack, seeds)
        if all(region.is_empty() for region in found):
            problems.append(f"{net}: the label at {position(seeds[0][1], dbu)} lies on no metal")
            continue
        if outline is not None:
            found = [region - db.Region(outline) for region in found]
        routes.append(found)
    if problems:
        return problems

    first, second = pair
    if all(region.is_empty() for route in routes for region in route):
        return [f"{first} and {second}: no route outside the guard rings"]

    # mirror about the vertical axis
    box = top.bbox()
    mirror = db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0))
    shrink = round(GRID_FORGIVENESS / dbu)
    for (name, _), mirrored, other in zip(METALS, routes[0], routes[1]):
        difference = mirrored.transformed(mirror) ^ other
        remains = difference.sized(-shrink)
        if remains.is_empty():
            continue
        worst = max(difference.interacting(remains).each(), key=lambda polygon: polygon.area())
        spot = worst.bbox()
        problems.append(
            f"{first} and {second} routes are not mirror images on {name}: largest difference "
            f"{spot.width() * dbu:.3f} x {spot.height() * dbu:.3f} um "
            f"at {position(spot.center(), dbu)}")
    return problems


def check(gds_path, description_path, rings, matched, mirrored):
    problems = []
    block = read_description(description_path, problems)
    layout = read_layout(gds_path, problems)
    if block is None or layout is None:
        return problems
    top = find_top(layout, block.name, problems)
    if top is None:
        return problems
    dbu = layout.dbu

    # placed units of each group
    names = unit_names(block)
    groups = set(block.groups()) | set(rings) | set(matched)
    units = placed_units(layout, top, names, groups)
    members = {}
    for group in dict.fromkeys((*rings, *matched)):
        placed = [unit for unit in units if unit.group == group]
        devices = {unit.name for unit in placed if not unit.dummy}
        if not block.group(group):
            problems.append(f"{group}: the description has no device in this group")
            continue
        if not devices:
            problems.append(f"{group}: no device of the group is placed in the layout")
            continue
        for name, owner in names.items():
            if owner == group and name not in devices:
                problems.append(f"{group}: {name} is not placed")
        members[group] = placed

    # matched rows
    for group in matched:
        if group in members:
            problems += row_problems(group, members[group], dbu)

    # guard rings, ptap around NMOS and ntap in an n-well around PMOS
    diffusion = flat(layout, top, ACTIV)
    implant = flat(layout, top, PSD)
    wells = flat(layout, top, NWELL)
    taps = {"ptap": diffusion & implant, "ntap": (diffusion & wells) - implant}
    metal = flat(layout, top, (METALS[0][1], 0))
    contacts = flat(layout, top, CONT)
    outline = None
    for group in rings:
        if group not in members:
            continue
        kind = ring_kind(block, group)
        if kind is None:
            problems.append(f"{group}: the group mixes NMOS and PMOS, so no one ring kind fits it")
            continue
        extent = db.Box()
        for unit in members[group]:
            extent += unit.box
        found, ring = ring_problems(group, extent, taps[kind], metal, contacts, dbu)
        problems += found
        if ring is not None and kind == "ntap":
            problems += well_problems(group, ring, wells, dbu)
        if ring is not None:
            outline = ring if outline is None else outline + ring

    # mirrored routes
    stack = ([flat(layout, top, (layer, 0)) for _, layer in METALS],
             [flat(layout, top, (layer, 0)) for _, layer in VIAS])
    for pair in mirrored:
        problems += mirror_problems(tuple(pair), layout, top, stack, outline)
    return problems


def block_options(block):
    name = f"ninversionsizer.{block}.description"
    if not block.isidentifier():
        sys.exit(f"layout check: {block!r} is not a block name")
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        sys.exit(f"layout check: there is no block module {name}")
    missing = [option for option in OPTIONS if not hasattr(module, option)]
    if missing:
        sys.exit(f"layout check: {name} lacks {', '.join(missing)}")
    return [getattr(module, option) for option in OPTIONS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.layout.check",
                                     description="Check guard rings, dummies and mirrored routes.")
    parser.add_argument("block", help="block name, for example mixer")
    parser.add_argument("--build", type=Path, default=BUILD, help="build folder")
    arguments = parser.parse_args(argv)

    rings, matched, mirrored = block_options(arguments.block)
    folder = arguments.build / arguments.block
    problems = check(folder / f"{arguments.block}.gds", folder / f"{arguments.block}.json",
                     rings, matched, mirrored)

    for problem in problems:
        print(problem)
    if problems:
        print(f"layout check: {len(problems)} problem{'s' if len(problems) > 1 else ''}")
        return 1
    print("layout check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
