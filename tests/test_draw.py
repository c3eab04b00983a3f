import time
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from fuma.draw import Canvas, DrawError, check_areas, check_contact_space, draw_cell
from fuma.layers import LAYERS
from fuma.rules import rule
from fuma.template import snap
from fuma.stick import RAILS, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["INV_X1", "MAJ3_X1"]
SITE = 0.48
TRACK = 0.42
LANDING = (0.21, 0.29)
PAD_SIDE = 0.085
DBU = 0.001


class Drawn:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYERS[name]))).merged()

    def labels(self):
        layer = self.layout.layer(*LAYERS["Metal1.text"])
        return [(shape.text_string, db.Point(shape.text.x, shape.text.y))
                for shape in self.cell.shapes(layer).each() if shape.is_text()]


def units(value):
    return int(round(value / DBU))


def spot(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def centred(point, size):
    half_width, half_height = units(size[0]) // 2, units(size[1]) // 2
    return db.Box(point.x - half_width, point.y - half_height, point.x + half_width, point.y + half_height)


def inside(box, region):
    return (db.Region(box) - region).is_empty()


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, tmp_path_factory):
    cell = request.param
    path = tmp_path_factory.mktemp(cell) / f"{cell}.gds"
    canvas, stick, routing = draw_cell(ROOT / "spice" / f"{cell}.spice", path)
    netlist = read_netlist(ROOT / "spice" / f"{cell}.spice")
    return cell, netlist, canvas, Drawn(path)


def test_whole_sites(drawn):
    _, _, _, gds = drawn
    boundary = gds.region("prBoundary").bbox()
    assert (boundary.left, boundary.bottom, boundary.top) == (0, 0, units(5.04))
    sites = boundary.right / units(SITE)
    assert sites == int(sites) and sites >= 1


def test_labels_on_pin_metal(drawn):
    _, netlist, _, gds = drawn
    metal, pin = gds.region("Metal1"), gds.region("Metal1.pin")
    labels = gds.labels()
    assert sorted(text for text, _ in labels) == sorted(netlist.ports)
    for text, point in labels:
        assert inside(spot(point).bbox(), metal), text
        assert inside(spot(point).bbox(), pin), text


