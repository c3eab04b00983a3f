import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from fuma.characterise.__main__ import characterise, corners, longest_first, main
from fuma.characterise.cells import LIBRARY, Arc, Cell, CellError, cell
from fuma.characterise.leakage import characterise_leakage
from fuma.characterise.liberty import cell_group
from fuma.characterise.spice import Corner, SimulationError, model_lines, records, run
from fuma.characterise.timing import (FIELDS, LOADS, SLEWS, START, TAIL_NS, TAIL_NS_PER_PF, ArcTables, StateTables, TableError,
                                      arc_deck, characterise_arc, check_grid, drive_loads, pick_slowest, ramp, tables)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
ARC = Arc("A", "Y", "negative_unate", ((),))

# switch inverter: on resistance in ohm, one grid point in ns and pF
RESISTANCE = 10e3
SLEW, LOAD = 0.0186, 0.108
TIME_CONSTANT = RESISTANCE * LOAD * 1e-12 * 1e9
CHARGE_ENERGY = LOAD * 1e-12 * TYPICAL.vdd ** 2


def inverter(name):
    return Cell(name, ["A", "Y", "VDD", "VSS"], ["A"], ["Y"])


# table limits
def test_grid_accepts_kit_axes():
    check_grid(SLEWS, LOADS)
    check_grid((SLEW,), (LOAD,))
    check_grid(SLEWS[2:5], LOADS[:3])


@pytest.mark.parametrize("slews, loads", [
    ((0.0185,) + SLEWS[1:], LOADS),
    (SLEWS[:-1] + (2.5075,), LOADS),
    (SLEWS, (0.00099,) + LOADS[1:]),
    (SLEWS, LOADS[:-1] + (0.3001,)),
])
def test_grid_rejects_axis_past_limit(slews, loads):
    with pytest.raises(TableError, match="leaves the kit's range"):
        check_grid(slews, loads)


@pytest.mark.parametrize("slews, loads", [
    ((0.0966, 0.0186), LOADS),
    ((0.0186, 0.0186), LOADS),
    (SLEWS, (0.039, 0.0234)),
    ((), LOADS),
    (SLEWS, ()),
])
def test_grid_rejects_axis_not_rising(slews, loads):
    with pytest.raises(TableError, match="rise strictly"):
        check_grid(slews, loads)


# the kit's load axis of each drive
KIT_X2_LOADS = (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)


@pytest.mark.parametrize("name, drive", [("INV_X1", 1), ("BUF_X2", 2), ("MAJ3P_X1", 1), ("TIE", 1),
                                         ("sg13g2_buf_2", 2), ("sg13g2_inv_1", 1), ("sg13g2_buf_16", 16)])
def test_drive_from_the_name(name, drive):
    assert Cell(name, [], [], []).drive == drive


def test_drive_loads_follow_the_kit_axes():
    assert drive_loads(1) == LOADS
    assert drive_loads(2) == KIT_X2_LOADS
    with pytest.raises(TableError, match="below 1"):
        drive_loads(0)


def test_grid_of_a_drive_ends_at_its_load():
    check_grid(SLEWS, KIT_X2_LOADS, 2)
    with pytest.raises(TableError, match="leaves the kit's range"):
        check_grid(SLEWS, KIT_X2_LOADS[:-1] + (0.6001,), 2)
    with pytest.raises(TableError, match="leaves the kit's range"):
        check_grid(SLEWS, KIT_X2_LOADS, 1)


def test_arc_deck_takes_the_loads_of_the_drive(tmp_path):
    buffer = cell("BUF_X2", ["A", "X", "VDD", "VSS"], 14.5152)
    arc, = buffer.arcs()
    deck, _ = arc_deck(buffer, arc, TYPICAL, tmp_path / "BUF_X2.spice")
    assert "alter cload_x = 6e-13" in deck
    assert "alter cload_x = 3e-13" not in deck


# slowest side state
def test_pick_slowest_takes_larger_delay_in_either_order():
    assert pick_slowest([(1.0, 0.1, 0.0, 0), (2.0, 0.2, 0.0, 1)]) == (2.0, 0.2, 0.0, 1)
    assert pick_slowest([(2.0, 0.2, 0.0, 0), (1.0, 0.1, 0.0, 1)]) == (2.0, 0.2, 0.0, 0)


def test_pick_slowest_tie_goes_to_first():
    assert pick_slowest([(1.0, 0.1, 0.0, 0), (1.0, 0.2, 0.0, 1)])[3] == 0


def test_pick_slowest_rejects_empty():
    with pytest.raises(TableError, match="no side state"):
        pick_slowest([])


SIDE_ARC = Arc("A", "Y", "negative_unate", ((("B", 0),), (("B", 1),)))
SIDE_SLEWS = (0.0186, 0.0966)
SIDE_LOADS = (0.001, 0.0234, 0.039)
SIDE_LEAKAGE = -1e-6


def slower_state(edge, i, j):
    return (edge + i + j) % 2


def side_results():
    """Each state has its own slew and supply charge, so a table entry shows which state it came from."""
    results = {}
    length = {(i, j): START + ramp(slew) + TAIL_NS + TAIL_NS_PER_PF * load
              for i, slew in enumerate(SIDE_SLEWS) for j, load in enumerate(SIDE_LOADS)}
    for s in (0, 1):
        for edge in (1, 0):
            for i in range(len(SIDE_SLEWS)):
                for j in range(len(SIDE_LOADS)):
                    delay = 0.2 if slower_state(edge, i, j) == s else 0.1
                    results[f"t.{s}.{edge}.{i}.{j}"] = [0.1, 0.1 + delay, 0.15, 0.15 + 0.05 * (s + 1), SIDE_LEAKAGE,
                                                      -(s + 1) * 1e-13 + SIDE_LEAKAGE * length[i, j] * 1e-9, 0.0]
            results[f"c.{s}.{edge}"] = [0.0] * 6 + [-(s + 1) * (edge + 1) * 1e-15]
    return results


