import klayout.db as db
import pytest

from ninversionsizer.layout import check as layout_check
from ninversionsizer.mixer import description as mixer
from ninversionsizer.devices import Block, Mos, Resistor
from ninversionsizer.layout.check import check

POLY = (5, 0)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)

RINGS = ("quad",)
MATCHED = ("quad",)
MIRRORED = (("IFP", "IFN"),)

# Ring around the row at y 500..2500, four sides with the right one in two pieces
RING = ((-3000, -3000, 13000, -2000), (-3000, 4000, 13000, 5000), (-3000, -2000, -2000, 4000),
        (12000, -2000, 13000, 1250), (12000, 1250, 13000, 4000))
ROW = (("DUMMY_quad_left", 0), ("MA1_1", 2000), ("MA2_1", 7000), ("DUMMY_quad_right", 9000))
ROUTE = ((METAL1, 0, 7500, 1500, 8000), (VIA1, 1100, 7600, 1400, 7900),
         (METAL2, 1000, 2000, 1500, 8000))


def describe(path, name="tiny"):
    block = Block(name, ("IFP", "IFN", "VSS"), (
        Mos("MA1_1", "IFP", "GP", "LON", "VSS", 2.0, 0.35, 2, group="quad"),
        Mos("MA2_1", "IFN", "GN", "LON", "VSS", 2.0, 0.35, 2, group="quad"),
        Resistor("RLP", "IFP", "IFN", 0.5, 2.0, 2, group="loads")))
    path.write_text(block.check().to_json())
    return path


def draw(path, name="tiny", gaps=None, contact_gap=None, omit=None, reverse=False, shift=0,
         labels=("IFP", "IFN"), dummy_height=2000):
    gaps = gaps or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def box(cell, layer, left, bottom, right, upper):
        cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, upper))

    # units in a row cell
    row = layout.create_cell("quad_row")
    units = [(unit, x) for unit, x in ROW if unit != omit]
    for unit, x in reversed(units) if reverse else units:
        wrapper = layout.create_cell(unit)
        box(wrapper, POLY, 0, 0, 1000, dummy_height if unit.startswith("DUMMY") else 2000)
        row.insert(db.CellInstArray(wrapper.cell_index(), db.Trans(db.Vector(x, 0))))
    top.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Vector(0, 500))))

    # guard ring
    for layer in (ACTIV, PSD, METAL1):
        for index, (left, bottom, right, upper) in enumerate(RING):
            if index == len(RING) - 1:
                bottom += gaps.get(layer, 0)
            box(top, layer, left, bottom, right, upper)

    # contacts on the ring centre line
    sides = range(-2500, 4501, 500)
    right = list(sides)
    if contact_gap is not None:
        after = 1160 + contact_gap
        right = [y for y in sides if y <= 1000] + [after] + [y for y in sides if y >= after + 500]
    centres = [(x, y) for x in range(-2500, 12501, 500) for y in (-2500, 4500)]
    centres += [(-2500, y) for y in sides] + [(12500, y) for y in right]
    for x, y in centres:
        box(top, CONT, x - 80, y - 80, x + 80, y + 80)

    # IF routes, IFN mirrored about x = 5 um
    for layer, left, bottom, right_edge, upper in ROUTE:
        box(top, layer, left, bottom, right_edge, upper)
        box(top, layer, 10000 - right_edge + shift, bottom, 10000 - left + shift, upper)
    for net, layer, point in zip(labels, ((8, 25), (10, 25)), ((200, 7750), (8750 + shift, 7000))):
        top.shapes(layout.layer(*layer)).insert(db.Text(net, db.Trans(db.Vector(*point))))

    layout.write(str(path))
    return path


def run(tmp_path, rings=RINGS, matched=MATCHED, mirrored=MIRRORED, **options):
    gds = draw(tmp_path / "tiny.gds", **options)
    return check(gds, describe(tmp_path / "tiny.json"), rings, matched, mirrored)


