import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from fuma import kitdrc
from fuma.draw import DBU, Canvas, draw_frame, fill_psd
from fuma.template import ROUTER_PAD, ROW_HEIGHT, SITE_WIDTH, Template, TemplateError, max_widths, tap_columns

WN, WP = 0.74, 1.12
NWELL = 2.28
TAP_STRETCH = 14
LATCHUP_RULES = {"LU.a", "LU.b", "LU.d", "LU.d1"}

# the architecture's row template at Wn 0.74 um and Wp 1.12 um
ROWS = [
    ("VSS rail", -0.22, 0.22),
    ("p+ tap row", -0.15, 0.15),
    ("pSD over the tap row", -0.18, 0.18),
    ("NMOS Activ", 0.48, 0.48 + WN),
    ("NMOS gate contact row", 0.48 + WN + 0.07, 0.48 + WN + 0.37),
    ("p+ inner ring segment", NWELL - 0.39, NWELL - 0.24),
    ("pSD over the inner p+ segment", NWELL - 0.39 - 0.08, NWELL - 0.24 + 0.08),
    ("NWell lower edge", NWELL, None),
    ("n+ inner ring segment", 2.52, 2.67),
    ("PMOS gate contact row", 2.74, 3.04),
    ("PMOS Activ", 3.11, 3.11 + WP),
    ("pSD over the PMOS", 3.11 - 0.30, 3.11 + WP + 0.30),
    ("n+ tap row", 4.89, 5.19),
    ("VDD rail", 4.82, 5.26),
    ("NWell upper edge", 5.43, None),
]

DUMMY_SITES = [1, 2, 16, 17, 40]
TAPLESS_SITES = [17, 18]
ABUTTED_ORDER = [1, 2, 2, 1, 1]


# vertical plan

def test_rows_match_architecture():
    rows = Template(WN, WP).rows()
    assert list(rows) == [feature for feature, _, _ in ROWS]
    for feature, bottom, top in ROWS:
        drawn = rows[feature]
        assert drawn[0] == pytest.approx(bottom, abs=1e-3), feature
        if top is None:
            assert drawn[1] is None, feature
        else:
            assert drawn[1] == pytest.approx(top, abs=1e-3), feature


def test_max_widths():
    wn, wp = max_widths()
    assert (wn, wp) == pytest.approx((0.97, 1.45), abs=1e-3)
    assert wn + wp == pytest.approx(2.42, abs=1e-3)


@pytest.mark.parametrize("widths", [dict(wn=0.975), dict(wp=1.455), dict(wn=0.97, wp=1.455), dict(wn=0.975, wp=1.45)])
def test_past_finger_limit(widths):
    with pytest.raises(TemplateError):
        Template(**widths)


def test_at_finger_limits():
    Template(wn=0.97, wp=1.45)


@pytest.mark.parametrize("widths", [dict(wn=0.145), dict(wp=0.145), dict(wn=-0.74), dict(wn=0.0)])
def test_narrower_than_activ(widths):
    with pytest.raises(TemplateError, match="Act.a"):
        Template(**widths)


def test_narrowest_device():
    Template(wn=0.15, wp=0.15)


@pytest.mark.parametrize("widths", [dict(wn=0.743), dict(wp=1.1201)])
def test_off_grid_width(widths):
    with pytest.raises(TemplateError, match="grid"):
        Template(**widths)


@pytest.mark.parametrize("widths", [dict(wn=None), dict(wp="1.12")])
def test_garbled_width(widths):
    with pytest.raises(TemplateError):
        Template(**widths)


# tracks

def test_inverter_tracks():
    template = Template(WN, WP)
    assert template.usable_tracks() == [5, 6]
    assert template.middle_channel() == [5, 6]


# Track 4 (wire 1.60 to 1.76 um) keeps M1.b from the NMOS pad contact, whose top is
# Activ top + 0.07 + Cnt.d + Cnt.a = 0.48 + Wn + 0.30, so it is free up to Wn 0.64 um.
# Track 3 (wire 1.18 to 1.34 um) is free the same way up to Wn 0.22 um.
@pytest.mark.parametrize("wn, tracks", [
    (0.30, [4, 5, 6]),
    (0.64, [4, 5, 6]),
    (0.645, [5, 6]),
    (0.22, [3, 4, 5, 6]),
    (0.225, [4, 5, 6]),
])
def test_narrow_nmos_tracks(wn, tracks):
    assert Template(wn=wn, wp=WP).usable_tracks() == tracks


# router pad

