from itertools import combinations
from pathlib import Path

import pytest

from fuma.draw import choose
import fuma.place
from fuma.place import Constraints, Piece, Trials, TrialsUsedUp, backtrack, interact, pieces, pin_order, place
from fuma.route import route
from fuma.stick import RAILS, Column, Device, Stick, read_netlist, sticks
from fuma.rules import rule
from fuma.template import TRACK_PITCH, pads_apart

ROOT = Path(__file__).resolve().parent.parent


def chain():
    system = Constraints()
    system.add("L", "a", 100)
    system.add("a", "b", 50)
    system.add("b", "R", 30)
    return system


# constraints

def test_least_positions():
    assert chain().lower() == {"L": 0, "R": 180, "a": 100, "b": 150}


def test_longest_path_wins():
    system = chain()
    system.add("L", "b", 200)
    assert system.lower() == {"L": 0, "R": 230, "a": 100, "b": 200}


def test_contradicting_pair():
    system = chain()
    system.add("b", "a", -40)
    assert system.lower() is None


def test_pair_at_its_limit():
    system = chain()
    system.add("b", "a", -50)
    assert system.lower()["b"] == 150


def test_greatest_positions():
    assert chain().upper(200) == {"L": 20, "R": 200, "a": 120, "b": 170}


def test_greatest_position_off_the_right_edge():
    system = chain()
    system.add("L", "c", 10)
    assert system.upper(200)["c"] is None


@pytest.mark.parametrize("value, expected", [(120, {"a": 120, "b": 170, "R": 200}), (100, {"a": 100, "b": 150, "R": 180})])
def test_fix(value, expected):
    system = chain()
    system.fix("a", value)
    found = system.lower()
    assert {key: found[key] for key in expected} == expected


def test_fix_below_least():
    system = chain()
    system.fix("a", 99)
    assert system.lower() is None


# placement rules

def device(kind, gate, width):
    return Device(f"{kind}{gate}", kind, "", gate, "", RAILS[kind], width, 0.13)


def gate(net):
    return Column("gate", gate=net, devices=(device("n", net, 0.74), device("p", net, 1.12)))


def placed(stick, pins):
    routing = route(stick, pins)
    return routing, place(stick, routing, pins)


def inverter(mirrored=False):
    columns = [Column("diff", n="Y", p="Y"), gate("A"), Column("diff", n="VSS", p="VDD")]
    return Stick("INV", columns[::-1] if mirrored else columns, 0)


def test_gates_across_a_contacted_column():
    netlist = read_netlist(ROOT / "tests" / "cases" / "nand2.spice")
    stick, routing, placement = choose(netlist)[0]
    first, second = stick.gate_columns()
    assert second - first == 2
    middle = stick.columns[first + 1]
    assert (first + 1, "p") in routing.contacted and middle.n == "n1"
    assert placement.x[second] - placement.x[first] == 510


def test_gates_across_an_uncontacted_series_node():
    columns = [Column("diff", n="Y", p="Y"), gate("A"), Column("diff", n="a", p="b"), gate("B"),
               Column("diff", n="VSS", p="VDD")]
    routing, placement = placed(Stick("SERIES", columns, 0), ["A", "B", "Y"])
    assert not any(index == 2 for index, _ in routing.contacted)
    assert placement.x[3] - placement.x[1] == 480


def test_inverter_first_gate_from_the_edge():
    _, placement = placed(inverter(), ["A", "Y"])
    assert placement.x[1] == 720


def test_inverter_in_three_sites():
    _, placement = placed(inverter(), ["A", "Y"])
    assert placement.sites == 3
    assert placement.width == 1.44


def test_committed_inverter_in_three_sites():
    _, _, placement = choose(read_netlist(ROOT / "spice" / "INV_X1.spice"))[0]
    assert placement.sites == 3


@pytest.mark.parametrize("mirrored", [False, True])
def test_pad_moves_off_a_through_strap(mirrored):
    routing, placement = placed(inverter(mirrored), ["A", "Y"])
    strap = next(strap for strap in routing.straps if strap.net == "Y")
    assert strap.reach == "np"
    shift = placement.pads[1] - placement.x[1]
    assert abs(shift) == 85
    assert (shift > 0) == (placement.x[strap.column] < placement.x[1])


def test_every_nand2_order_places():
    netlist = read_netlist(ROOT / "tests" / "cases" / "nand2.spice")
    for stick in sticks(netlist):
        _, placement = placed(stick, ["A", "B", "Y"])
        gates = [placement.x[index] for index in stick.gate_columns()]
        assert gates[1] - gates[0] >= 510
        assert sorted(placement.access) == ["A", "B", "Y"]
        for (_, first, x1), (_, second, x2) in combinations(placement.access.values(), 2):
            assert pads_apart((x1 - x2) / 1000, (first - second) * TRACK_PITCH)


@pytest.mark.parametrize("cell", ["MAJ3_X1", "MIN3_X1"])
def test_access_points_apart_for_router_vias(cell):
    _, routing, placement = choose(read_netlist(ROOT / "spice" / f"{cell}.spice"))[0]
    points = placement.access.values()
    for (_, first, x1), (_, second, x2) in combinations(points, 2):
        assert pads_apart((x1 - x2) / 1000, (first - second) * TRACK_PITCH)


# access search

def listed(table):
    return lambda pin, chosen: iter(table[pin])