def test_tables_take_slowest_state_at_each_point():
    found = tables(SIDE_ARC, TYPICAL, side_results(), SIDE_SLEWS, SIDE_LOADS)
    vdd = TYPICAL.vdd
    assert len(found.delay) == 2 * len(SIDE_SLEWS) * len(SIDE_LOADS)
    assert set(found.states.values()) == {0, 1}
    for (edge, i, j), delay in found.delay.items():
        s = slower_state(edge, i, j)
        assert found.states[edge, i, j] == s
        assert delay == pytest.approx(0.2)
        assert found.slew[edge, i, j] == pytest.approx(0.05 * (s + 1))
        charged = SIDE_LOADS[j] * 1e-12 * vdd ** 2 if edge else 0.0
        assert found.energy[edge, i, j] == pytest.approx(vdd * (s + 1) * 1e-13 - charged, rel=1e-9, abs=0)
    # a falling input makes the rising output
    assert found.capacitance == pytest.approx({0: 3e-15 / vdd, 1: 1.5e-15 / vdd}, rel=1e-9, abs=0)


def test_tables_reject_delay_not_positive():
    results = side_results()
    for s in (0, 1):
        results[f"t.{s}.1.0.0"][1] = 0.05
    with pytest.raises(SimulationError, match="not positive"):
        tables(SIDE_ARC, TYPICAL, results, SIDE_SLEWS, SIDE_LOADS)


def test_tables_reject_one_state_not_positive():
    # a side state whose delay is not positive fails even where the other state is slower
    results = side_results()
    results["t.0.1.0.0"][1] = 0.05
    results["t.1.1.0.0"][1] = 5.0
    with pytest.raises(SimulationError, match="side state 0"):
        tables(SIDE_ARC, TYPICAL, results, SIDE_SLEWS, SIDE_LOADS)


# binate arcs
FA_PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
XOR_PORTS = ["X", "A", "B", "VDD", "VSS"]


def reordered(monkeypatch, name, inputs, ports):
    given, functions = LIBRARY[name]
    assert sorted(inputs) == sorted(given)
    monkeypatch.setitem(LIBRARY, name, (inputs, functions))
    return {(arc.related, arc.pin): arc for arc in cell(name, ports, 0.0).arcs()}


def conditions(arc):
    return [(arc.when(s), arc.sdf_cond(s), arc.state_sense(s)) for s in range(len(arc.states))]


POSITIVE, NEGATIVE = "positive_unate", "negative_unate"


@pytest.mark.parametrize("inputs, expected", [
    (["A", "B"], [("!B", "(B == 1'b0)", POSITIVE), ("B", "(B == 1'b1)", NEGATIVE)]),
    (["B", "A"], [("!B", "(B == 1'b0)", POSITIVE), ("B", "(B == 1'b1)", NEGATIVE)]),
])
def test_xor_arcs(monkeypatch, inputs, expected):
    arcs = reordered(monkeypatch, "sg13g2_xor2_1", inputs, XOR_PORTS)
    assert set(arcs) == {("A", "X"), ("B", "X")}
    assert arcs["A", "X"].sense == "non_unate" and arcs["A", "X"].binate
    assert arcs["A", "X"].states == ((("B", 0),), (("B", 1),))
    assert conditions(arcs["A", "X"]) == expected
    assert conditions(arcs["B", "X"]) == [("!A", "(A == 1'b0)", POSITIVE), ("A", "(A == 1'b1)", NEGATIVE)]


@pytest.mark.parametrize("inputs, sum_conditions, carry_conditions", [
    (["A", "B", "CI"],
     [("!B&!CI", "(B == 1'b0 && CI == 1'b0)", POSITIVE), ("!B&CI", "(B == 1'b0 && CI == 1'b1)", NEGATIVE),
      ("B&!CI", "(B == 1'b1 && CI == 1'b0)", NEGATIVE), ("B&CI", "(B == 1'b1 && CI == 1'b1)", POSITIVE)],
     [("!B&CI", "(B == 1'b0 && CI == 1'b1)", POSITIVE), ("B&!CI", "(B == 1'b1 && CI == 1'b0)", POSITIVE)]),
    (["CI", "B", "A"],
     [("!CI&!B", "(CI == 1'b0 && B == 1'b0)", POSITIVE), ("!CI&B", "(CI == 1'b0 && B == 1'b1)", NEGATIVE),
      ("CI&!B", "(CI == 1'b1 && B == 1'b0)", NEGATIVE), ("CI&B", "(CI == 1'b1 && B == 1'b1)", POSITIVE)],
     [("!CI&B", "(CI == 1'b0 && B == 1'b1)", POSITIVE), ("CI&!B", "(CI == 1'b1 && B == 1'b0)", POSITIVE)]),
])
def test_full_adder_arcs(monkeypatch, inputs, sum_conditions, carry_conditions):
    arcs = reordered(monkeypatch, "FA_X1", inputs, FA_PORTS)
    assert set(arcs) == {(pin, output) for pin in ("A", "B", "CI") for output in ("S", "CO")}
    assert conditions(arcs["A", "S"]) == sum_conditions
    assert conditions(arcs["A", "CO"]) == carry_conditions
    for related in ("A", "B", "CI"):
        total, carry = arcs[related, "S"], arcs[related, "CO"]
        assert total.sense == "non_unate" and len(total.states) == 4
        # the sum follows its related input where the side inputs add to an even number
        assert [POSITIVE if sum(level for _, level in state) % 2 == 0 else NEGATIVE for state in total.states] == list(total.senses)
        assert carry.sense == POSITIVE and not carry.binate and carry.senses == ()
        assert sorted(sum(level for _, level in state) for state in carry.states) == [1, 1]
        assert [pin for pin, _ in carry.states[0]] == [pin for pin in inputs if pin != related]