def kit_via_pad(text, via, layer):
    """Width and height of one layer's rectangle in a via definition of the kit's technology LEF."""
    body = re.search(rf"\bVia\s+{via}\s+DEFAULT(.*?)END\s+{via}\b", text, re.S)
    assert body, f"the kit's technology LEF has no {via}"
    rect = re.search(rf"LAYER\s+{layer}\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body[1])
    assert rect, f"{via} has no {layer} rectangle"
    left, bottom, right, top = (float(value) for value in rect.groups())
    return round(right - left, 3), round(top - bottom, 3)


def test_router_pad_is_the_wider_of_the_kits_pads():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    assert path.is_file(), f"no {path}"
    text = path.read_text()
    pads = [kit_via_pad(text, "Via1_YY", "Metal2"), kit_via_pad(text, "Via2_YX", "Metal2")]
    assert pads == [(0.2, 0.29), (0.21, 0.29)]
    assert ROUTER_PAD == (max(pad[0] for pad in pads), max(pad[1] for pad in pads))


# tap columns

def stretches(sites, taps):
    """Runs of whole sites between the cell edges and the tap columns."""
    bounds = [-1, *sorted(taps), sites]
    return [right - left - 1 for left, right in zip(bounds, bounds[1:])]


@pytest.mark.parametrize("sites", [1, 2, 15, 16])
def test_no_tap_columns(sites):
    assert tap_columns(sites) == []


@pytest.mark.parametrize("sites", [17, 18, 40])
def test_tap_columns_needed(sites):
    assert tap_columns(sites)


@pytest.mark.parametrize("sites, taps, longest", [
    (29, [14], 14),
    (30, [14], 15),
    (16, [], 16),
    (17, [], 17),
])
def test_stretch_measure(sites, taps, longest):
    assert max(stretches(sites, taps)) == longest


def test_tap_stretches():
    for sites in range(17, 401):
        taps = tap_columns(sites)
        assert taps == sorted(set(taps)), sites
        assert 0 < taps[0] and taps[-1] < sites - 1, sites
        assert max(stretches(sites, taps)) <= TAP_STRETCH, sites


def test_longest_stretch_reached():
    assert max(stretches(28, tap_columns(28))) == TAP_STRETCH


@pytest.mark.parametrize("sites", [0, -3, 2.5])
def test_garbled_site_count(sites):
    with pytest.raises(ValueError):
        tap_columns(sites)


# dummy cells through the kit's deck

def dummy(name, sites, taps=None):
    canvas = Canvas(name)
    draw_frame(canvas, Template(WN, WP), sites, taps=taps)
    fill_psd(canvas)
    return canvas


def abutted(name):
    """1 and 2 site dummies side by side in both orders, with a row flipped about the VDD rail above."""
    top = Canvas(name)
    parts = {}
    for sites in sorted(set(ABUTTED_ORDER)):
        part = dummy(f"{name}_{sites}", sites)
        cell = top.layout.create_cell(part.cell.name)
        cell.copy_tree(part.cell)
        parts[sites] = cell.cell_index()
    for order, mirror in [(ABUTTED_ORDER, False), (ABUTTED_ORDER[::-1], True)]:
        x = 0.0
        for sites in order:
            if mirror:
                place = db.DTrans(db.DTrans.M0, db.DVector(x, 2 * ROW_HEIGHT))
            else:
                place = db.DTrans(db.DVector(x, 0))
            top.cell.insert(db.DCellInstArray(parts[sites], place))
            x = round(x + sites * SITE_WIDTH, 3)
    return top


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    kitdrc.deck_folder()
    folder = tmp_path_factory.mktemp("template_drc")
    canvases = [dummy(f"DUMMY{sites}", sites) for sites in DUMMY_SITES]
    canvases += [dummy(f"TAPLESS{sites}", sites, taps=[]) for sites in TAPLESS_SITES]
    canvases.append(abutted("ABUTTED"))
    paths = {}
    for canvas in canvases:
        name = canvas.cell.name
        paths[name] = folder / f"{name}.gds"
        canvas.save(paths[name])

    def check(name):
        return name, kitdrc.run(paths[name], name, folder / name)

    # each run is its own klayout process
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(check, paths))


def test_deck_present():
    assert (kitdrc.deck_folder() / "run_drc.py").is_file()


def test_deck_without_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitdrc.DrcError, match="PDK_ROOT"):
        kitdrc.run(tmp_path / "none.gds", "NONE", tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kitdrc.DrcError, match="missing"):
        kitdrc.run(tmp_path / "none.gds", "NONE", tmp_path / "run")


@pytest.mark.parametrize("sites", DUMMY_SITES)
def test_dummy_clean(deck, sites):
    assert deck[f"DUMMY{sites}"] == {}


def test_abutted_clean(deck):
    assert deck["ABUTTED"] == {}


def test_one_site_psd():
    psd = dummy("DUMMY1", 1).region("pSD").merged()
    below = [polygon for polygon in psd.each() if polygon.bbox().top < 2.2 / DBU]
    assert len(below) == 1
    assert below[0].is_box()
    box = below[0].bbox().to_dtype(DBU)
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((-0.155, -0.18, 0.635, 2.12), abs=1e-3)


def test_sixteen_sites_tapless():
    assert tap_columns(16) == []
    plain, forced = dummy("DUMMY16", 16), dummy("DUMMY16", 16, taps=[])
    for index in plain.layout.layer_indexes():
        info = plain.layout.get_info(index)
        other = forced.layout.layer(info)
        assert (db.Region(plain.cell.shapes(index)) ^ db.Region(forced.cell.shapes(other))).is_empty(), str(info)


def test_tapless_limit(deck):
    assert tap_columns(16) == [] and deck["DUMMY16"] == {}
    assert {"LU.d", "LU.d1"} & set(deck["TAPLESS17"])


@pytest.mark.parametrize("sites", TAPLESS_SITES)
def test_tapless_latchup_only(deck, sites):
    found = deck[f"TAPLESS{sites}"]
    assert found
    assert set(found) <= LATCHUP_RULES
