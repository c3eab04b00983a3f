from itertools import combinations
from pathlib import Path

import pytest

from fuma.draw import DBU, choose, draw_cell
from fuma.route import (DIFFUSION_ACCESS, METAL1_TRACKS, METAL2_TRACKS, TRUNK_GAP_COLUMNS, Routing, RoutingError, Strap,
                        Trunk, blocks_exit, lane_track, ordered_apart, pad_clear, pad_room, poly_groups, route, segments, shared,
                        trunk_y, variants)
from fuma.rules import rule
from fuma.stick import RAILS, Column, Device, Stick, fold, read_netlist, sticks
from fuma.template import CHANNEL_TRACK, SITE_WIDTH, TRACK_PITCH, VIA_PAD, Template, max_widths

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["spice/INV_X1", "spice/BUF_X2", "spice/TIE", "spice/MIN3_X1", "spice/MAJ3_X1", "tests/cases/nand2",
         "tests/cases/nor2", "tests/cases/inv3"]
CONTINUOUS = ["spice/INV_X1", "spice/BUF_X2", "spice/TIE", "spice/MIN3_X1", "spice/MAJ3_X1", "tests/cases/nand2",
              "tests/cases/nor2"]
REACH = {"g": ("gn", "gp"), "np": ("n", "p"), "n": ("n",), "p": ("p",)}
# how far the strap metal at a stop reaches past the trunk's centre line
TRUNK_REACH = {"Metal1": rule("M1.a") / 2, "Metal2": rule("V1.a") / 2 + rule("V1.c1"),
               "GatPoly": rule("Cnt.a") / 2 + rule("M1.c1")}


def load(name):
    wn, wp = max_widths()
    netlist = fold(read_netlist(ROOT / f"{name}.spice"), {"n": wn, "p": wp})
    pins = [port for port in netlist.ports if port not in RAILS.values()]
    return netlist, pins


def routes(stick, pins):
    try:
        return route(stick, pins)
    except RoutingError:
        return None


def routed(name):
    """Every candidate ordering of a cell that the router accepts, with its routing."""
    netlist, pins = load(name)
    found = [(stick, routes(stick, pins)) for stick in sticks(netlist)]
    found = [(stick, routing) for stick, routing in found if routing]
    assert found, f"no ordering of {name} routes"
    return found


def terminals(stick):
    """Places a signal net must join: both gate ends of each gate column and each diffusion half."""
    places = {}
    for index, column in enumerate(stick.columns):
        if column.kind == "gate":
            places.setdefault(column.gate, set()).update({(index, "gn"), (index, "gp")})
        elif column.kind == "diff":
            for half in "np":
                net = getattr(column, half)
                if net not in RAILS.values():
                    places.setdefault(net, set()).add((index, half))
    return places


def net_at(stick, index, half):
    column = stick.columns[index]
    if half in ("gn", "gp"):
        return column.gate if column.kind == "gate" else None
    return getattr(column, half) if column.kind == "diff" else None