def test_kit_unate_arcs():
    and2 = cell("sg13g2_and2_1", ["X", "A", "B", "VDD", "VSS"], 0.0).arcs()
    assert [(arc.related, arc.sense, arc.states) for arc in and2] == [("A", POSITIVE, ((("B", 1),),)), ("B", POSITIVE, ((("A", 1),),))]
    a21o = {arc.related: arc for arc in cell("sg13g2_a21o_1", ["X", "A1", "A2", "B1", "VDD", "VSS"], 0.0).arcs()}
    assert a21o["A1"].states == ((("A2", 1), ("B1", 0)),)
    assert a21o["B1"].states == ((("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)))
    assert all(arc.sense == POSITIVE and arc.senses == () for arc in a21o.values())


def liberty_value(text, vector):
    """A Liberty function evaluated with ! as not, * and & as and, + and | as or, ^ as exclusive or."""
    python = text.replace("!", "~").replace("*", "&").replace("+", "|")
    assert set(python) <= set("~&|^() 01") | set("".join(vector)), text
    return eval(python, {}, dict(vector)) & 1


@pytest.mark.parametrize("name", sorted(LIBRARY))
def test_function_strings_match_functions(name):
    inputs, functions = LIBRARY[name]
    the_cell = Cell(name, inputs + list(functions), inputs, list(functions))
    for vector in the_cell.vectors():
        for output, (text, _) in functions.items():
            assert liberty_value(text, vector) == the_cell.value(output, vector), f"{name} {output} at {vector}"


def test_function_strings_in_kit_style():
    strings = {name: {pin: text for pin, (text, _) in LIBRARY[name][1].items()}
               for name in ("FA_X1", "sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1")}
    assert strings == {"FA_X1": {"S": "(A^B^CI)", "CO": "((A*B)+(B*CI)+(CI*A))"}, "sg13g2_xor2_1": {"X": "(A^B)"},
                       "sg13g2_and2_1": {"X": "(A*B)"}, "sg13g2_a21o_1": {"X": "((A1*A2)+B1)"}}


# a binate arc's tables: B low is positive, B high negative
BINATE = (((("B", 0),), POSITIVE), ((("B", 1),), NEGATIVE))


def binate_arc(order):
    pairs = BINATE if order == "low first" else BINATE[::-1]
    return Arc("A", "Y", "non_unate", tuple(state for state, _ in pairs), tuple(sense for _, sense in pairs))


def binate_delay(level, edge, i, j):
    """Unequal at every point; the slower state alternates from point to point."""
    return 0.1 + 0.1 * ((edge + i + j + level) % 2) + 0.01 * level


def binate_results(arc):
    results = {}
    for s, ((_, level),) in enumerate(arc.states):
        for edge in (1, 0):
            for i, slew in enumerate(SIDE_SLEWS):
                for j, load in enumerate(SIDE_LOADS):
                    length = START + ramp(slew) + TAIL_NS + TAIL_NS_PER_PF * load
                    results[f"t.{s}.{edge}.{i}.{j}"] = [0.1, 0.1 + binate_delay(level, edge, i, j), 0.15, 0.2 + 0.05 * level,
                                                      SIDE_LEAKAGE, -(level + 1) * 1e-13 + SIDE_LEAKAGE * length * 1e-9, 0.0]
            # pin charge depends on the state and on the output edge
            results[f"c.{s}.{edge}"] = [0.0] * 6 + [-(level + 1) * (edge + 1) * 1e-15]
    return results


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_binate_unconditional_is_slowest_state(order):
    arc = binate_arc(order)
    found = tables(arc, TYPICAL, binate_results(arc), SIDE_SLEWS, SIDE_LOADS)
    vdd = TYPICAL.vdd
    levels = [state[0][1] for state in arc.states]
    assert len(found.by_state) == 2
    for point, delay in found.delay.items():
        own = [binate_delay(level, *point) for level in levels]
        assert own[0] != own[1]
        assert [found.by_state[s].delay[point] for s in (0, 1)] == pytest.approx(own)
        slower = own.index(max(own))
        assert found.states[point] == slower
        assert delay == pytest.approx(max(own))
        assert found.slew[point] == pytest.approx(0.05 + 0.05 * levels[slower])
        charged = SIDE_LOADS[point[2]] * 1e-12 * vdd ** 2 if point[0] else 0.0
        assert found.energy[point] == pytest.approx(vdd * (levels[slower] + 1) * 1e-13 - charged, rel=1e-9, abs=0)
        assert found.by_state[1 - slower].energy[point] == pytest.approx(vdd * (levels[1 - slower] + 1) * 1e-13 - charged,
                                                                         rel=1e-9, abs=0)
    assert {found.states[point] for point in found.delay} == {0, 1}
    # a rising input makes the rising output with B low and the falling output with B high
    assert found.capacitance == pytest.approx({1: 2e-15 / vdd, 0: 2.5e-15 / vdd}, rel=1e-9, abs=0)


def test_binate_tables_equal_in_both_orders():
    low, high = (tables(binate_arc(order), TYPICAL, binate_results(binate_arc(order)), SIDE_SLEWS, SIDE_LOADS)
                 for order in ("low first", "high first"))
    assert (low.delay, low.slew, low.energy, low.capacitance) == (high.delay, high.slew, high.energy, high.capacitance)
    assert low.by_state[0] == high.by_state[1] and low.by_state[1] == high.by_state[0]


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_binate_deck_edges_follow_state(order):
    arc = binate_arc(order)
    the_cell = Cell("XOR", ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], ["Y"])
    deck, keys = arc_deck(the_cell, arc, TYPICAL, CASES / "switch_inverter.spice", (SLEW,), (LOAD,))
    assert len(keys) == 2 * 2 * 2
    seen = {}
    for run_lines in deck.split("destroy all")[:-1]:
        key = re.search(r'echo "R (\S+) ', run_lines).group(1)
        side = re.search(r"alter @v_b\[pwl\] = \[ 0 (\S+) ", run_lines).group(1)
        edge = re.search(r"meas tran tin when v\(n_a\)=0.6 (rise|fall)=1", run_lines).group(1)
        output = re.search(r"meas tran tout when v\(n_y\)=0.6 (rise|fall)=1", run_lines).group(1)
        seen[key] = (float(side), edge, output)
    assert set(seen) == set(keys)
    low = [s for s, state in enumerate(arc.states) if state == (("B", 0),)][0]
    for s in (0, 1):
        for key, rising in ((f"t.{s}.1.0.0", "rise"), (f"t.{s}.0.0.0", "fall"), (f"c.{s}.1", "rise"), (f"c.{s}.0", "fall")):
            volts, edge, output = seen[key]
            assert output == rising
            if s == low:
                assert (volts, edge) == (0, rising)
            else:
                assert (volts, edge) == (TYPICAL.vdd, {"rise": "fall", "fall": "rise"}[rising])


def test_binate_missing_state_fails():
    arc = binate_arc("low first")
    results = {key: values for key, values in binate_results(arc).items() if not key.startswith(("t.1.", "c.1."))}
    with pytest.raises(TableError, match="A to Y: no result t.1.1.0.0 for a side state"):
        tables(arc, TYPICAL, results, SIDE_SLEWS, SIDE_LOADS)


@pytest.mark.parametrize("states, sense, senses, message", [
    (((("B", 0),), (("B", 1),)), "non_unate", (POSITIVE,), "1 senses for 2 side states"),
    (((("B", 0),), (("B", 1),)), "non_unate", (POSITIVE, POSITIVE), "needs side states of both senses"),
    (((("B", 0),), (("B", 1),)), "non_unate", (), "needs side states of both senses"),
    (((("B", 0),), (("B", 1),)), "non_unate", (POSITIVE, "non_unate"), "neither positive_unate nor negative_unate"),
    (((("B", 0),), (("B", 1),)), POSITIVE, (POSITIVE, NEGATIVE), "does not match its side states"),
    (((("B", 0),), (("B", 1),)), "binate", (), "does not match its side states"),
    (((("B", 0),), (("B", 0),)), "non_unate", (POSITIVE, NEGATIVE), "listed twice"),
    (((("B", 0),), (("B", 2),)), "non_unate", (POSITIVE, NEGATIVE), "garbled"),
    (((("A", 0),), (("B", 1),)), "non_unate", (POSITIVE, NEGATIVE), "garbled"),
    (((("B", 0), ("B", 1)), (("B", 1),)), "non_unate", (POSITIVE, NEGATIVE), "garbled"),
    ((), POSITIVE, (), "no side state"),
])
def test_garbled_arc_fails(states, sense, senses, message):
    with pytest.raises(CellError, match=f"A to Y: .*{message}"):
        Arc("A", "Y", sense, states, senses)


@pytest.mark.parametrize("states", [((("C", 0),), (("C", 1),)), (((), (("B", 1),))), ((("B", 0), ("C", 1)), (("B", 1),))])
def test_state_not_setting_side_pins_fails(states):
    the_cell = Cell("XOR", ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], ["Y"])
    arc = Arc("A", "Y", "non_unate", states, (POSITIVE, NEGATIVE))
    with pytest.raises(TableError, match="does not set exactly B"):
        arc_deck(the_cell, arc, TYPICAL, CASES / "switch_inverter.spice", (SLEW,), (LOAD,))


# liberty groups of a binate arc
STATEMENT = re.compile(r'\s*(?:(?P<group>\w+)\s*\((?P<argument>[^)]*)\)\s*\{|(?P<close>\})|(?P<simple>\w+)\s*:\s*(?P<value>[^;]*);'
                       r'|(?P<complex>\w+)\s*\((?P<items>(?:[^;"]|"[^"]*")*)\);|/\*.*?\*/)', re.S)


def parse_liberty(text):
    """Groups as {"name", "argument", "attributes", "groups"}; any text the statements do not cover fails."""
    text = text.replace("\\\n", " ")
    root = {"name": "", "argument": "", "attributes": {}, "groups": []}
    stack, at = [root], 0
    while text[at:].strip():
        match = STATEMENT.match(text, at)
        assert match, f"unparsed Liberty at {text[at:at + 60]!r}"
        at = match.end()
        if match["group"]:
            group = {"name": match["group"], "argument": match["argument"].strip(), "attributes": {}, "groups": []}
            stack[-1]["groups"].append(group)
            stack.append(group)
        elif match["close"]:
            stack.pop()
        elif match["simple"]:
            stack[-1]["attributes"][match["simple"]] = match["value"].strip().strip('"')
        elif match["complex"]:
            stack[-1]["attributes"][match["complex"]] = re.findall(r'"([^"]*)"', match["items"])
    assert len(stack) == 1, "unclosed group"
    return root


def children(group, name):
    return [child for child in group["groups"] if child["name"] == name]


def hand_tables(arc, bases):
    """Entry (edge, i, j) of a table is base + edge + i / 10 + j / 100 (ns, or pJ for energy), with its own base for
    each state and kind."""
    def grid(base):
        return {(edge, i, j): base + edge + i / 10 + j / 100 for edge in (0, 1) for i in range(len(SLEWS)) for j in range(len(LOADS))}
    def joules(base):
        return {key: value * 1e-12 for key, value in grid(base).items()}
    found = ArcTables(arc, grid(bases[0]), grid(bases[0] + 10), joules(bases[0] + 20), {0: 1e-15, 1: 2e-15})
    found.by_state = [StateTables(grid(base), grid(base + 10), joules(base + 20)) for base in bases[1:]]
    return found


def values(table):
    return [[float(value) for value in row.split(",")] for row in table["attributes"]["values"]]


def expected_grid(base, edge):
    return [[pytest.approx(base + edge + i / 10 + j / 100) for j in range(len(LOADS))] for i in range(len(SLEWS))]


def test_liberty_binate_groups():
    xor = cell("sg13g2_xor2_1", XOR_PORTS, 14.5152)
    binate = Arc("A", "X", "non_unate", ((("B", 0),), (("B", 1),)), (POSITIVE, NEGATIVE))
    unate = Arc("B", "X", POSITIVE, ((("A", 0),),))
    arcs = {("A", "X"): hand_tables(binate, [100, 200, 300]), ("B", "X"): hand_tables(unate, [400, 500])}
    leakage = {tuple(sorted(vector.items())): 1e-10 for vector in xor.vectors()}
    library = parse_liberty("\n".join(["library (small) {", *cell_group(xor, arcs, leakage), "}", ""]))
    group, = children(library, "library")[0]["groups"]
    output = [pin for pin in children(group, "pin") if pin["argument"] == "X"][0]
    assert output["attributes"]["function"] == "(A^B)"

    timing = [(entry["attributes"], entry) for entry in children(output, "timing")]
    assert [list(attributes) for attributes, _ in timing] == [
        ["related_pin", "sdf_cond", "timing_sense", "timing_type", "when"],
        ["related_pin", "sdf_cond", "timing_sense", "timing_type", "when"],
        ["related_pin", "timing_sense", "timing_type"],
        ["related_pin", "timing_sense", "timing_type"],
    ]
    assert [(attributes["related_pin"], attributes.get("when"), attributes.get("sdf_cond"), attributes["timing_sense"])
            for attributes, _ in timing] == [
        ("A", "!B", "(B == 1'b0)", POSITIVE), ("A", "B", "(B == 1'b1)", NEGATIVE), ("A", None, None, "non_unate"),
        ("B", None, None, POSITIVE)]
    for (_, entry), base in zip(timing, [200, 300, 100, 400]):
        tables_of = {table["name"]: values(table) for table in entry["groups"]}
        assert list(tables_of) == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        assert tables_of["cell_rise"] == expected_grid(base, 1) and tables_of["cell_fall"] == expected_grid(base, 0)
        assert tables_of["rise_transition"] == expected_grid(base + 10, 1)
        assert tables_of["fall_transition"] == expected_grid(base + 10, 0)

    power = children(output, "internal_power")
    assert [(entry["attributes"]["related_pin"], entry["attributes"].get("when")) for entry in power] == [
        ("A", "!B"), ("A", "B"), ("A", None), ("B", None)]
    for entry, base in zip(power, [200, 300, 100, 400]):
        tables_of = {table["name"]: values(table) for table in entry["groups"]}
        assert tables_of["rise_power"] == expected_grid(base + 20, 1)
        assert tables_of["fall_power"] == expected_grid(base + 20, 0)


def test_liberty_tables_of_an_x2_cell_on_its_axis():
    buffer = cell("BUF_X2", ["A", "X", "VDD", "VSS"], 14.5152)
    arc, = buffer.arcs()
    found = hand_tables(arc, [100])
    found.loads = KIT_X2_LOADS
    leakage = {tuple(sorted(vector.items())): 1e-10 for vector in buffer.vectors()}
    library = parse_liberty("\n".join(["library (small) {", *cell_group(buffer, {("A", "X"): found}, leakage), "}", ""]))
    group, = children(library, "library")[0]["groups"]
    output = [pin for pin in children(group, "pin") if pin["argument"] == "X"][0]
    assert output["attributes"]["max_capacitance"] == "0.6"
    for entry in children(output, "timing") + children(output, "internal_power"):
        for table in entry["groups"]:
            assert table["attributes"]["index_2"] == ["0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6"]


def test_liberty_binate_missing_state_fails():
    xor = cell("sg13g2_xor2_1", XOR_PORTS, 14.5152)
    binate = Arc("A", "X", "non_unate", ((("B", 0),), (("B", 1),)), (POSITIVE, NEGATIVE))
    found = hand_tables(binate, [100, 200])
    with pytest.raises(TableError, match="sg13g2_xor2_1: A to X has tables of 1 side states, not 2"):
        cell_group(xor, {("A", "X"): found}, {(("A", 0), ("B", 0)): 1e-10})


def test_parse_liberty_fails_on_garbled_text():
    with pytest.raises(AssertionError, match="unparsed Liberty"):
        parse_liberty('library (small) {\n  cell (X) {\n    area 1;\n  }\n}\n')
    with pytest.raises(AssertionError, match="unclosed group"):
        parse_liberty('library (small) {\n  cell (X) {\n    area : 1;\n  }\n')


# ngspice output
KEYS = ["t.0.1.0.0", "t.0.0.0.0"]
RISE = "R t.0.1.0.0 1.155E-10 8.64057E-10 3.56493E-10 1.85355E-09 -1.2E-12 -1.29462E-13 0"
FALL = "R t.0.0.0.0 1.155E-10 8.63316E-10 1.85281E-09 3.55787E-10 -1.2E-12 -7.838E-21 0"


def test_records_reads_result_lines():
    found = records(f"Circuit: arc\n{RISE}\nNo. of Data Rows : 412\n{FALL}\n", KEYS, FIELDS)
    assert set(found) == set(KEYS)
    assert found["t.0.1.0.0"][1] == pytest.approx(8.64057e-10, rel=1e-9, abs=0)
    assert found["t.0.0.0.0"][5] == pytest.approx(-7.838e-21, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [
    (RISE, "no result"),
    (f"{RISE}\n{FALL}\n{RISE}", "printed twice"),
    (f"{RISE}\nR t.0.0.0.0 1.155E-10    -0.000289961 -3.36256E-14 3.26108E-15", "4 values, not 7"),
    (f"{RISE}\nR t.0.0.0.0 $&tin 1e-9 1e-9 1e-9 0 0 0", "no number"),
    (f"{RISE}\nR t.0.0.0.0 1e-10 failed 1e-9 1e-9 0 0 0", "no number"),
    (f"{RISE}\nR t.0.0.0.0 1e-10 nan 1e-9 1e-9 0 0 0", "no number"),
    (f"{RISE}\n{FALL}\nR t.0.2.0.0 1e-10 2e-10 1e-9 1e-9 0 0 0", "not asked for"),
])
def test_records_reject_missing_or_garbled(text, message):
    with pytest.raises(SimulationError, match=message):
        records(text, KEYS, FIELDS)


def test_stuck_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        characterise_arc(inverter("INV_TIED"), ARC, TYPICAL, CASES / "inv_tied.spice", tmp_path, (SLEW,), (LOAD,))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited"):
        characterise_arc(inverter("SWINV"), ARC, TYPICAL, tmp_path / "absent.spice", tmp_path, (SLEW,), (LOAD,))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="not on PATH"):
        characterise_arc(inverter("SWINV"), ARC, TYPICAL, CASES / "switch_inverter.spice", tmp_path, (SLEW,), (LOAD,))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        characterise_arc(inverter("SWINV"), ARC, TYPICAL, CASES / "switch_inverter.spice", tmp_path, (SLEW,), (LOAD,))