def test_clean_layout_passes(tmp_path):
    assert run(tmp_path) == []


@pytest.mark.parametrize("layer, item", [
    (ACTIV, "tap diffusion"), (PSD, "tap diffusion"), (METAL1, "Metal1 over the tap")])
def test_ring_gap_of_one_grid_step(tmp_path, layer, item):
    assert run(tmp_path, gaps={layer: 0}) == []

    problems = run(tmp_path, gaps={layer: 5})
    opened = f"quad guard ring: {item} is open near x="
    assert any(problem.startswith(opened) for problem in problems)
    if layer == METAL1:
        assert len(problems) == 1


def test_contact_gap(tmp_path):
    assert run(tmp_path, contact_gap=1200) == []
    assert run(tmp_path, contact_gap=1205) == [
        "quad guard ring: contact row is open near x=13.180, y=1.682 um (a gap of 1.2 um or more)"]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("omit, message", [
    ("DUMMY_quad_left", "no dummy at the left end (MA1_1 is first)"),
    ("DUMMY_quad_right", "no dummy at the right end (MA2_1 is last)")])
def test_missing_dummy(tmp_path, omit, message, reverse):
    problems = run(tmp_path, omit=omit, reverse=reverse)
    assert problems == [f"quad row at y=1.500 um: {message}"]


@pytest.mark.parametrize("dummy_height", [1980, 2020])
def test_dummies_of_another_height(tmp_path, dummy_height):
    assert run(tmp_path, dummy_height=dummy_height) == []


@pytest.mark.parametrize("shift, passes", [(0, True), (5, True), (10, False)])
def test_mirrored_routes(tmp_path, shift, passes):
    problems = run(tmp_path, shift=shift)
    assert (problems == []) == passes
    if not passes:
        assert problems[0].startswith("IFP and IFN routes are not mirror images on Metal1: ")


def test_missing_label(tmp_path):
    assert run(tmp_path, labels=("IFP", "IF")) == ["IFN: no label in the top cell"]


def test_unplaced_devices(tmp_path):
    problems = run(tmp_path, matched=("quad", "loads"))
    assert problems == ["loads: no device of the group is placed in the layout"]
    assert run(tmp_path, omit="MA1_1") == ["quad: MA1_1 is not placed"]