def opens_and_shorts(stick, routing):
    """Opens and shorts found from the poly groups, straps, joins and trunks of a routing alone."""
    problems = []
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    def unite(first, second):
        parent[find(first)] = find(second)

    # poly groups join the gates of their members in each pad row
    grouped = []
    for group in routing.groups:
        grouped += group.members
        if group.contact not in group.members:
            problems.append(f"{group.net} group {group.members} has its contact at column {group.contact}")
        for first, second in zip(group.members, group.members[1:]):
            if second - first != 2:
                problems.append(f"{group.net} group joins columns {first} and {second}")
        for member in group.members:
            if net_at(stick, member, "gn") != group.net:
                problems.append(f"{group.net} group holds column {member} of {net_at(stick, member, 'gn')}")
            for half in ("gn", "gp"):
                unite((group.members[0], half), (member, half))
    if sorted(grouped) != stick.gate_columns():
        problems.append(f"poly groups cover {sorted(grouped)}, not the gate columns {stick.gate_columns()}")

    # straps
    gate_straps = {(group.contact, group.net) for group in routing.groups}
    straps = set()
    for strap in routing.straps:
        node = ("strap", strap.column, strap.net)
        straps.add(node)
        if strap.reach == "g" and (strap.column, strap.net) not in gate_straps:
            problems.append(f"{strap.net} gate strap at column {strap.column} stands on no contact of its group")
        for half in REACH[strap.reach]:
            net = net_at(stick, strap.column, half)
            if net != strap.net:
                problems.append(f"{strap.net} strap at column {strap.column} lands on {net}")
            elif half in ("n", "p") and routing.contacted.get((strap.column, half)) != "signal":
                problems.append(f"{strap.net} strap at column {strap.column} reaches an uncontacted {half} diffusion")
            else:
                unite(node, (strap.column, half))

    # joins
    for join in routing.joins:
        for index in range(join.first, join.last + 1):
            net = net_at(stick, index, join.half)
            role = routing.contacted.get((index, join.half))
            if net == join.net and role == "join":
                unite(("join", join), (index, join.half))
            elif index in (join.first, join.last):
                problems.append(f"{join.net} join ends at column {index} on {net} ({role})")
            elif net is not None and net != join.net and role in ("signal", "join", "rail"):
                problems.append(f"{join.net} join passes the {role} contact of {net} at column {index}")

    # trunks
    for trunk in routing.trunks:
        if (trunk.first, trunk.last) != (trunk.stops[0], trunk.stops[-1]) or list(trunk.stops) != sorted(set(trunk.stops)):
            problems.append(f"{trunk.net} trunk from {trunk.first} to {trunk.last} has the stops {trunk.stops}")
        for stop in trunk.stops:
            if ("strap", stop, trunk.net) in straps:
                unite(("trunk", trunk), ("strap", stop, trunk.net))
            else:
                problems.append(f"{trunk.net} trunk stops at column {stop} with no {trunk.net} strap")

    # every net in one piece
    for net, places in sorted(terminals(stick).items()):
        pieces = {find(place) for place in places}
        if len(places) > 1 and len(pieces) > 1:
            problems.append(f"{net} is open in {len(pieces)} pieces")

    # rail diffusion
    for index, column in enumerate(stick.columns):
        for half in "np":
            if column.kind != "diff" or getattr(column, half) != RAILS[half]:
                continue
            if (index, half) not in routing.rails or routing.contacted.get((index, half)) not in ("rail", "rail_low"):
                problems.append(f"{RAILS[half]} at column {index} is not tied to its rail")
    return problems


def trunk_clashes(routing):
    """Trunks that overlap on one track, Metal1 trunks that pass another net's strap, and shared columns out of order."""
    clashes = []
    lane = lane_track(routing.template)
    for trunk in routing.trunks:
        allowed = {"Metal1": set(METAL1_TRACKS.values()) | {CHANNEL_TRACK}, "Metal2": set(METAL2_TRACKS), "GatPoly": {lane}}
        if trunk.track not in allowed[trunk.layer]:
            clashes.append(f"{trunk.net} runs on {trunk.layer} track {trunk.track}")
    for first, second in combinations(routing.trunks, 2):
        if (first.layer, first.track) != (second.layer, second.track):
            continue
        gap = 1 if first.net == second.net or first.layer == "Metal1" else TRUNK_GAP_COLUMNS
        if not (second.first - first.last >= gap or first.first - second.last >= gap):
            clashes.append(f"{first.net} and {second.net} overlap on {first.layer} track {first.track}")
    for trunk in routing.trunks:
        if trunk.layer != "Metal1":
            continue
        for strap in routing.straps:
            if strap.net != trunk.net and trunk.first < strap.column < trunk.last:
                clashes.append(f"Metal1 trunk of {trunk.net} passes the {strap.net} strap at column {strap.column}")

    # in a column with two straps, the NMOS strap's trunks stay M1.b below the PMOS strap's
    by_column = {}
    for strap in routing.straps:
        by_column.setdefault(strap.column, {})[strap.reach] = strap.net
    for column, nets in by_column.items():
        if "n" not in nets or "p" not in nets:
            continue
        stopping = [trunk for trunk in routing.trunks if column in trunk.stops]
        lows = [trunk.track * TRACK_PITCH + TRUNK_REACH[trunk.layer] for trunk in stopping if trunk.net == nets["n"]]
        highs = [trunk.track * TRACK_PITCH - TRUNK_REACH[trunk.layer] for trunk in stopping if trunk.net == nets["p"]]
        if lows and highs and min(highs) - max(lows) < rule("M1.b") - 1e-6:
            clashes.append(f"{nets['n']} and {nets['p']} trunks at column {column} are out of order")
    return clashes


