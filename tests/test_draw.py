import time
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from fuma import kitdrc
from fuma.draw import (Canvas, DrawError, check_access, check_areas, check_contact_space, check_spacing, close_notches,
                        draw_cell, draw_frame)
from fuma.layers import LAYERS
from fuma.rules import rule
from fuma.template import Template, pads_apart, snap
from fuma.views.lef import grid_access
from fuma.stick import RAILS, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["INV_X1", "MAJ3_X1"]
SITE = 0.48
TRACK = 0.42
LANDING = (0.21, 0.29)
ROUTER_PAD = (0.21, 0.29)
PAD_SIDE = 0.09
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
                clear = metal2.interacting(db.Region(centred(centre, ROUTER_PAD).enlarged(space, space))).is_empty()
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


# a diffusion contact needs Cnt.c + Cnt.a + the pad side margin (0.09 um) of width; under 0.37 um the pad moved off
# the output strap comes within M1.b of the VSS rail stack's last contact, and the placement takes a fourth site
@pytest.mark.parametrize("width, sites", [(0.37, 3), (0.365, 4), (0.32, 4), (0.315, None)])
def test_narrowest_contacted_device(tmp_path, width, sites):
    spice = tmp_path / "NARROW.spice"
    spice.write_text(".subckt NARROW A Y VDD VSS\n"
                     f"xn Y A VSS VSS sg13_lv_nmos w={width}u l=0.13u\n"
                     "xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n")
    if sites:
        canvas, _, _ = draw_cell(spice, tmp_path / "NARROW.gds")
        assert canvas.region("prBoundary").bbox().width() == units(sites * SITE)
        assert kitdrc.run(tmp_path / "NARROW.gds", "NARROW", tmp_path / "drc") == {}
    else:
        with pytest.raises(DrawError, match=f"no room for a contact on .* where the NMOS diffusion is {width} um wide"):
            draw_cell(spice, tmp_path / "NARROW.gds")
        assert not (tmp_path / "NARROW.gds").exists()


def ties(gds):
    """x centres of the Activ that crosses from the p+ tap row towards the inner ring, below the NMOS strips."""
    template = Template()
    y = units((template.ptap.top + template.nmos.bottom) / 2)
    width = gds.region("prBoundary").bbox().right
    line = db.Region(db.Box(-units(1), y, width + units(1), y + 1))
    return sorted(polygon.bbox().center().x for polygon in (gds.region("Activ") & line).each())


# tap columns from 17 sites
@pytest.mark.parametrize("case, sites, taps", [("inv_chain8_x2", 16, 0), ("inv_chain9", 18, 1)])
def test_tap_column_limit(tmp_path, case, sites, taps):
    out = tmp_path / f"{case}.gds"
    _, stick, _ = draw_cell(ROOT / "tests" / "cases" / f"{case}.spice", out)
    gds = Drawn(out)
    width = gds.region("prBoundary").bbox().right
    assert width == units(sites * SITE)
    assert [column.kind for column in stick.columns].count("tap") == taps
    found = ties(gds)
    assert (found[0], found[-1]) == (0, width)
    assert len(found) == 2 + taps
    assert all(0 < x < width for x in found[1:-1])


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


# the drawing's own spacing checks
SPACE_CASES = [("Metal1", "M1.b", 0.175, True), ("Metal1", "M1.b", 0.18, False),
               ("Metal2", "M2.b", 0.205, True), ("Metal2", "M2.b", 0.21, False)]