# switch inverter against RC results
@pytest.fixture(scope="module")
def switch_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    return characterise_arc(inverter("SWINV"), ARC, TYPICAL, CASES / "switch_inverter.spice", folder, (SLEW,), (LOAD,))


@pytest.mark.parametrize("edge", [1, 0])
def test_switch_delay(switch_tables, edge):
    assert switch_tables.delay[edge, 0, 0] == pytest.approx(TIME_CONSTANT * math.log(2), rel=0.03)


@pytest.mark.parametrize("edge", [1, 0])
def test_switch_slew(switch_tables, edge):
    assert switch_tables.slew[edge, 0, 0] == pytest.approx(TIME_CONSTANT * math.log(4), rel=0.03)


@pytest.mark.parametrize("edge", [1, 0])
def test_switch_internal_energy(switch_tables, edge):
    assert abs(switch_tables.energy[edge, 0, 0]) < 0.05 * CHARGE_ENERGY


def test_switch_capacitance(switch_tables):
    assert set(switch_tables.capacitance) == {0, 1}
    assert all(value < 1e-16 for value in switch_tables.capacitance.values())


def test_switch_supply_energy(tmp_path):
    deck, keys = arc_deck(inverter("SWINV"), ARC, TYPICAL, CASES / "switch_inverter.spice", (SLEW,), (LOAD,))
    found = records(run(deck, tmp_path, "supply"), keys, FIELDS)
    rising, falling = (-TYPICAL.vdd * found[f"t.0.{edge}.0.0"][5] for edge in (1, 0))
    assert rising == pytest.approx(CHARGE_ENERGY, rel=0.03, abs=0)
    assert abs(falling) < 0.05 * CHARGE_ENERGY