def rail_column():
    return Column("diff", n="VSS", p="VDD")


def gate(net, wn=0.74, wp=1.12):
    return Column("gate", gate=net, devices=(Device(f"n{net}", "n", "", net, "", "VSS", wn, 0.13),
                                             Device(f"p{net}", "p", "", net, "", "VDD", wp, 0.13)))


def crowded(count):
    """count gate nets on two columns each, interleaved so that every trunk crosses the other nets' straps."""
    nets = [f"G{k}" for k in range(count)]
    columns = [rail_column()]
    for net in nets + nets:
        columns += [Column("gate", gate=net), rail_column()]
    return Stick("CROWD", columns, 0)


def labels(canvas):
    layer = canvas.layer("Metal1.text")
    return sorted(shape.text_string for shape in canvas.cell.shapes(layer).each() if shape.is_text())


# cells

@pytest.mark.parametrize("name", CELLS)
def test_every_candidate_connected(name):
    for stick, routing in routed(name):
        assert opens_and_shorts(stick, routing) == [], stick.order


@pytest.mark.parametrize("name", CELLS)
def test_trunks_apart(name):
    for stick, routing in routed(name):
        assert trunk_clashes(routing) == [], stick.order


@pytest.mark.parametrize("name", CELLS)
def test_pin_access(name):
    _, pins = load(name)
    for stick, routing in routed(name):
        metal2 = [trunk for trunk in routing.trunks if trunk.layer == "Metal2"]
        assert sorted(routing.candidates) == sorted(pins)
        for net, options in routing.candidates.items():
            assert options, net
            for column, track in options:
                strap = next(strap for strap in routing.straps if strap.net == net and strap.column == column)
                halves = [half for half in "np" if half in strap.reach]
                assert track in METAL2_TRACKS or any(track in DIFFUSION_ACCESS[half] for half in halves)
                assert not blocks_exit(metal2, column, track)


@pytest.mark.parametrize("name", CONTINUOUS)
def test_chosen_ordering(name):
    netlist, _ = load(name)
    stick, routing, _ = choose(netlist)[0]
    assert stick.breaks == 0
    assert opens_and_shorts(stick, routing) == []
    assert trunk_clashes(routing) == []


def test_majority_needs_a_crossing():
    for stick, routing in routed("spice/MAJ3_X1"):
        assert any(trunk.layer in ("Metal2", "GatPoly") for trunk in routing.trunks), stick.order


def test_inverter_needs_no_trunk():
    stick, routing, _ = choose(load("spice/INV_X1")[0])[0]
    assert routing.trunks == []
    assert routing.joins == []
    assert sorted((strap.column, strap.net, strap.reach) for strap in routing.straps) == [(0, "Y", "np"), (1, "A", "g")]


def test_tie_shares_columns():
    found = [routing for _, routing in routed("spice/TIE") if shared(routing)]
    assert found
    for routing in found:
        assert set(shared(routing).values()) == {("LO", "HI")}
        assert trunk_clashes(routing) == []


def test_mirror_adder_draws(tmp_path):
    out = tmp_path / "FA_MIRROR.gds"
    canvas, stick, routing = draw_cell(ROOT / "tests" / "cases" / "fa_mirror.spice", out)
    sites = canvas.region("prBoundary").bbox().width() * DBU / SITE_WIDTH
    assert sites >= 17
    assert [column.kind for column in stick.columns].count("tap") == 1
    assert opens_and_shorts(stick, routing) == []
    assert trunk_clashes(routing) == []
    assert labels(canvas) == sorted(read_netlist(ROOT / "tests" / "cases" / "fa_mirror.spice").ports)
    assert out.stat().st_size > 0


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the 24-device flop needs more trunks than Metal2 tracks 3 to 7, three Metal1 tracks "
                          "and the poly lane give for the orders searched")
def test_flop_routes():
    netlist, pins = load("tests/cases/dffr_tg")
    assert any(routes(stick, pins) for stick in sticks(netlist, limit=300))


# checks of the checks

def test_missing_trunk_is_an_open():
    stick, routing = routed("spice/MAJ3_X1")[0]
    net = routing.trunks[0].net
    routing.trunks = routing.trunks[1:]
    assert f"{net} is open" in " ".join(opens_and_shorts(stick, routing))


