from itertools import combinations
from pathlib import Path

import pytest

from fuma.draw import DrawError, choose
from fuma.route import ACCESS_TRACKS, LANE_GAP_COLUMNS, M1_LANES, M2_LANES, RoutingError, route
from fuma.stick import RAILS, Column, Stick, read_netlist, sticks

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["spice/INV_X1", "tests/cases/nand2", "spice/MIN3_X1", "spice/MAJ3_X1"]
REACH = {"g": ("gn", "gp"), "np": ("n", "p"), "n": ("n",), "p": ("p",)}


def load(name):
    netlist = read_netlist(ROOT / f"{name}.spice")
    pins = [port for port in netlist.ports if port not in RAILS.values()]
    return netlist, pins


def routed(name):
    """Every candidate ordering of a cell that the router accepts, with its routing."""
    netlist, pins = load(name)
    found = []
    for stick in sticks(netlist):
        try:
            found.append((stick, route(stick, pins)))
        except RoutingError:
            continue
    assert found, f"no ordering of {name} routes"
    return found


def terminals(stick):
    """Places a signal net must join: both pads of each gate column and each diffusion half."""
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
    """Opens and shorts found from the straps, joins and lanes of a routing alone."""
    problems = []
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    def unite(first, second):
        parent[find(first)] = find(second)

    # straps
    straps = set()
    for strap in routing.straps:
        node = ("strap", strap.column, strap.net)
        straps.add(node)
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

    # lanes
    for lane in routing.lanes:
        for stop in lane.stops:
            if ("strap", stop, lane.net) in straps:
                unite(("lane", lane), ("strap", stop, lane.net))
            else:
                problems.append(f"{lane.net} lane stops at column {stop} with no {lane.net} strap")

    # every net in one piece
    for net, places in sorted(terminals(stick).items()):
        groups = {find(place) for place in places}
        if len(places) > 1 and len(groups) > 1:
            problems.append(f"{net} is open in {len(groups)} pieces")

    # rail diffusion
    for index, column in enumerate(stick.columns):
        for half in "np":
            if column.kind != "diff" or getattr(column, half) != RAILS[half]:
                continue
            if (index, half) not in routing.rails or routing.contacted.get((index, half)) not in ("rail", "rail_low"):
                problems.append(f"{RAILS[half]} at column {index} is not tied to its rail")
    return problems


def lane_clashes(routing):
    clashes = []
    for first, second in combinations(routing.lanes, 2):
        if (first.layer, first.track) != (second.layer, second.track):
            continue
        gap = LANE_GAP_COLUMNS if first.layer == "Metal2" else 1
        if not (second.first - first.last >= gap or first.first - second.last >= gap):
            clashes.append(f"{first.net} and {second.net} share {first.layer} track {first.track}")
    for lane in routing.lanes:
        if lane.layer != "Metal1":
            continue
        for strap in routing.straps:
            if strap.net != lane.net and lane.first < strap.column < lane.last:
                clashes.append(f"Metal1 lane of {lane.net} passes the {strap.net} strap at column {strap.column}")
    return clashes


def rail_column():
    return Column("diff", n="VSS", p="VDD")


def crowded(count):
    """count gate nets on two columns each, interleaved so that every join passes the other nets' straps."""
    nets = [f"G{k}" for k in range(count)]
    columns = [rail_column()]
    for net in nets + nets:
        columns += [Column("gate", gate=net), rail_column()]
    return Stick("CROWD", columns, 0)


# cells

@pytest.mark.parametrize("name", [
    "spice/INV_X1",
    "tests/cases/nand2",
    "tests/cases/nor2",
    "spice/MIN3_X1",
    "spice/MAJ3_X1",
])
def test_chosen_connected(name):
    netlist, _ = load(name)
    stick, routing = choose(netlist)
    assert opens_and_shorts(stick, routing) == []


@pytest.mark.parametrize("name", [
    "spice/INV_X1",
    "tests/cases/nand2",
    "spice/MIN3_X1",
    "spice/MAJ3_X1",
])
def test_every_candidate_connected(name):
    for stick, routing in routed(name):
        assert opens_and_shorts(stick, routing) == [], stick.order