def test_pin_landing(drawn):
    _, _, _, gds = drawn
    pin = gds.region("Metal1.pin")
    metal2 = gds.region("Metal2")
    width = gds.region("prBoundary").bbox().right
    space = units(rule("M2.b")) - 1
    via = rule("V1.a")
    pad = (via + 2 * rule("M2.c"), via + 2 * rule("M2.c1"))
    for text, point in gds.labels():
        if text in RAILS.values():
            continue
        shape = pin.interacting(spot(point))
        assert not shape.is_empty(), text
        landings = []
        for k in range(1, width // units(SITE)):
            for j in range(13):
                centre = db.Point(k * units(SITE), j * units(TRACK))
                metal1 = any(inside(centred(centre, size), shape) for size in (LANDING, LANDING[::-1]))
                clear = any(metal2.interacting(db.Region(centred(centre, size).enlarged(space, space))).is_empty()
                            for size in (pad, pad[::-1]))
                if metal1 and clear:
                    landings.append((k, j))
        assert landings, f"pin {text} has no on-grid landing"


def test_contact_keeps_off_pad_side(drawn):
    _, _, _, gds = drawn
    activ, well = gds.region("Activ"), gds.region("NWell")
    strips = activ.interacting(gds.region("GatPoly"))
    assert strips.count() >= 2
    margin = units(PAD_SIDE)
    checked = 0
    for polygon in strips.each():
        strip = db.Region(polygon)
        pmos = not strip.inside(well).is_empty()
        contacts = gds.region("Cont").inside(strip)
        assert not contacts.is_empty()
        for contact in contacts.each():
            box = contact.bbox()
            grown = db.Box(box.left, box.bottom - margin, box.right, box.top) if pmos else \
                db.Box(box.left, box.bottom, box.right, box.top + margin)
            assert inside(grown, strip), f"contact at {box} is within {PAD_SIDE} um of the pad side"
            checked += 1
    assert checked > 0


def test_metal1_nets_apart(drawn):
    _, _, canvas, _ = drawn
    regions = {net: db.Region([shape.to_itype(DBU) for shape in shapes]).merged()
               for net, shapes in canvas.nets.items()}
    for first, second in combinations(sorted(regions), 2):
        assert regions[first].interacting(regions[second]).is_empty(), f"{first} touches {second}"


@pytest.mark.parametrize("cell", CELLS)
def test_rebuild_identical(tmp_path, cell):
    spice = ROOT / "spice" / f"{cell}.spice"
    draw_cell(spice, tmp_path / "first.gds")
    time.sleep(1.1)
    draw_cell(spice, tmp_path / "second.gds")
    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()


@pytest.mark.parametrize("cell", CELLS)
def test_rebuild_identical_shapes(tmp_path, cell):
    spice = ROOT / "spice" / f"{cell}.spice"
    draw_cell(spice, tmp_path / "first.gds")
    draw_cell(spice, tmp_path / "second.gds")
    first, second = Drawn(tmp_path / "first.gds"), Drawn(tmp_path / "second.gds")
    for name in LAYERS:
        assert (first.region(name) ^ second.region(name)).is_empty(), name
    assert first.labels() == second.labels()


# a diffusion contact needs Cnt.c + Cnt.a + 0.085 um of width
@pytest.mark.parametrize("width, draws", [(0.315, True), (0.31, False)])
def test_narrowest_contacted_device(tmp_path, width, draws):
    spice = tmp_path / "NARROW.spice"
    spice.write_text(".subckt NARROW A Y VDD VSS\n"
                     f"xn Y A VSS VSS sg13_lv_nmos w={width}u l=0.13u\n"
                     "xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n")
    if draws:
        draw_cell(spice, tmp_path / "NARROW.gds")
    else:
        with pytest.raises(DrawError, match="no room for a contact on VSS"):
            draw_cell(spice, tmp_path / "NARROW.gds")


# tap columns from 17 sites; a stick has an odd number of columns, so a cell with devices is an even number of sites
@pytest.mark.parametrize("count, sites", [(5, 16), (6, 18)])
def test_tap_column_limit(tmp_path, count, sites):
    spice = ROOT / "tests" / "cases" / f"inv_chain{count}.spice"
    out = tmp_path / f"INV_CHAIN{count}.gds"
    if sites > 16:
        with pytest.raises(DrawError, match=f"INV_CHAIN{count}: {sites} sites need tap columns, "
                                            "which the ordering does not place yet"):
            draw_cell(spice, out)
        assert not out.exists()
        return
    _, stick, _ = draw_cell(spice, out)
    assert len(stick.columns) + 1 == sites
    assert Drawn(out).region("prBoundary").bbox().right == units(sites * SITE)


# metal islands under M1.d or M2.d and contacts under Cnt.f are refused
@pytest.mark.parametrize("layer, rule_name", [("Metal1", "M1.d"), ("Metal2", "M2.d")])
@pytest.mark.parametrize("extra, refused", [(0.0, False), (-0.005, True)])
def test_metal_area_limit(layer, rule_name, extra, refused):
    canvas = Canvas("AREA")
    width = 0.2
    canvas.box(layer, 0, 0, width, snap(rule(rule_name) / width + extra))
    if refused:
        with pytest.raises(DrawError, match=f"AREA: a {layer} island .* under {rule_name}"):
            check_areas(canvas)
    else:
        check_areas(canvas)


def test_metal_area_counts_merged_islands():
    canvas = Canvas("AREA")
    canvas.box("Metal1", 0, 0, 0.2, 0.3)
    canvas.box("Metal1", 0, 0.3, 0.2, 0.45)
    check_areas(canvas)
    canvas.box("Metal1", 1, 0, 1.2, 0.3)
    with pytest.raises(DrawError, match="0.0600 um2"):
        check_areas(canvas)


@pytest.mark.parametrize("gates", [[0.0], [1.0, 0.0], [0.0, 1.0]])
def test_contact_space_limit(gates):
    reach = rule("Gat.a") / 2 + rule("Cnt.a") / 2 + rule("Cnt.f")
    check_contact_space("CELL", round(reach, 3), gates)
    with pytest.raises(DrawError, match="CELL: a diffusion contact at x = 0.25 um is 0.105 um from the gate at 0.0 um"):
        check_contact_space("CELL", round(reach - 0.005, 3), gates)
