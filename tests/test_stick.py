import os
import random
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from fuma.draw import draw_cell
from fuma.stick import (BEAM_WIDTH, Column, Device, Netlist, OrderingError, Search, Stick, beam, fold, key_of, orderings,
                        read_netlist, sticks, tap_places, to_stick, with_taps)

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
CASES = Path(__file__).resolve().parent / "cases"
CONTINUOUS = ["spice/INV_X1", "spice/MIN3_X1", "spice/MAJ3_X1", "tests/cases/nand2", "tests/cases/nor2"]


def load(name):
    return read_netlist(ROOT / f"{name}.spice")


def inverter_text(width="0.74u", extra=""):
    return (".SUBCKT ONE A Y VDD VSS\n"
            f"XNI Y A VSS VSS sg13_lv_nmos w={width} l=0.13u{extra}\n"
            "XPI Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
            ".ENDS\n")


def check_stick(netlist, stick):
    """The stick holds every device once, each between diffusion columns of its own drain and source."""
    columns = stick.columns
    placed = [device for column in columns if column.kind == "gate" for device in column.devices]
    assert Counter(device.name for device in placed) == Counter(device.name for device in netlist.devices)
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        left, right = columns[index - 1], columns[index + 1]
        assert left.kind == right.kind == "diff"
        n, p = column.devices
        assert (n.kind, p.kind) == ("n", "p")
        assert n.gate == p.gate == column.gate
        assert sorted([left.n, right.n]) == sorted([n.drain, n.source])
        assert sorted([left.p, right.p]) == sorted([p.drain, p.source])
    assert stick.breaks == sum(column.kind == "gap" for column in columns)
    assert stick.order == tuple(columns[index].gate for index in stick.gate_columns())


# netlist reader

@pytest.mark.parametrize("cell, ports, count", [
    ("INV_X1", ["A", "Y", "VDD", "VSS"], 2),
    ("MIN3_X1", ["A", "B", "C", "Y", "VDD", "VSS"], 10),
    ("MAJ3_X1", ["A", "B", "C", "Y", "VDD", "VSS"], 12),
])
def test_committed_cell(cell, ports, count):
    netlist = read_netlist(SPICE / f"{cell}.spice")
    assert netlist.cell == cell
    assert netlist.ports == ports
    assert len(netlist.devices) == count
    assert len(netlist.of_kind("n")) == len(netlist.of_kind("p")) == count // 2
    assert {device.width for device in netlist.of_kind("n")} == {0.74}
    assert {device.width for device in netlist.of_kind("p")} == {1.12}
    assert {device.length for device in netlist.devices} == {0.13}
    assert all(device.name.startswith("x") for device in netlist.devices)


def test_inverter_terminals():
    netlist = read_netlist(SPICE / "INV_X1.spice")
    n, p = netlist.devices
    assert (n.name, n.kind, n.drain, n.gate, n.source, n.bulk) == ("xni", "n", "Y", "A", "VSS", "VSS")
    assert (p.name, p.kind, p.drain, p.gate, p.source, p.bulk) == ("xpi", "p", "Y", "A", "VDD", "VDD")


@pytest.mark.parametrize("width", ["0.74u", "740n", "7.4e-7", "'0.74u'", "0.74U"])
def test_width_units(tmp_path, width):
    path = tmp_path / "one.spice"
    path.write_text(inverter_text(width))
    assert read_netlist(path).devices[0].width == 0.74