def test_planted_overlap_is_a_clash():
    _, routing = routed("spice/MAJ3_X1")[0]
    trunk = next(trunk for trunk in routing.trunks if trunk.layer == "Metal2")
    routing.trunks.append(Trunk("OTHER", "Metal2", trunk.track, trunk.last + 1, trunk.last + 3,
                                (trunk.last + 1, trunk.last + 3)))
    assert trunk_clashes(routing) == [f"{trunk.net} and OTHER overlap on Metal2 track {trunk.track}"]


def test_planted_wrong_order_is_a_clash():
    routing = strapped((0, "X", "np"), (2, "X", "n"), (2, "Y", "p"), (4, "Y", "np"))
    routing.trunks = [Trunk("X", "Metal1", 6, 0, 2, (0, 2)), Trunk("Y", "Metal1", 4, 2, 4, (2, 4))]
    assert trunk_clashes(routing) == ["X and Y trunks at column 2 are out of order"]


# hand-built channels

def test_free_join_on_metal1():
    columns = [Column("diff", n="X", p="X"), Column("gate", gate="X"), rail_column()]
    stick = Stick("FREE", columns, 0)
    routing = route(stick, ["X"])
    assert [(trunk.net, trunk.layer, trunk.stops) for trunk in routing.trunks] == [("X", "Metal1", (0, 1))]
    assert opens_and_shorts(stick, routing) == []
    assert trunk_clashes(routing) == []


def test_crossing_join_on_the_poly_lane():
    columns = [Column("diff", n="X", p="X"), Column("gate", gate="A"), rail_column(), Column("gate", gate="X"),
               rail_column()]
    stick = Stick("CROSS", columns, 0)
    routing = route(stick, ["A", "X"])
    assert [(trunk.net, trunk.layer, trunk.stops) for trunk in routing.trunks] == [("X", "GatPoly", (0, 3))]
    assert opens_and_shorts(stick, routing) == []


def test_second_crossing_on_metal2():
    stick = crowded(2)
    routing = route(stick)
    assert sorted((trunk.net, trunk.layer) for trunk in routing.trunks) == [("G0", "GatPoly"), ("G1", "Metal2")]
    assert opens_and_shorts(stick, routing) == []
    assert trunk_clashes(routing) == []


def test_crossing_nets_fill_metal2():
    stick = crowded(len(METAL2_TRACKS) + 1)
    routing = route(stick)
    assert [trunk.layer for trunk in routing.trunks].count("GatPoly") == 1
    assert sorted(trunk.track for trunk in routing.trunks if trunk.layer == "Metal2") == sorted(METAL2_TRACKS)
    assert opens_and_shorts(stick, routing) == []
    assert trunk_clashes(routing) == []


def test_one_crossing_net_too_many():
    with pytest.raises(RoutingError, match="CROWD: no track left for G6 from column 13 to 27"):
        route(crowded(len(METAL2_TRACKS) + 2))


def test_rail_on_wrong_half():
    columns = [Column("diff", n="VDD", p="VDD"), Column("gate", gate="A"), Column("diff", n="Y", p="Y")]
    with pytest.raises(RoutingError, match="VDD on the n diffusion at column 0"):
        route(Stick("WRONG", columns, 0), ["A", "Y"])


def test_pin_with_no_strap():
    columns = [Column("diff", n="Y", p="Y"), Column("gate", gate="A"), rail_column()]
    with pytest.raises(RoutingError, match="pin NONE has no on-grid access point"):
        route(Stick("NOPIN", columns, 0), ["A", "Y", "NONE"])


def test_contact_outside_its_group():
    columns = [Column("diff", n="Y", p="Y"), Column("gate", gate="A"), rail_column()]
    with pytest.raises(RoutingError, match=r"the contact choice \(2,\) does not fit the poly groups \[\(1,\)\]"):
        route(Stick("OUTSIDE", columns, 0), ["A", "Y"], contacts=(2,))


def local_pair(wn):
    """X on the NMOS diffusion at columns 0 and 4, with the second gate's NMOS wn wide."""
    columns = [Column("diff", n="X", p="VDD"), gate("A"), Column("diff", n="VSS", p="Y"), gate("B", wn=wn),
               Column("diff", n="X", p="VDD")]
    return Stick("PAIR", columns, 0)


def test_join_of_equal_widths():
    routing = route(local_pair(0.74), ["A", "B"])
    assert [(join.half, join.net, join.first, join.last) for join in routing.joins] == [("n", "X", 0, 4)]
    assert all(trunk.net != "X" for trunk in routing.trunks)