def test_bad_files(tmp_path):
    description = describe(tmp_path / "tiny.json")
    valid = draw(tmp_path / "valid.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(valid[:len(valid) // 2])
    garbage = tmp_path / "garbage.gds"
    garbage.write_text("not a layout\n")
    for gds, fault in ((tmp_path / "missing.gds", "is missing"), (truncated, "is garbled"),
                       (garbage, "is not a GDS stream")):
        problems = check(gds, description, RINGS, MATCHED, MIRRORED)
        assert len(problems) == 1 and problems[0].startswith(f"GDS {gds} {fault}")

    gds = tmp_path / "valid.gds"
    missing = tmp_path / "missing.json"
    assert check(gds, missing, RINGS, MATCHED, MIRRORED) == [f"description {missing} is missing"]
    description.write_text("{")
    assert check(gds, description, RINGS, MATCHED, MIRRORED)[0].startswith(
        f"description {description} is not valid")


def test_top_cell_named_after_block(tmp_path):
    assert run(tmp_path, name="other") == ["top cell is other, not tiny"]


def test_main(tmp_path, monkeypatch, capsys):
    for option, value in zip(layout_check.OPTIONS, (RINGS, MATCHED, MIRRORED)):
        monkeypatch.setattr(mixer, option, value, raising=False)
    folder = tmp_path / "mixer"
    folder.mkdir()
    describe(folder / "mixer.json", name="mixer")

    draw(folder / "mixer.gds", name="mixer")
    assert layout_check.main(["mixer", "--build", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "layout check: pass\n"

    draw(folder / "mixer.gds", name="mixer", gaps={METAL1: 5})
    assert layout_check.main(["mixer", "--build", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "layout check: 1 problem"

    monkeypatch.delattr(mixer, "LAYOUT_MIRRORED")
    with pytest.raises(SystemExit, match="lacks LAYOUT_MIRRORED"):
        layout_check.main(["mixer", "--build", str(tmp_path)])


NWELL = (31, 0)


def draw_well(path, implant=False, well=(-4000, -4000, 14000, 6000), gap=0):
    """A PMOS row in an ntap ring, the ring's right side cut by gap."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wells")

    def box(cell, layer, left, bottom, right, upper):
        cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, upper))

    for unit, x in (("MP1", 0), ("MP2", 5000)):
        wrapper = layout.create_cell(unit)
        box(wrapper, POLY, 0, 0, 1000, 2000)
        box(wrapper, ACTIV, -300, 500, 1300, 1500)
        box(wrapper, PSD, -480, 320, 1480, 1680)
        top.insert(db.CellInstArray(wrapper.cell_index(), db.Trans(db.Vector(x, 0))))
    for index, (left, bottom, right, upper) in enumerate(RING):
        if index == len(RING) - 1:
            bottom += gap
        for layer in (ACTIV, METAL1) + ((PSD,) if implant else ()):
            box(top, layer, left, bottom, right, upper)
    for x in range(-2500, 12501, 500):
        for y in (-2500, 4500):
            box(top, CONT, x - 80, y - 80, x + 80, y + 80)
    for y in range(-2500, 4501, 500):
        for x in (-2500, 12500):
            box(top, CONT, x - 80, y - 80, x + 80, y + 80)
    if well:
        box(top, NWELL, *well)
    layout.write(str(path))
    return path


def describe_well(path, kinds=("sg13_lv_pmos", "sg13_lv_pmos")):
    block = Block("wells", ("OUT", "VDD"), tuple(
        Mos(name, "OUT", "OUT", "VDD", "VDD", 2.0, 0.13, 2, group="pmos", kind=kind)
        for name, kind in zip(("MP1", "MP2"), kinds)))
    path.write_text(block.check().to_json())
    return path


def run_well(tmp_path, kinds=("sg13_lv_pmos", "sg13_lv_pmos"), **options):
    gds = draw_well(tmp_path / "wells.gds", **options)
    return check(gds, describe_well(tmp_path / "wells.json", kinds), ("pmos",), (), ())


def test_ntap_ring_passes(tmp_path):
    assert run_well(tmp_path) == []


def test_ntap_ring_gap(tmp_path):
    problems = run_well(tmp_path, gap=5)
    assert any(problem.startswith("pmos guard ring: tap diffusion is open near x=")
               for problem in problems)


def test_ptap_ring_around_pmos(tmp_path):
    problems = run_well(tmp_path, implant=True)
    assert problems[0].startswith("pmos guard ring: tap diffusion is open")


def test_ntap_ring_out_of_the_well(tmp_path):
    problems = run_well(tmp_path, well=None)
    assert problems[0].startswith("pmos guard ring: tap diffusion is open")


def test_well_only_under_the_ring(tmp_path):
    gds = draw_well(tmp_path / "wells.gds", well=None)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    donut = db.Region(db.Box(-3500, -3500, 13500, 5500)) - db.Region(db.Box(-1500, -1500, 11500,
                                                                            3500))
    top.shapes(layout.layer(*NWELL)).insert(donut)
    layout.write(str(gds))
    problems = check(gds, describe_well(tmp_path / "wells.json"), ("pmos",), (), ())
    assert problems == ["pmos guard ring: no one n-well holds the ring and all inside it "
                        "(ring at x=5.000, y=1.000 um)"]


def test_ring_group_of_both_kinds(tmp_path):
    problems = run_well(tmp_path, kinds=("sg13_lv_pmos", "sg13_lv_nmos"))
    assert problems == ["pmos: the group mixes NMOS and PMOS, so no one ring kind fits it"]