def test_named_subcircuit(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(inverter_text().replace("ONE", "FIRST") + inverter_text("0.5u").replace("ONE", "SECOND"))
    assert read_netlist(path).cell == "FIRST"
    second = read_netlist(path, cell="SECOND")
    assert second.cell == "SECOND"
    assert second.devices[0].width == 0.5
    with pytest.raises(OrderingError, match="no subcircuit THIRD"):
        read_netlist(path, cell="THIRD")


@pytest.mark.parametrize("case, message", [
    ("resistor", "the line 'R1 Y VSS 10k' is no MOS device"),
    ("two_fingers", "XNI has ng or m of 2"),
    ("empty", "EMPTY has no devices to order"),
    ("garbled_width", "cannot read the value 'abc'"),
])
def test_broken_netlist(case, message):
    with pytest.raises(OrderingError, match=re.escape(message)):
        sticks(read_netlist(CASES / f"{case}.spice"))


@pytest.mark.parametrize("extra, message", [
    (" m=2", "XNI has ng or m of 2"),
    (" ng=1 m=1", None),
])
def test_multiplier_limit(tmp_path, extra, message):
    path = tmp_path / "one.spice"
    path.write_text(inverter_text(extra=extra))
    if message is None:
        assert len(read_netlist(path).devices) == 2
        return
    with pytest.raises(OrderingError, match=message):
        read_netlist(path)


def test_missing_length(tmp_path):
    path = tmp_path / "one.spice"
    path.write_text(inverter_text().replace(" l=0.13u", "", 1))
    with pytest.raises(OrderingError, match="XNI has no w or l"):
        read_netlist(path)


def test_width_with_two_points(tmp_path):
    path = tmp_path / "one.spice"
    path.write_text(inverter_text("0.7.4u"))
    with pytest.raises(OrderingError, match="0.7.4u"):
        read_netlist(path)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_netlist(tmp_path / "none.spice")


def test_gate_without_pmos():
    netlist = read_netlist(CASES / "unpaired_gate.spice")
    with pytest.raises(OrderingError, match="gate net EN drives 1 NMOS and 0 PMOS devices"):
        orderings(netlist)


def test_pmos_bulk_on_vss():
    netlist = read_netlist(CASES / "pmos_bulk_vss.spice")
    with pytest.raises(OrderingError, match="XPI has its bulk on VSS, not VDD"):
        orderings(netlist)


# ordering

def test_inverter_one_gate_column():
    netlist = load("spice/INV_X1")
    stick = sticks(netlist)[0]
    check_stick(netlist, stick)
    assert [column.kind for column in stick.columns] == ["diff", "gate", "diff"]
    assert stick.gate_columns() == [1]
    assert stick.order == ("A",)
    assert stick.breaks == 0


@pytest.mark.parametrize("name", CONTINUOUS)
def test_common_euler_path(name):
    netlist = load(name)
    found = sticks(netlist)
    assert found
    for stick in found:
        check_stick(netlist, stick)
        assert stick.breaks == 0
        assert "gap" not in [column.kind for column in stick.columns]


@pytest.mark.parametrize("name", CONTINUOUS)
def test_deterministic(name):
    first, second = sticks(load(name)), sticks(load(name))
    assert first[0] == second[0]
    assert first[0].order == second[0].order
    assert [stick.order for stick in first] == [stick.order for stick in second]


def test_same_order_across_hash_seeds():
    script = ("from fuma.stick import read_netlist, sticks\n"
              "print([stick.order for stick in sticks(read_netlist('spice/MAJ3_X1.spice'))])\n")
    outputs = []
    for seed in ("0", "1"):
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment,
                                capture_output=True, text=True, check=True)
        outputs.append(result.stdout)
    assert outputs[0] == outputs[1]


def test_no_common_path_breaks(tmp_path):
    # each diffusion graph is a star of three edges on the rail, with four odd nodes, so two strips are needed
    netlist = read_netlist(CASES / "inv3.spice")
    found = sticks(netlist)
    for stick in found:
        check_stick(netlist, stick)
        assert stick.breaks == 1
    canvas, stick, routing = draw_cell(CASES / "inv3.spice", tmp_path / "INV3.gds")
    assert stick.breaks == 1
    assert "gap" in [column.kind for column in stick.columns]
    assert (tmp_path / "INV3.gds").stat().st_size > 0
    assert sorted(routing.candidates) == ["A", "B", "C", "X", "Y", "Z"]


# candidate count

@pytest.mark.parametrize("name", CONTINUOUS + ["tests/cases/inv3"])
def test_limit_bounds_count(name):
    # at most limit orders of the depth-first passes, then the beam's orders that those passes did not find
    netlist = load(name)
    for limit in (1, 2, 3, 5, 10, 50):
        found = orderings(netlist, limit=limit)
        keys = [key_of(order) for order in found]
        breaks = {to_stick(netlist.cell, order).breaks for order in found}
        assert len(breaks) == 1
        beamed = {key_of(order) for order in beam(Search(netlist), breaks.pop(), set())}
        assert found and len(set(keys)) == len(keys)
        assert set(keys[limit:]) <= beamed
        assert len(found) <= limit + min(len(beamed), BEAM_WIDTH)


@pytest.mark.parametrize("name", [
    "spice/INV_X1",
    "tests/cases/nor2",
    "tests/cases/nand2",
    "spice/MIN3_X1",
    "spice/MAJ3_X1",
    "tests/cases/inv3",
])
def test_limit_keeps_fewest_breaks(name):
    netlist = load(name)
    least = min(stick.breaks for stick in sticks(netlist))
    assert least == exhaustive(netlist)
    assert {stick.breaks for stick in sticks(netlist, limit=1)} == {least}