def test_no_join_across_a_width_change():
    stick = local_pair(0.5)
    routing = route(stick, ["A", "B"])
    assert routing.joins == []
    assert [trunk.net for trunk in routing.trunks] == ["X"]
    assert opens_and_shorts(stick, routing) == []


def resized(tmp_path, changes):
    """MAJ3_X1 with some device widths changed, as a new SPICE file."""
    text = (ROOT / "spice" / "MAJ3_X1.spice").read_text()
    blocks = text.split("\n\n")
    for index, block in enumerate(blocks):
        name = block.strip().split("\n")[0].strip()
        if name in changes:
            blocks[index] = block.replace("w='0.74u'", f"w='{changes[name]}u'").replace("w='1.12u'", f"w='{changes[name]}u'")
    path = tmp_path / "MAJ3_X1.spice"
    path.write_text("\n\n".join(blocks))
    return read_netlist(path)


def test_no_join_across_a_width_change_in_the_majority(tmp_path):
    netlist = resized(tmp_path, {"xnc": 0.5})
    assert {device.width for device in netlist.of_kind("n")} == {0.5, 0.74}
    found = [(stick, routes(stick, ["A", "B", "C", "Y"])) for stick in sticks(netlist)]
    found = [(stick, routing) for stick, routing in found if routing]
    assert found
    for stick, routing in found:
        for join in routing.joins:
            widths = {stick.columns[index].devices["np".index(join.half)].width
                      for index in range(max(join.first - 1, 0), min(join.last + 2, len(stick.columns)))
                      if stick.columns[index].kind == "gate"}
            assert len(widths) == 1, join


# poly groups

def test_poly_groups_join_adjacent_gates():
    columns = [Column("diff", n="a", p="b"), Column("gate", gate="A"), rail_column(), Column("gate", gate="A"),
               Column("diff", n="c", p="d"), Column("gate", gate="A"), rail_column(), Column("gate", gate="B"),
               Column("diff", n="e", p="f"), Column("gap"), Column("diff", n="e", p="f"), Column("gate", gate="B"),
               rail_column()]
    assert poly_groups(Stick("GROUPS", columns, 1)) == [(1, 3, 5), (7,), (11,)]


def test_variants_middle_first():
    columns = [rail_column()]
    for net in ("A", "A", "A", "B", "B"):
        columns += [Column("gate", gate=net), rail_column()]
    stick = Stick("VARIANTS", columns, 0)
    assert poly_groups(stick) == [(1, 3, 5), (7, 9)]
    assert variants(stick) == [(3, 7), (3, 9), (1, 7), (1, 9), (5, 7), (5, 9)]
    assert variants(stick, 2) == [(3, 7), (3, 9)]


# trunk segments

def strapped(*straps):
    routing = Routing(Template())
    routing.straps = [Strap(column, net, reach) for column, net, reach in straps]
    return routing


@pytest.mark.parametrize("foreign, expected", [
    ((), [("Metal1", (0, 2, 4))]),
    (((2, "Y", "p"),), [("Metal1", (0, 2, 4))]),
    (((3, "Y", "g"),), [("Metal1", (0, 2)), ("Metal2", (2, 4))]),
    (((1, "Y", "g"),), [("Metal2", (0, 2)), ("Metal1", (2, 4))]),
    (((1, "Y", "g"), (3, "Z", "np")), [("Metal2", (0, 2, 4))]),
])
def test_segments(foreign, expected):
    routing = strapped((0, "X", "n"), (2, "X", "n"), (4, "X", "g"), *foreign)
    assert segments(routing, "X", (0, 2, 4)) == expected


# shared columns

def test_shared_column_pairs():
    routing = strapped((0, "X", "np"), (2, "Y", "p"), (2, "X", "n"), (4, "Y", "g"))
    assert shared(routing) == {2: ("X", "Y")}


LOW = Trunk("X", "Metal1", 4, 0, 2, (0, 2))
HIGH = Trunk("Y", "Metal1", 6, 2, 4, (2, 4))