@pytest.mark.parametrize("name", CELLS)
def test_lanes_apart(name):
    for stick, routing in routed(name):
        assert lane_clashes(routing) == [], stick.order
        for lane in routing.lanes:
            assert lane.track in (M1_LANES if lane.layer == "Metal1" else M2_LANES)
            assert lane.first == lane.stops[0] and lane.last == lane.stops[-1]


@pytest.mark.parametrize("name", CELLS)
def test_pin_access(name):
    _, pins = load(name)
    for stick, routing in routed(name):
        assert sorted(routing.access) == sorted(pins)
        for net, (column, track) in routing.access.items():
            assert track in ACCESS_TRACKS
            assert any(strap.net == net and strap.column == column for strap in routing.straps)


@pytest.mark.parametrize("name", CELLS)
def test_chosen_ordering(name):
    netlist, _ = load(name)
    stick, routing = choose(netlist)
    assert stick.breaks == 0
    assert lane_clashes(routing) == []


def test_majority_needs_metal2():
    for stick, routing in routed("spice/MAJ3_X1"):
        assert any(lane.layer == "Metal2" for lane in routing.lanes), stick.order


def test_inverter_needs_no_lane():
    stick, routing = choose(load("spice/INV_X1")[0])
    assert routing.lanes == []
    assert routing.joins == []
    assert sorted((strap.column, strap.net, strap.reach) for strap in routing.straps) == [(1, "A", "g"), (2, "Y", "np")]


# hand-built channels

def test_free_join_on_metal1():
    columns = [Column("diff", n="X", p="X"), Column("gate", gate="X"), rail_column()]
    stick = Stick("FREE", columns, 0)
    routing = route(stick, ["X"])
    assert [(lane.net, lane.layer) for lane in routing.lanes] == [("X", "Metal1")]
    assert opens_and_shorts(stick, routing) == []
    assert lane_clashes(routing) == []


def test_crossing_join_on_metal2():
    columns = [Column("diff", n="X", p="X"), Column("gate", gate="A"), rail_column(), Column("gate", gate="X"),
               rail_column()]
    stick = Stick("CROSS", columns, 0)
    routing = route(stick, ["A", "X"])
    assert [(lane.net, lane.layer) for lane in routing.lanes] == [("X", "Metal2")]
    assert opens_and_shorts(stick, routing) == []
    assert lane_clashes(routing) == []


def test_crossing_nets_fill_metal2():
    stick = crowded(len(M2_LANES))
    routing = route(stick)
    assert sorted(lane.track for lane in routing.lanes) == sorted(M2_LANES)
    assert {lane.layer for lane in routing.lanes} == {"Metal2"}
    assert opens_and_shorts(stick, routing) == []
    assert lane_clashes(routing) == []


def test_one_crossing_net_too_many():
    with pytest.raises(RoutingError, match="no lane left for G3"):
        route(crowded(len(M2_LANES) + 1))


def test_rail_on_wrong_half():
    columns = [Column("diff", n="VDD", p="VDD"), Column("gate", gate="A"), Column("diff", n="Y", p="Y")]
    with pytest.raises(RoutingError, match="VDD on the n diffusion at column 0"):
        route(Stick("WRONG", columns, 0), ["A", "Y"])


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


# a via on track 4 needs the NMOS pad contact to end 0.145 um below the track; without track 4
# MAJ3_X1 has two Metal2 lanes for its three crossing joins and does not route
@pytest.mark.parametrize("wn", [0.915, 0.92])
def test_metal2_tracks_follow_nmos_width(tmp_path, wn):
    netlist = resized(tmp_path, {name: wn for name in ["xna1", "xnb1", "xnc", "xna2", "xnb2", "xni"]})
    if wn <= 0.915:
        _, routing = choose(netlist)
        assert 4 in {lane.track for lane in routing.lanes if lane.layer == "Metal2"}
    else:
        with pytest.raises(DrawError, match="none of"):
            choose(netlist)


def test_no_join_across_a_width_change(tmp_path):
    netlist = resized(tmp_path, {"xnc": 0.5})
    stick, routing = choose(netlist)
    for join in routing.joins:
        widths = {stick.columns[index].devices["np".index(join.half)].width
                  for index in range(max(join.first - 1, 0), min(join.last + 2, len(stick.columns)))
                  if stick.columns[index].kind == "gate"}
        assert len(widths) == 1, join