def test_independent_of_global_random():
    netlist = load("spice/MAJ3_X1")
    random.seed(1)
    first = [key_of(order) for order in orderings(netlist, limit=20)]
    random.seed(2)
    assert [key_of(order) for order in orderings(netlist, limit=20)] == first


def test_limit_zero():
    with pytest.raises(OrderingError, match="limit"):
        orderings(load("spice/INV_X1"), limit=0)


# folding: the finger limits of the template are 0.97 um (NMOS) and 1.45 um (PMOS)
@pytest.mark.parametrize("width, fingers", [(0.97, [0.97]), (0.975, [0.49, 0.485]), (1.48, [0.74, 0.74]), (2.91, [0.97, 0.97, 0.97])])
def test_fold_nmos(tmp_path, width, fingers):
    path = tmp_path / "WIDE.spice"
    path.write_text(".subckt WIDE A B Y VDD VSS\n"
                    f"xn Y A VSS VSS sg13_lv_nmos w={width}u l=0.13u\n"
                    "xp Y B VDD VDD sg13_lv_pmos w=1.45u l=0.13u\n.ends\n")
    folded = fold(read_netlist(path), {"n": 0.97, "p": 1.45})
    assert [device.width for device in folded.of_kind("n")] == fingers
    assert [device.width for device in folded.of_kind("p")] == [1.45]
    assert round(sum(fingers), 3) == width