# sg13g2_xor2_1 from A against a plain transient of the same netlist
XOR_SLEW, XOR_LOAD = 0.0186, 0.0234
XOR_NETLIST = EXTRACTED / "sg13g2_xor2_1.spice"
PULSE = """* sg13g2_xor2_1, B held at {volts} V, A up at 0.2 ns and down at 3 ns
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vvdd vdd 0 1.2
va a 0 pwl(0 0 0.2n 0 {up:.6g}n 1.2 3n 1.2 {down:.6g}n 0)
vb b 0 {volts}
xxor x a b vdd 0 sg13g2_xor2_1
cload x 0 {load}p
.tran 0.5p 6n
.meas tran after_up trig v(a) val=0.6 rise=1 targ v(x) val=0.6 cross=1
.meas tran after_down trig v(a) val=0.6 fall=1 targ v(x) val=0.6 cross=2
.meas tran between find v(x) at=2.5n
.meas tran rising trig v(x) val=0.24 rise=1 targ v(x) val=0.96 rise=1
.meas tran falling trig v(x) val=0.96 fall=1 targ v(x) val=0.24 fall=1
.end
"""
MEASURES = ("after_up", "after_down", "between", "rising", "falling")


def pulse_run(folder, level):
    """{output edge: (delay, transition)} in ns, the output edge told by the level of X between the two A edges."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((kit / "osdi").glob("*.osdi"))) +
                                       "set num_threads=1\n")
    ramp_ns = XOR_SLEW / 0.6
    (folder / "pulse.sp").write_text(PULSE.format(volts=1.2 * level, models=kit / "models", netlist=XOR_NETLIST,
                                                  up=0.2 + ramp_ns, down=3 + ramp_ns, load=XOR_LOAD))
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", result.stdout))
    assert set(MEASURES) <= set(found), f"a measurement failed:\n{result.stdout}"
    up, down, between, rising, falling = (float(found[name]) for name in MEASURES)
    rises_after_up = between > 0.6
    return {1: ((up if rises_after_up else down) * 1e9, rising * 1e9),
            0: ((down if rises_after_up else up) * 1e9, falling * 1e9)}


@pytest.fixture(scope="module")
def xor_runs(tmp_path_factory):
    assert XOR_NETLIST.is_file(), f"{XOR_NETLIST} is missing; run make extract"
    assert ".subckt sg13g2_xor2_1 X A B VDD VSS" in XOR_NETLIST.read_text()
    xor = cell("sg13g2_xor2_1", ["X", "A", "B", "VDD", "VSS"], 0.0)
    arc, = [arc for arc in xor.arcs() if arc.related == "A"]
    folder = tmp_path_factory.mktemp("xor")
    found = characterise_arc(xor, arc, TYPICAL, XOR_NETLIST.resolve(), folder / "arc", (XOR_SLEW,), (XOR_LOAD,))
    reference = {level: pulse_run(folder / f"pulse_{level}", level) for level in (0, 1)}
    return arc, found, reference


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("edge", [1, 0])
def test_xor_state_against_plain_transient(xor_runs, level, edge):
    arc, found, reference = xor_runs
    s = arc.states.index((("B", level),))
    delay, transition = reference[level][edge]
    assert found.by_state[s].delay[edge, 0, 0] == pytest.approx(delay, rel=0.03)
    assert found.by_state[s].slew[edge, 0, 0] == pytest.approx(transition, rel=0.03)
    # the other state and the other edge lie outside twice the tolerance, so a swap fails
    assert abs(reference[1 - level][edge][0] / delay - 1) > 0.06
    assert abs(reference[level][1 - edge][0] / delay - 1) > 0.06


@pytest.mark.parametrize("edge", [1, 0])
def test_xor_unconditional_against_plain_transient(xor_runs, edge):
    _, found, reference = xor_runs
    assert found.delay[edge, 0, 0] == pytest.approx(max(reference[level][edge][0] for level in (0, 1)), rel=0.03)


# leakage
def test_inverter_leakage(tmp_path):
    netlist = EXTRACTED / "INV_X1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    found = characterise_leakage(cell("INV_X1", ["A", "Y", "VDD", "VSS"], 0.0), TYPICAL, netlist, tmp_path)
    assert set(found) == {(("A", 0),), (("A", 1),)}
    assert all(0 < watts < 1e-9 for watts in found.values())


# refusals
LIMITS = """kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "{name}"
process = "{process}"
vdd = 1.2
temp = 25
"""
INV_PORTS = ".subckt INV_X1 A Y VDD VSS\n.ends\n"


def limits_file(folder, name="typ_1p20V_25C", process="tt"):
    path = folder / "limits.toml"
    path.write_text(LIMITS.format(name=name, process=process))
    return path


def extracted(folder, text):
    (folder / "extracted").mkdir()
    (folder / "extracted" / "INV_X1.spice").write_text(text)
    return folder / "extracted"


# the order of the pool's tasks: the most side states first, equals in their given order, leakage last
def test_tasks_run_longest_first():
    ports = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
    adder, inverter = cell("FA_X1", ports, 0.0), cell("INV_X1", ["A", "Y", "VDD", "VSS"], 0.0)
    tasks = [("leakage", adder, None, "tt", "n", "f")]
    tasks += [("arc", inverter, arc, "tt", "n", "f") for arc in inverter.arcs()]
    tasks += [("arc", adder, arc, "tt", "n", "f") for arc in adder.arcs()]
    ordered = longest_first(tasks)
    assert sorted(map(id, ordered)) == sorted(map(id, tasks))
    counts = [0 if task[0] == "leakage" else len(task[2].states) for task in ordered]
    assert counts == sorted(counts, reverse=True) and counts[0] > 1 and counts[-1] == 0
    # two arcs of unequal cost come out the same in both given orders
    short, long = tasks[1], max(tasks[2:], key=lambda task: len(task[2].states))
    assert longest_first([short, long]) == longest_first([long, short]) == [long, short]
    equal = [task for task in tasks[2:] if len(task[2].states) == len(long[2].states)]
    assert [task for task in ordered if task in equal] == equal


def test_limits_without_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(SimulationError, match="names no corner"):
        corners(path)
    with pytest.raises(SystemExit, match="characterise: .* names no corner"):
        main(["INV_X1", "--limits", str(path), "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib")])


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="no extracted netlist .*INV_X1.spice"):
        characterise(["INV_X1"], tmp_path / "extracted", [ROOT / "lef" / "INV_X1.lef"], tmp_path, limits_file(tmp_path), 1)


def test_netlist_without_subcircuit_fails(tmp_path):
    folder = extracted(tmp_path, ".subckt BUF_X2 A X VDD VSS\n.ends\n")
    with pytest.raises(CellError, match="no .subckt INV_X1"):
        characterise(["INV_X1"], folder, [ROOT / "lef" / "INV_X1.lef"], tmp_path, limits_file(tmp_path), 1)


def test_netlist_missing_port_fails(tmp_path):
    folder = extracted(tmp_path, ".subckt INV_X1 A VDD VSS\n.ends\n")
    with pytest.raises(CellError, match="INV_X1: the netlist has no port Y"):
        characterise(["INV_X1"], folder, [ROOT / "lef" / "INV_X1.lef"], tmp_path, limits_file(tmp_path), 1)


@pytest.mark.parametrize("lef", [None, "absent.lef", "BUF_X2.lef"])
def test_missing_lef_abstract_fails(tmp_path, lef):
    folder = extracted(tmp_path, INV_PORTS)
    lefs = [] if lef is None else [ROOT / "lef" / lef]
    with pytest.raises(CellError, match="no LEF abstract of INV_X1"):
        characterise(["INV_X1"], folder, lefs, tmp_path, limits_file(tmp_path), 1)


def test_unknown_cell_fails():
    with pytest.raises(CellError, match="XOR2_X1 is not in the characteriser's table"):
        cell("XOR2_X1", ["A", "B", "Y", "VDD", "VSS"], 0.0)


@pytest.mark.parametrize("ports, missing", [
    (["A", "VDD", "VSS"], "Y"),
    (["A", "Y", "VDD"], "VSS"),
    (["Y", "VDD", "VSS"], "A"),
])
def test_missing_port_fails(ports, missing):
    with pytest.raises(CellError, match=f"INV_X1: the netlist has no port {missing}$"):
        cell("INV_X1", ports, 0.0)


# what stays refused: an output that is not 0 or 1 (high impedance, unknown) and a function of a pin that is no input
@pytest.mark.parametrize("function, message", [
    (lambda v: None if v["B"] else v["A"], "TRI_X1: Y is None at A=0 B=1, not 0 or 1"),
    (lambda v: "z" if v["A"] and v["B"] else 0, "TRI_X1: Y is 'z' at"),
    (lambda v: 2 * v["A"], "TRI_X1: Y is 2 at"),
    (lambda v: v["A"] and v["EN"], "TRI_X1: the function of Y reads 'EN', which is not an input"),
])
def test_arc_of_no_boolean_function_fails(monkeypatch, function, message):
    monkeypatch.setitem(LIBRARY, "TRI_X1", (["A", "B"], {"Y": ("A", function)}))
    tristate = cell("TRI_X1", ["A", "B", "Y", "VDD", "VSS"], 0.0)
    with pytest.raises(CellError, match=message):
        tristate.arcs()


@pytest.mark.parametrize("kit", [None, "nokit"])
def test_kit_without_models_fails(tmp_path, monkeypatch, kit):
    if kit:
        models = tmp_path / kit / "libs.tech" / "ngspice" / "models"
        models.mkdir(parents=True)
        (models / "cornerMOSlv.lib").write_text("* models of another kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="no ihp-sg13g2 device models under"):
        model_lines(TYPICAL)
    with pytest.raises(SimulationError, match="no ihp-sg13g2 device models under"):
        characterise_arc(inverter("SWINV"), ARC, TYPICAL, CASES / "switch_inverter.spice", tmp_path / "run", (SLEW,), (LOAD,))


def test_corner_with_bad_process_fails(tmp_path):
    corner, = corners(limits_file(tmp_path, "nokit_1p20V_25C", "nokit"))
    with pytest.raises(SimulationError, match="corner nokit_1p20V_25C: no MOS section for process nokit"):
        model_lines(corner)


def test_kit_without_osdi_fails(tmp_path, monkeypatch):
    ngspice = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    (ngspice / "osdi").mkdir()
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
                ngspice / "models")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert model_lines(TYPICAL)
    with pytest.raises(SimulationError, match="no compiled OSDI models"):
        run("* no run\n.end\n", tmp_path / "run", "empty")


def test_ngspice_time_out_fails(tmp_path):
    deck = "\n".join(["* transient far longer than the time-out", "v1 in 0 sin(0 1 1g)", "r1 in out 1k", "c1 out 0 1p",
                      ".control", "tran 1p 1", "quit", ".endc", ".end", ""])
    began = time.monotonic()
    with pytest.raises(SimulationError, match="ngspice ran past 2 s on .*long.sp"):
        run(deck, tmp_path, "long", timeout=2)
    assert time.monotonic() - began < 10


@pytest.mark.parametrize("value", ["1e999", "-1e999"])
def test_records_reject_non_finite(value):
    with pytest.raises(SimulationError, match="a result is not finite"):
        records(f"{RISE}\nR t.0.0.0.0 1e-10 {value} 1e-9 1e-9 0 0 0", KEYS, FIELDS)


# a second output that switches with the arc's own keeps its light load, so its charge is no internal energy
def test_other_output_load_is_not_internal_energy(tmp_path):
    cell = Cell("SWINV2", ["A", "Y", "Z", "VDD", "VSS"], ["A"], ["Y", "Z"])
    deck, _ = arc_deck(cell, ARC, TYPICAL, CASES / "switch_inverter2.spice", (SLEW,), (LOAD,))
    assert "alter cload_y" in deck and "alter cload_z" not in deck
    found = characterise_arc(cell, ARC, TYPICAL, CASES / "switch_inverter2.spice", tmp_path, (SLEW,), (LOAD,))
    for edge in (1, 0):
        assert abs(found.energy[edge, 0, 0]) < 0.05 * CHARGE_ENERGY
        assert found.delay[edge, 0, 0] == pytest.approx(TIME_CONSTANT * math.log(2), rel=0.03)