@pytest.mark.parametrize("left, right", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("layer, rule_name, gap, refused", SPACE_CASES)
def test_spacing_of_two_nets(layer, rule_name, gap, refused, left, right):
    canvas = Canvas("SPACE")
    canvas.box(layer, 0, 0, 0.3, 1.0, left)
    canvas.box(layer, round(0.3 + gap, 3), 0, 1.0, 1.0, right)
    if refused:
        with pytest.raises(DrawError, match=f"SPACE: {layer} of A and B come closer than {rule_name}"):
            check_spacing(canvas)
    else:
        check_spacing(canvas)


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_touching_nets(layer):
    canvas = Canvas("TOUCH")
    canvas.box(layer, 0, 0, 0.5, 1.0, "A")
    canvas.box(layer, 0.4, 0, 1.0, 1.0, "B")
    with pytest.raises(DrawError, match=f"TOUCH: {layer} of A and B come closer"):
        check_spacing(canvas)


def u_shape(canvas, gap, net="A"):
    """Two arms of one net joined at the bottom, gap um apart."""
    canvas.box("Metal1", 0, 0, 0.3, 1.0, net)
    canvas.box("Metal1", round(0.3 + gap, 3), 0, 1.0, 1.0, net)
    canvas.box("Metal1", 0, 0, 1.0, 0.3, net)


@pytest.mark.parametrize("gap, refused", [(0.175, True), (0.18, False)])
def test_notch_inside_one_net(gap, refused):
    canvas = Canvas("NOTCH")
    u_shape(canvas, gap)
    if refused:
        with pytest.raises(DrawError, match="NOTCH: Metal1 of A has a notch under M1.b"):
            check_spacing(canvas)
    else:
        check_spacing(canvas)


def test_close_notch_inside_one_net():
    canvas = Canvas("NOTCH")
    u_shape(canvas, 0.1)
    close_notches(canvas)
    metal = canvas.region("Metal1").merged()
    assert metal.count() == 1 and metal.is_box()
    assert metal.bbox() == db.Box(0, 0, units(1.0), units(1.0))
    check_spacing(canvas)


def test_close_gap_inside_one_net():
    canvas = Canvas("GAP")
    canvas.box("Metal1", 0, 0, 0.3, 1.0, "A")
    canvas.box("Metal1", 0.4, 0, 1.0, 1.0, "A")
    close_notches(canvas)
    assert canvas.region("Metal1").merged().count() == 1
    check_spacing(canvas)


def test_close_notches_leaves_two_nets_apart():
    canvas = Canvas("TWO")
    canvas.box("Metal1", 0, 0, 0.3, 1.0, "A")
    canvas.box("Metal1", 0.4, 0, 1.0, 1.0, "B")
    close_notches(canvas)
    assert canvas.region("Metal1").merged().count() == 2
    assert (canvas.region("Metal1").merged() ^ db.Region([db.Box(0, 0, 300, 1000), db.Box(400, 0, 1000, 1000)])).is_empty()
    with pytest.raises(DrawError, match="TWO: Metal1 of A and B come closer than M1.b"):
        check_spacing(canvas)


# outline and tap columns

SPICE_CELLS = ["INV_X1", "BUF_X2", "TIE", "MIN3_X1", "MAJ3_X1", "FILL1", "FILL4"]


@pytest.mark.parametrize("cell", SPICE_CELLS)
def test_one_digibnd_on_the_outline(tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    draw_cell(ROOT / "spice" / f"{cell}.spice", out)
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert LAYERS["DigiBnd"] == (16, 0)
    shapes = list(top.shapes(layout.layer(16, 0)).each())
    outline = db.Region(top.shapes(layout.layer(*LAYERS["prBoundary"]))).bbox()
    assert len(shapes) == 1
    assert shapes[0].is_box() and shapes[0].box == outline
    assert (outline.left, outline.bottom, outline.top) == (0, 0, units(5.04))


def test_tap_column_passes_the_deck(tmp_path):
    canvas = Canvas("TAP20")
    draw_frame(canvas, Template(), 20, taps=[], tap_x=[4.8])
    canvas.save(tmp_path / "TAP20.gds")
    assert kitdrc.run(tmp_path / "TAP20.gds", "TAP20", tmp_path / "drc") == {}


# a diffusion wider than the gate beyond its contact steps down Gat.d short of that gate; the first MAJ3P_X1
# choice stepped down 0.04 um from it
def test_unequal_widths_across_a_contact_pass_the_deck(tmp_path):
    draw_cell(ROOT / "tests" / "cases" / "maj3_unequal.spice", tmp_path / "MAJ3_UNEQUAL.gds")
    assert kitdrc.run(tmp_path / "MAJ3_UNEQUAL.gds", "MAJ3_UNEQUAL", tmp_path / "drc") == {}


# listed misses of the sizing record: candidates that the synthesiser cannot draw yet (todo:SIZING_FOLDS and
# todo:SIZING_NARROW in signoff/pending)
@pytest.mark.xfail(strict=True, raises=DrawError, reason="a folded mirror stage finds no routed order: no track left for a net")
@pytest.mark.parametrize("case", ["maj3_wide_gate", "fa_wide_carry"])
def test_folded_mirror_stage_draws(tmp_path, case):
    spice = ROOT / "tests" / "cases" / f"{case}.spice"
    draw_cell(spice, tmp_path / f"{case}.gds")


@pytest.mark.xfail(strict=True, raises=DrawError, reason="a 0.63 um PMOS in the MIN3 network leaves no room for a VDD contact")
def test_narrow_min3_network_draws(tmp_path):
    draw_cell(ROOT / "tests" / "cases" / "maj3_narrow_pmos.spice", tmp_path / "maj3_narrow_pmos.gds")


def landing_canvas(points, labels=None):
    canvas = Canvas("ACCESS")
    canvas.box("prBoundary", 0, 0, 1.92, 5.04)
    for net, (x, y) in points.items():
        canvas.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145, net)
    for net, (x, y) in (points if labels is None else labels).items():
        canvas.label(net, x, y)
    return canvas


@pytest.mark.parametrize("second", [(0.96, 2.94), (0.96, 2.1)])
def test_access_refuses_neighbour_labels(second):
    canvas = landing_canvas({"A": (0.96, 2.52), "B": second})
    with pytest.raises(DrawError, match="labels of A and B stand too close"):
        check_access(canvas, ["A", "B"])


@pytest.mark.parametrize("second", [(1.44, 2.52), (1.44, 2.94), (0.96, 3.36)])
def test_access_takes_labels_apart(second):
    check_access(landing_canvas({"A": (0.96, 2.52), "B": second}), ["A", "B"])


def test_access_refuses_a_pin_without_landing():
    canvas = landing_canvas({"A": (0.96, 2.52)})
    canvas.box("Metal1", 1.4, 2.4, 1.56, 2.7, "B")
    with pytest.raises(DrawError, match="no access point on B"):
        check_access(canvas, ["A", "B"])


def test_access_refuses_a_pin_without_label():
    canvas = landing_canvas({"A": (0.96, 2.52), "B": (1.44, 2.52)}, labels={"A": (0.96, 2.52)})
    with pytest.raises(DrawError, match="pin B has 0 labels"):
        check_access(canvas, ["A", "B"])


def test_access_refuses_a_label_off_its_access_point():
    # B's strap is 0.16 um wide above its landing, too narrow for a router via's landing at 2.94 um
    canvas = landing_canvas({"A": (0.96, 2.52), "B": (1.44, 2.52)}, labels={"A": (0.96, 2.52), "B": (1.44, 2.94)})
    canvas.box("Metal1", 1.36, 2.52, 1.52, 3.2, "B")
    with pytest.raises(DrawError, match=r"label of B at \(1.440, 2.940\) is no access point"):
        check_access(canvas, ["A", "B"])


def test_access_checks_the_labelled_points_and_not_another_set():
    # A's second landing would stand apart from B, but A is labelled next to B on their column
    canvas = landing_canvas({"A": (0.96, 2.52), "B": (0.96, 2.94)})
    canvas.box("Metal1", 0.855, 0.695, 1.065, 0.985, "A")
    with pytest.raises(DrawError, match="labels of A and B stand too close"):
        check_access(canvas, ["A", "B"])


# a Metal2 bar beside the landing: the router's 0.21 um pad (the kit's Via2 pad) needs it 0.21 um off
@pytest.mark.parametrize("left, takes", [(1.275, True), (1.27, False)])
def test_access_pad_as_wide_as_the_kits_via2_pad(left, takes):
    canvas = landing_canvas({"A": (0.96, 2.52)})
    canvas.box("Metal2", left, 2.42, 1.8, 2.62)
    if takes:
        check_access(canvas, ["A"])
    else:
        with pytest.raises(DrawError, match="no access point on A"):
            check_access(canvas, ["A"])


@pytest.fixture(scope="module", params=CELLS + ["FA_X1", "FAP_X1"])
def labelled(request, tmp_path_factory):
    cell = request.param
    path = tmp_path_factory.mktemp(cell) / f"{cell}.gds"
    draw_cell(ROOT / "spice" / f"{cell}.spice", path)
    return cell, Drawn(path)


def test_labels_apart_for_router_vias(labelled):
    cell, gds = labelled
    points = [(text, point) for text, point in gds.labels() if text not in RAILS.values()]
    assert len(points) >= 2
    for (first, a), (second, b) in combinations(points, 2):
        assert pads_apart((a.x - b.x) * DBU, (a.y - b.y) * DBU), (cell, first, second)


def test_labels_on_access_points(labelled):
    cell, gds = labelled
    width = gds.region("prBoundary").bbox().right
    pins = {text: gds.region("Metal1.pin").interacting(spot(point)) for text, point in gds.labels()
            if text not in RAILS.values()}
    points = grid_access(width, units(5.04), pins, gds.region("Metal2"))
    for text, point in gds.labels():
        if text not in RAILS.values():
            assert (round(point.x * DBU, 3), round(point.y * DBU, 3)) in points[text], (cell, text)


# ranking of equal placements
class Ranked:
    def __init__(self, name, x, stick=None):
        self.name, self.breaks, self.x, self.sites, self.stick = name, 0, x, 4, stick

    def cost(self):
        return (0, 0)


def ranked_names(monkeypatch, sticks, variants):
    import fuma.draw as draw
    monkeypatch.setattr(draw, "sticks", lambda netlist, *args: sticks)
    monkeypatch.setattr(draw, "route", lambda stick, pins: stick)
    monkeypatch.setattr(draw, "routings", lambda stick, pins, failures: [(stick, variant, 4) for variant in variants[stick.name]])
    monkeypatch.setattr(draw, "place", lambda stick, routing, pins: routing)
    netlist = type("Netlist", (), {"ports": ["A", "Y", "VDD", "VSS"], "cell": "TWO"})()
    return [placement.name for _, _, placement in draw.choose(netlist)]


@pytest.mark.parametrize("order", [1, -1])
def test_placements_of_one_ordering_ranked_by_least_span(monkeypatch, order):
    variants = {"first": [Ranked("wide", {"a": 0, "b": 2000}), Ranked("narrow", {"a": 0, "b": 1800})][::order]}
    assert ranked_names(monkeypatch, [Ranked("first", {})], variants) == ["narrow", "wide"]


@pytest.mark.parametrize("order", [1, -1])
def test_orderings_keep_their_rank_before_span(monkeypatch, order):
    first, second = Ranked("first", {}), Ranked("second", {})
    variants = {"first": [Ranked("wide", {"a": 0, "b": 2000})], "second": [Ranked("narrow", {"a": 0, "b": 1800})]}
    expected = ["wide", "narrow"] if order == 1 else ["narrow", "wide"]
    assert ranked_names(monkeypatch, [first, second][::order], variants) == expected