@pytest.mark.parametrize("placed, trunk, apart", [
    (HIGH, LOW, True),
    (LOW, HIGH, True),
    (Trunk("Y", "Metal1", 4, 2, 4, (2, 4)), Trunk("X", "Metal1", 6, 0, 2, (0, 2)), False),
    (Trunk("X", "Metal1", 6, 0, 2, (0, 2)), Trunk("Y", "Metal1", 4, 2, 4, (2, 4)), False),
    # a Metal2 landing reaches 0.145 um past its track, so next tracks leave 0.13 um on Metal2 and 0.195 um beside Metal1
    (Trunk("X", "Metal2", 4, 0, 2, (0, 2)), Trunk("Y", "Metal2", 5, 2, 4, (2, 4)), False),
    (Trunk("Y", "Metal2", 5, 2, 4, (2, 4)), Trunk("X", "Metal2", 4, 0, 2, (0, 2)), False),
    (Trunk("X", "Metal2", 4, 0, 2, (0, 2)), Trunk("Y", "Metal1", 5, 2, 4, (2, 4)), True),
    (Trunk("Y", "Metal1", 5, 2, 4, (2, 4)), Trunk("X", "Metal2", 4, 0, 2, (0, 2)), True),
])
def test_ordered_apart(placed, trunk, apart):
    assert ordered_apart({2: ("X", "Y")}, [placed], trunk) is apart


def test_ordered_apart_elsewhere():
    wrong = Trunk("X", "Metal1", 6, 0, 2, (0, 2))
    assert ordered_apart({3: ("X", "Y")}, [Trunk("Y", "Metal1", 4, 2, 4, (2, 4))], wrong)


# exits

def metal2(track, first=2, last=6):
    return Trunk(f"T{track}", "Metal2", track, first, last, (first, last))


# a trunk stands TRUNK_OFFSET below its track, so a via on the track below it comes within M2.b in both orientations
@pytest.mark.parametrize("trunks, column, track, blocked", [
    ([metal2(6)], 4, 5, True),
    ([metal2(6)], 4, 4, False),
    ([metal2(4)], 4, 5, False),
    ([metal2(4), metal2(6)], 4, 5, True),
    ([metal2(5)], 4, 5, True),
    ([metal2(5)], 6 + TRUNK_GAP_COLUMNS, 5, True),
    ([metal2(5)], 6 + TRUNK_GAP_COLUMNS + 1, 5, False),
    ([metal2(4), metal2(6, 8 + TRUNK_GAP_COLUMNS, 12)], 7, 5, False),
    ([metal2(4), metal2(6, 8 + TRUNK_GAP_COLUMNS, 12)], 8, 5, True),
])
def test_blocks_exit(trunks, column, track, blocked):
    assert blocks_exit(trunks, column, track) is blocked


@pytest.mark.parametrize("trunk, track, clear", [(4, 5, True), (6, 5, False), (5, 5, False), (5, 7, True), (5, 3, True)])
def test_pad_clear_of_a_trunk(trunk, track, clear):
    assert pad_clear(metal2(trunk), track) is clear


# a via on the track just above a trunk keeps exactly M2.b, with no room for the router to lengthen its pad
@pytest.mark.parametrize("trunks, column, track, room", [
    ([metal2(4)], 4, 5, 0.0),
    ([metal2(4)], 4, 6, 0.42),
    ([metal2(4)], 4, 3, -0.07),
    ([metal2(4)], 4, 2, 0.35),
    ([metal2(4), metal2(6)], 4, 7, 0.0),
    ([metal2(4)], 6 + TRUNK_GAP_COLUMNS, 5, 0.0),
    ([metal2(4)], 6 + TRUNK_GAP_COLUMNS + 1, 5, float("inf")),
])
def test_pad_room(trunks, column, track, room):
    assert pad_room(trunks, column, track) == room


def test_tight_access_points_come_last():
    netlist, pins = load("spice/MAJ3_X1")
    routed = 0
    for stick in sticks(netlist)[:8]:
        try:
            routing = route(stick, pins)
        except RoutingError:
            continue
        routed += 1
        for pin, options in routing.candidates.items():
            tight = [routing.tight(*option) for option in options]
            assert tight == sorted(tight), pin
    assert routed


def test_trunk_offset_keeps_the_pad_above_at_metal2_space():
    pad_bottom = 5 * TRACK_PITCH - VIA_PAD[0] / 2
    trunk_top = trunk_y("Metal2", 4) + VIA_PAD[1] / 2
    assert round(pad_bottom - trunk_top, 4) == rule("M2.b")
    assert trunk_y("Metal1", 4) == round(4 * TRACK_PITCH, 4)