def test_fold_pmos_just_past_limit(tmp_path):
    path = tmp_path / "WIDE.spice"
    path.write_text(".subckt WIDE A Y VDD VSS\nxn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                    "xp Y A VDD VDD sg13_lv_pmos w=1.455u l=0.13u\n.ends\n")
    folded = fold(read_netlist(path), {"n": 0.97, "p": 1.45})
    assert [device.width for device in folded.of_kind("p")] == [0.73, 0.725]
    assert {device.name for device in folded.of_kind("p")} == {"xp_f0", "xp_f1"}


# a gate net with one NMOS and one PMOS folds both to the larger count, in either order of need
@pytest.mark.parametrize("wn, wp, nfingers, pfingers", [
    (0.975, 1.45, [0.49, 0.485], [0.725, 0.725]),
    (0.74, 1.455, [0.37, 0.37], [0.73, 0.725]),
    (0.97, 1.45, [0.97], [1.45]),
])
def test_fold_pairs_share_a_count(tmp_path, wn, wp, nfingers, pfingers):
    path = tmp_path / "WIDE.spice"
    path.write_text(".subckt WIDE A Y VDD VSS\n"
                    f"xn Y A VSS VSS sg13_lv_nmos w={wn}u l=0.13u\n"
                    f"xp Y A VDD VDD sg13_lv_pmos w={wp}u l=0.13u\n.ends\n")
    folded = fold(read_netlist(path), {"n": 0.97, "p": 1.45})
    assert [device.width for device in folded.of_kind("n")] == nfingers
    assert [device.width for device in folded.of_kind("p")] == pfingers


def test_fold_leaves_a_shared_gate_of_several_devices_unpaired(tmp_path):
    path = tmp_path / "WIDE.spice"
    path.write_text(".subckt WIDE A B Y VDD VSS\n"
                    "xn1 Y A n1 VSS sg13_lv_nmos w=0.975u l=0.13u\nxn2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                    "xn3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                    "xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n")
    folded = fold(read_netlist(path), {"n": 0.97, "p": 1.45})
    assert [device.width for device in folded.of_kind("p")] == [1.12]
    assert sorted(device.width for device in folded.of_kind("n")) == [0.485, 0.49, 0.74, 0.74]


def test_folded_buffer_draws(tmp_path):
    canvas, stick, _ = draw_cell(ROOT / "spice" / "BUF_X2.spice", tmp_path / "BUF_X2.gds")
    widths = sorted(column.devices[0].width for column in stick.columns if column.kind == "gate")
    assert widths == [0.74, 0.74, 0.74]


# least break count

def random_netlist(rng):
    """One to five gate columns on three gate nets, each device between two nodes drawn from its half."""
    devices = []
    for index in range(rng.randint(1, 5)):
        net = rng.choice("ABC")
        drain, source = rng.sample(["VSS", "a", "b", "c", "Y"], 2)
        devices.append(Device(f"n{index}", "n", drain, net, source, "VSS", 0.74, 0.13))
        drain, source = rng.sample(["VDD", "d", "e", "f", "Y"], 2)
        devices.append(Device(f"p{index}", "p", drain, net, source, "VDD", 1.12, 0.13))
    return Netlist("RANDOM", ["Y"], devices)


def random_netlists():
    rng = random.Random(7)
    return [random_netlist(rng) for _ in range(100)]


def exhaustive(netlist, used_n=frozenset(), used_p=frozenset(), right_n=None, right_p=None):
    """Fewest breaks over every completion of a partial order, with every device pair in both orientations."""
    nmos, pmos = netlist.of_kind("n"), netlist.of_kind("p")
    best = [None]

    def sides(device):
        return [(device.source, device.drain), (device.drain, device.source)]

    def extend(used_n, used_p, right_n, right_p, breaks):
        if best[0] is not None and breaks >= best[0]:
            return
        if len(used_n) == len(nmos):
            best[0] = breaks
            return
        for n in nmos:
            for p in pmos:
                if n.name in used_n or p.name in used_p or n.gate != p.gate:
                    continue
                for left_n, out_n in sides(n):
                    for left_p, out_p in sides(p):
                        broken = right_n is not None and (left_n != right_n or left_p != right_p)
                        extend(used_n | {n.name}, used_p | {p.name}, out_n, out_p, breaks + broken)

    extend(used_n, used_p, right_n, right_p, 0)
    return best[0]


def test_least_breaks_match_exhaustive_search():
    netlists = random_netlists()
    assert max(exhaustive(netlist) for netlist in netlists) >= 2
    for netlist in netlists:
        least = exhaustive(netlist)
        assert {to_stick(netlist.cell, order).breaks for order in orderings(netlist, limit=5)} == {least}, netlist


def test_lower_bound_never_exceeds_the_count():
    for netlist in random_netlists():
        search = Search(netlist)
        assert search.least_breaks(frozenset(), frozenset(), None, None, False) <= exhaustive(netlist), netlist
        for n in search.nmos:
            for p in search.pmos:
                if n.gate != p.gate:
                    continue
                for _, out_n in search.sides(n):
                    for _, out_p in search.sides(p):
                        used_n, used_p = frozenset({n.name}), frozenset({p.name})
                        rest = exhaustive(netlist, used_n, used_p, out_n, out_p)
                        assert search.least_breaks(used_n, used_p, out_n, out_p, True) <= rest, (netlist, n, p)


def test_exhaustive_search_counts_a_break():
    # each inverter of inv3 is a star on the rails, so the three need at least one break
    assert exhaustive(load("tests/cases/inv3")) == 1


# tap columns

def tappable():
    columns = [Column("diff", n="Y", p="Y"), Column("gate", gate="A"), Column("diff", n="VSS", p="VDD"),
               Column("gate", gate="B"), Column("diff", n="Z", p="Z"), Column("gap"), Column("diff", n="X", p="X"),
               Column("gate", gate="C"), Column("diff", n="VSS", p="VDD")]
    return Stick("TAPS", columns, 1, ("A", "B", "C"))


def kinds(stick):
    return [column.kind for column in stick.columns]


def test_tap_places():
    assert tap_places(tappable()) == [2, 5]


def test_no_tap_place_at_the_ends():
    columns = [Column("diff", n="VSS", p="VDD"), Column("gate", gate="A"), Column("diff", n="VSS", p="VDD")]
    assert tap_places(Stick("ENDS", columns, 0)) == []


def test_tap_on_a_gap():
    tapped = with_taps(tappable(), {5})
    assert kinds(tapped) == ["diff", "gate", "diff", "gate", "diff", "tap", "diff", "gate", "diff"]
    assert (tapped.breaks, tapped.order) == (1, ("A", "B", "C"))


def test_tap_on_a_rail_column():
    tapped = with_taps(tappable(), {2})
    assert kinds(tapped) == ["diff", "gate", "diff", "tap", "diff", "gate", "diff", "gap", "diff", "gate", "diff"]
    assert [(column.n, column.p) for column in (tapped.columns[2], tapped.columns[4])] == [("VSS", "VDD")] * 2


def test_taps_on_both():
    tapped = with_taps(tappable(), {2, 5})
    assert kinds(tapped).count("tap") == 2 and "gap" not in kinds(tapped)
    assert len(tapped.columns) == len(tappable().columns) + 2


@pytest.mark.parametrize("index", [0, 1, 4, 6, -1])
def test_tap_refused(index):
    index = index % len(tappable().columns)
    with pytest.raises(OrderingError, match=f"TAPS: column {index} can hold no tap column"):
        with_taps(tappable(), {index})