def test_backtrack_goes_back_to_an_earlier_pin():
    # A's first option leaves B nothing that fits
    table = {"A": ["a1", "a2"], "B": ["b1", "b2"]}
    found = backtrack(["A", "B"], listed(table), lambda chosen, pin, option: chosen.get("A") != "a1", Trials(10))
    assert found == {"A": "a2", "B": "b1"}


def test_backtrack_without_a_choice():
    table = {"A": ["a1", "a2"], "B": ["b1", "b2"]}
    assert backtrack(["A", "B"], listed(table), lambda chosen, pin, option: pin == "A", Trials(10)) is None


# learning that no choice exists takes six trials: a1, b1, b2, a2, b1, b2
@pytest.mark.parametrize("count, runs_out", [(6, False), (5, True)])
def test_trial_cap_just_past(count, runs_out):
    table = {"A": ["a1", "a2"], "B": ["b1", "b2"]}
    search = lambda: backtrack(["A", "B"], listed(table), lambda chosen, pin, option: pin == "A", Trials(count))
    if runs_out:
        with pytest.raises(TrialsUsedUp, match="the 5 trial placements of ALIGN_TRIALS ran out"):
            search()
    else:
        assert search() is None


@pytest.mark.parametrize("few, many", [("A", "B"), ("B", "A")])
def test_pins_with_the_fewest_choices_first(few, many):
    assert pin_order({many: [1, 2, 3], few: [1, 2]}) == [few, many]
    assert pin_order({few: [1, 2], many: [1, 2, 3]}) == [few, many]
    assert pin_order({"B": [1], "A": [2]}) == ["A", "B"]


def test_used_up_trials_are_an_error_and_no_wider_cell(monkeypatch):
    monkeypatch.setattr(fuma.place, "ALIGN_TRIALS", 1)
    with pytest.raises(TrialsUsedUp, match="MAJ3_X1: the 1 trial placements of ALIGN_TRIALS ran out at 9 sites"):
        choose(read_netlist(ROOT / "spice" / "MAJ3_X1.spice"))


# MAJ3_X1 pins A, B and C have access points clear of the track just above a trunk, and take them
def test_access_points_off_the_track_above_a_trunk():
    _, routing, placement = choose(read_netlist(ROOT / "spice" / "MAJ3_X1.spice"))[0]
    assert not [pin for pin, (column, track, _) in placement.access.items() if routing.tight(column, track)]


# pieces of Metal1 in y

def piece(net, bottom, top, first=2, last=2, kind="strap"):
    return Piece(first, last, net, kind, bottom, top, ((("x", first), -80),), ((("x", last), 80),))


@pytest.mark.parametrize("gap, near", [(0.18, False), (0.175, True)])
def test_interact_just_past_metal1_space(gap, near):
    low, high = piece("A", 1.0, 1.5), piece("B", round(1.5 + gap, 3), 2.5, first=3, last=3)
    assert interact(low, high) is near
    assert interact(high, low) is near


def test_interact_needs_two_nets():
    assert not interact(piece("A", 1.0, 1.5), piece("A", 1.6, 2.5, first=3, last=3))


@pytest.mark.parametrize("first", [6, -2])
def test_interact_far_columns(first):
    assert not interact(piece("A", 1.0, 2.0), piece("B", 1.0, 2.0, first=first, last=first))


@pytest.mark.parametrize("first", [5, -1])
def test_interact_columns_at_reach(first):
    assert interact(piece("A", 1.0, 2.0), piece("B", 1.0, 2.0, first=first, last=first))


# a rail stack drops below another net's landing, but keeps its last contact: Cnt.c, Cnt.a and M1.c1 above the
# NMOS diffusion edge, and M1.b beyond that
@pytest.mark.parametrize("bottom, near", [(0.94, False), (0.935, True)])
def test_rail_contact_keeps_a_landing_off(bottom, near):
    contact = piece("VSS", 0.0, 0.76, kind="contact")
    bump = piece("Y", bottom, round(bottom + 0.29, 3), first=3, last=3, kind="bump")
    assert interact(contact, bump) is near
    assert interact(bump, contact) is near
    assert not interact(piece("VSS", 0.0, 1.4, kind="stack"), bump)


def test_rail_stacks_have_their_last_contact():
    stick = inverter()
    routing = route(stick, ["A", "Y"])
    found = [(item.net, item.bottom, item.top) for item in pieces(stick, routing, []) if item.kind == "contact"]
    t = routing.template
    n_top = round(t.contact_range("n")[0] + rule("Cnt.a") + rule("M1.c1"), 3)
    p_bottom = round(t.contact_range("p")[1] - rule("Cnt.a") - rule("M1.c1"), 3)
    assert [(net, round(bottom, 3), round(top, 3)) for net, bottom, top in found] == [
        ("VSS", 0.0, n_top), ("VDD", p_bottom, round(t.vdd_rail.bottom, 3))]
    assert n_top == 0.76


def test_stack_leaves_pads_to_the_drawing():
    stack, pad = piece("A", 1.0, 2.0, kind="stack"), piece("B", 1.0, 2.0, first=3, last=3, kind="gate")
    assert not interact(stack, pad)
    assert not interact(pad, stack)
    assert interact(stack, piece("B", 1.0, 2.0, first=3, last=3, kind="strap"))
