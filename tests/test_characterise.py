import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from fuma.characterise.__main__ import characterise, corners, cost, longest_first, main
from fuma.characterise.cells import LIBRARY, Arc, Cell, CellError, cell
from fuma.characterise.leakage import characterise_leakage
from fuma.characterise.liberty import cell_group
from fuma.characterise.spice import Corner, SimulationError, model_lines, records, run
from fuma.characterise.timing import (CI, LOADS, REFERENCE, SLEWS, ArcTables, Cost, PinState, Settings, StateTables, TableError,
                                      arc_tables, characterise_pin, check_grid, drive_loads,
                                      measured, pick_slowest, pin_deck, pin_states, run_length, simulate)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)

# switch inverter: on resistance in ohm, one grid point in ns and pF
RESISTANCE = 10e3
SLEW, LOAD = 0.0186, 0.108
TIME_CONSTANT = RESISTANCE * LOAD * 1e-12 * 1e9
CHARGE_ENERGY = LOAD * 1e-12 * TYPICAL.vdd ** 2

INVERTING = ("!A", lambda v: not v["A"])


def hand_cell(patch, name, inputs, functions):
    """A cell of a test netlist, entered in the characteriser's table for as long as the patch lasts."""
    patch.setitem(LIBRARY, name, (inputs, functions))
    return cell(name, inputs + list(functions) + ["VDD", "VSS"], 0.0)


def inverter(patch, name, outputs=("Y",)):
    return hand_cell(patch, name, ["A"], {pin: INVERTING for pin in outputs})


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


def test_pin_deck_takes_the_loads_of_the_drive(tmp_path):
    buffer = cell("BUF_X2", ["A", "X", "VDD", "VSS"], 14.5152)
    deck, fields = pin_deck(buffer, "A", TYPICAL, tmp_path / "BUF_X2.spice", [(0, 1, 0, 6)])
    assert fields == {"t.0.1.0.6": 8}
    assert "alter cload_x = 6e-13" in deck
    assert "alter cload_x = 3e-13" not in deck


@pytest.mark.parametrize("corner, settings, options", [
    (TYPICAL, CI, "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"),
    (TYPICAL, REFERENCE, "klu method=gear reltol=1e-4 chgtol=1e-17 trtol=0.15"),
])
def test_pin_deck_options_follow_the_settings(tmp_path, corner, settings, options):
    buffer = cell("BUF_X2", ["A", "X", "VDD", "VSS"], 14.5152)
    deck, _ = pin_deck(buffer, "A", corner, tmp_path / "BUF_X2.spice", [(0, 1, 2, 4)], settings=settings)
    assert re.findall(r"(?m)^\.option noinit (.*)$", deck) == [options]


@pytest.mark.parametrize("steps", [CI.steps, 1000])
def test_pin_deck_longest_step_is_the_run_over_steps(tmp_path, steps):
    buffer = cell("BUF_X2", ["A", "X", "VDD", "VSS"], 14.5152)
    deck, _ = pin_deck(buffer, "A", TYPICAL, tmp_path / "BUF_X2.spice", [(0, 1, 2, 4)], settings=Settings(steps=steps))
    step, stop, start, longest = (float(word) for word in re.search(r"(?m)^tran (.*)$", deck).group(1).split())
    end = run_length(SLEWS[2], KIT_X2_LOADS[4])
    assert (stop, start) == (pytest.approx(end * 1e-9, rel=1e-5), 0)
    assert longest == pytest.approx(end / steps * 1e-9, rel=1e-5)
    assert step == pytest.approx(end / max(200, steps) * 1e-9, rel=1e-5)


def test_arc_tables_of_an_x2_cell_default_to_its_axis():
    buffer = cell("BUF_X2", ["A", "X", "VDD", "VSS"], 14.5152)
    arc, = buffer.arcs()
    results = {}
    for edge in (1, 0):
        for i in range(len(SLEWS)):
            for j in range(len(LOADS)):
                results[f"t.0.{edge}.{i}.{j}"] = [0.1, 0.0, 0.0, 0.0, 0.3, 0.35, 0.45, (1 if edge else -1) * KIT_X2_LOADS[j] * 1e-12 * TYPICAL.vdd]
        results[f"c.0.{edge}"] = [0.0] * 8
    found = arc_tables(buffer, arc, TYPICAL, results)
    assert found.loads == KIT_X2_LOADS
    # the rising output's energy is less the CV2 of the X2 axis's last load, 0.6 pF
    assert found.energy[1, 0, 6] == pytest.approx(-0.6e-12 * TYPICAL.vdd ** 2, rel=1e-9, abs=0)


def test_internal_energy_takes_the_measured_load_charge(monkeypatch):
    # the supply gives 5e-14 C beyond leakage, only the rising output's measured load charge is taken from it (S's,
    # an odd -7e-14 C to tell it apart, at a falling input, CO's 4e-14 C at a rising one, never C VDD), and the rest
    # is shared between the two outputs that toggle
    adder = cell("FA_X1", FA_PORTS, 0.0)
    states = pin_states(adder, "A")
    values = [0.1, 0.0, -5e-14, 0.0, 0.3, 0.25, 0.35, -7e-14, 0.4, 0.3, 0.5, 4e-14]
    delay, _, energy = measured(states, 1, 0, "S", values, LOAD, 1.0, TYPICAL.vdd)
    assert states[1].level("S", 0) == 1 and states[1].level("CO", 0) == 0
    assert delay == pytest.approx(0.2)
    assert energy == pytest.approx(TYPICAL.vdd * (5e-14 - (-7e-14)) / 2, rel=1e-9, abs=0)
    _, _, energy = measured(states, 1, 1, "S", values, LOAD, 1.0, TYPICAL.vdd)
    assert energy == pytest.approx(TYPICAL.vdd * (5e-14 - 4e-14) / 2, rel=1e-9, abs=0)
    # where the sum toggles alone, it holds the whole energy
    _, _, energy = measured(states, 0, 1, "S", values[:8], LOAD, 1.0, TYPICAL.vdd)
    assert states[0].toggles == (("S", 1),)
    assert energy == pytest.approx(TYPICAL.vdd * (5e-14 - (-7e-14)), rel=1e-9, abs=0)


# slowest side state
def test_pick_slowest_takes_larger_delay_in_either_order():
    assert pick_slowest([(1.0, 0.1, 0.0, 0), (2.0, 0.2, 0.0, 1)]) == (2.0, 0.2, 0.0, 1)
    assert pick_slowest([(2.0, 0.2, 0.0, 0), (1.0, 0.1, 0.0, 1)]) == (2.0, 0.2, 0.0, 0)


def test_pick_slowest_tie_goes_to_first():
    assert pick_slowest([(1.0, 0.1, 0.0, 0), (1.0, 0.2, 0.0, 1)])[3] == 0


def test_pick_slowest_rejects_empty():
    with pytest.raises(TableError, match="no side state"):
        pick_slowest([])


SIDE_SLEWS = (0.0186, 0.0966)
SIDE_LOADS = (0.001, 0.0234, 0.039)
SIDE_LEAKAGE = -1e-6


def side_cell(patch):
    """Y follows A inverted whatever B is, so A has a unate arc of two side states."""
    return hand_cell(patch, "SIDE", ["A", "B"], {"Y": INVERTING})


def slower_state(edge, i, j):
    return (edge + i + j) % 2


def pin_results(the_cell, delay, slews=SIDE_SLEWS, loads=SIDE_LOADS):
    """Every run of input A, in ns and C, with delay(k, output, output edge, i, j). Pin state k has its own slew
    0.05 (k + 1) and supply charge (k + 1) 1e-13 beyond leakage, so a table entry shows which state it came from."""
    results = {}
    for k, state in enumerate(pin_states(the_cell, "A")):
        first = state.toggles[0][0]
        for input_edge in (1, 0):
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    values = [0.1, SIDE_LEAKAGE, -(k + 1) * 1e-13 + SIDE_LEAKAGE * run_length(slew, load) * 1e-9, 0.0]
                    for output, _ in state.toggles:
                        # the load's charge: in on a rising output, out on a falling one
                        charge = (1 if state.level(output, input_edge) else -1) * load * 1e-12 * TYPICAL.vdd
                        values += [0.1 + delay(k, output, state.level(output, input_edge), i, j), 0.15, 0.15 + 0.05 * (k + 1), charge]
                    results[f"t.{k}.{input_edge}.{i}.{j}"] = values
            # pin charge depends on the state and on the edge of the first output
            charge = -(k + 1) * (state.level(first, input_edge) + 1) * 1e-15
            results[f"c.{k}.{input_edge}"] = [0.0, 0.0, 0.0, charge] + [0.0] * 4 * len(state.toggles)
    return results


def side_results(side):
    return pin_results(side, lambda k, _, edge, i, j: 0.2 if slower_state(edge, i, j) == k else 0.1)


def test_arc_tables_take_slowest_state_at_each_point(monkeypatch):
    side = side_cell(monkeypatch)
    arc, = side.arcs()
    found = arc_tables(side, arc, TYPICAL, side_results(side), SIDE_SLEWS, SIDE_LOADS)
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


def test_arc_tables_reject_delay_not_positive(monkeypatch):
    side = side_cell(monkeypatch)
    arc, = side.arcs()
    results = side_results(side)
    for k in (0, 1):
        results[f"t.{k}.0.0.0"][4] = 0.05
    with pytest.raises(SimulationError, match="not positive"):
        arc_tables(side, arc, TYPICAL, results, SIDE_SLEWS, SIDE_LOADS)


def test_arc_tables_reject_one_state_not_positive(monkeypatch):
    # a side state whose delay is not positive fails even where the other state is slower
    side = side_cell(monkeypatch)
    arc, = side.arcs()
    results = side_results(side)
    results["t.0.0.0.0"][4] = 0.05
    results["t.1.0.0.0"][4] = 5.0
    with pytest.raises(SimulationError, match="side state 0"):
        arc_tables(side, arc, TYPICAL, results, SIDE_SLEWS, SIDE_LOADS)


@pytest.mark.parametrize("dropped, message", [
    (("t.0.1.0.1", "t.1.1.0.1"), "A to Y: no result t.0.1.0.1 for side state"),
    (("t.1.1.0.1",), "A to Y: no result t.1.1.0.1 for side state"),
    (("c.1.0",), "input A: no result c.1.0 for a side state"),
])
def test_arc_tables_missing_result_fails(monkeypatch, dropped, message):
    side = side_cell(monkeypatch)
    arc, = side.arcs()
    results = {key: values for key, values in side_results(side).items() if key not in dropped}
    with pytest.raises(TableError, match=message):
        arc_tables(side, arc, TYPICAL, results, SIDE_SLEWS, SIDE_LOADS)


# binate arcs
FA_PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
MAJ3_PORTS = ["A", "B", "C", "Y", "VDD", "VSS"]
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


def xor_cell(patch):
    return hand_cell(patch, "XOR", ["A", "B"], {"Y": ("(A^B)", lambda v: v["A"] ^ v["B"])})


def binate_arc(order):
    pairs = BINATE if order == "low first" else BINATE[::-1]
    return Arc("A", "Y", "non_unate", tuple(state for state, _ in pairs), tuple(sense for _, sense in pairs))


def binate_delay(level, edge, i, j):
    """Unequal at every point; the slower state alternates from point to point."""
    return 0.1 + 0.1 * ((edge + i + j + level) % 2) + 0.01 * level


def binate_results(xor):
    # pin state k of A has B at level k
    return pin_results(xor, lambda k, _, edge, i, j: binate_delay(k, edge, i, j))


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_binate_unconditional_is_slowest_state(monkeypatch, order):
    xor = xor_cell(monkeypatch)
    arc = binate_arc(order)
    found = arc_tables(xor, arc, TYPICAL, binate_results(xor), SIDE_SLEWS, SIDE_LOADS)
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
    assert all(len(own.delay) == 2 * len(SIDE_SLEWS) * len(SIDE_LOADS) for own in found.by_state)
    # a rising input makes the rising output with B low and the falling output with B high
    assert found.capacitance == pytest.approx({1: 2e-15 / vdd, 0: 2.5e-15 / vdd}, rel=1e-9, abs=0)


def test_binate_tables_equal_in_both_orders(monkeypatch):
    xor = xor_cell(monkeypatch)
    low, high = (arc_tables(xor, binate_arc(order), TYPICAL, binate_results(xor), SIDE_SLEWS, SIDE_LOADS)
                 for order in ("low first", "high first"))
    assert (low.delay, low.slew, low.energy, low.capacitance) == (high.delay, high.slew, high.energy, high.capacitance)
    assert low.by_state[0] == high.by_state[1] and low.by_state[1] == high.by_state[0]


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_binate_deck_edges_follow_state(monkeypatch, order):
    arc = binate_arc(order)
    xor = xor_cell(monkeypatch)
    runs = [(k, edge, 0, 0) for k in (0, 1) for edge in (1, 0)] + [(k, edge) for k in (0, 1) for edge in (1, 0)]
    deck, fields = pin_deck(xor, "A", TYPICAL, CASES / "switch_inverter.spice", runs, (SLEW,), (LOAD,))
    assert len(fields) == 2 * 2 * 2 and set(fields.values()) == {8}
    seen = {}
    for run_lines in deck.split("destroy all")[:-1]:
        key = re.search(r'echo "R (\S+) ', run_lines).group(1)
        assert re.findall(r"meas tran (\w+)", run_lines) == ["tin", "ileak", "qdd", "qin", "tout_y", "tlow_y", "thigh_y", "qload_y"]
        side = re.search(r"alter @v_b\[pwl\] = \[ 0 (\S+) ", run_lines).group(1)
        edge = re.search(r"meas tran tin when v\(n_a\)=0.6 (rise|fall)=1", run_lines).group(1)
        output = re.search(r"meas tran tout_y when v\(n_y\)=0.6 (rise|fall)=1", run_lines).group(1)
        seen[key] = (float(side), edge, output)
    assert set(seen) == set(fields)
    states = pin_states(xor, "A")
    for s, state in enumerate(arc.states):
        k = [pin_state.side for pin_state in states].index(state)
        for output_edge, rising in ((1, "rise"), (0, "fall")):
            input_edge = arc.input_edge(output_edge, s)
            for key in (f"t.{k}.{input_edge}.0.0", f"c.{k}.{input_edge}"):
                volts, edge, output = seen[key]
                assert output == rising
                if state == (("B", 0),):
                    assert (volts, edge) == (0, rising)
                else:
                    assert (volts, edge) == (TYPICAL.vdd, {"rise": "fall", "fall": "rise"}[rising])


@pytest.mark.parametrize("dropped, message", [
    (("t.1.", "c.1."), "A to Y: no result t.1.* for side state"),
    (("t.1.0.1.2",), "A to Y: no result t.1.0.1.2 for side state"),
    (("c.1.1",), "input A: no result c.1.1 for a side state"),
])
def test_binate_missing_state_fails(monkeypatch, dropped, message):
    xor = xor_cell(monkeypatch)
    results = {key: values for key, values in binate_results(xor).items() if not key.startswith(dropped)}
    with pytest.raises(TableError, match=message):
        arc_tables(xor, binate_arc("low first"), TYPICAL, results, SIDE_SLEWS, SIDE_LOADS)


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


@pytest.mark.parametrize("related, runs, message", [
    ("C", [(0, 1, 0, 0)], "XOR: C is no input"),
    ("Y", [(0, 1, 0, 0)], "XOR: Y is no input"),
    ("A", [(2, 1, 0, 0)], "XOR: input A has no side state 2"),
    ("A", [(0, 1, 0, 0), (2, 0)], "XOR: input A has no side state 2"),
    ("A", [(-1, 1, 0, 0)], "XOR: input A has no side state -1"),
    ("A", [(0, 2, 0, 0)], "XOR: input edge 2 is neither 1"),
])
def test_deck_of_no_input_or_state_fails(monkeypatch, related, runs, message):
    xor = xor_cell(monkeypatch)
    with pytest.raises(TableError, match=message):
        pin_deck(xor, related, TYPICAL, CASES / "switch_inverter.spice", runs, (SLEW,), (LOAD,))


@pytest.mark.parametrize("states", [((("C", 0),), (("C", 1),)), ((("B", 0), ("C", 1)), (("B", 1),))])
def test_arc_state_that_is_no_pin_state_fails(monkeypatch, states):
    xor = xor_cell(monkeypatch)
    arc = Arc("A", "Y", "non_unate", states, (POSITIVE, NEGATIVE))
    with pytest.raises(TableError, match="A to Y: side state .* is no state of input A"):
        arc_tables(xor, arc, TYPICAL, {}, (SLEW,), (LOAD,))


# several outputs of one pin
def test_pin_states_list_every_toggling_output():
    adder = cell("FA_X1", FA_PORTS, 0.0)
    assert pin_states(adder, "A") == [PinState((("B", 0), ("CI", 0)), (("S", 1),)),
                                      PinState((("B", 0), ("CI", 1)), (("S", 0), ("CO", 1))),
                                      PinState((("B", 1), ("CI", 0)), (("S", 0), ("CO", 1))),
                                      PinState((("B", 1), ("CI", 1)), (("S", 1),))]
    assert [state.level("S", 0) for state in pin_states(adder, "A")] == [0, 1, 1, 0]


def test_pin_deck_measures_every_toggling_output(tmp_path):
    adder = cell("FA_X1", FA_PORTS, 0.0)
    deck, fields = pin_deck(adder, "A", TYPICAL, tmp_path / "FA_X1.spice", [(0, 1, 0, 0), (1, 1, 0, 0), (1, 0)], (SLEW,), (LOAD,))
    assert fields == {"t.0.1.0.0": 8, "t.1.1.0.0": 12, "c.1.0": 12}
    assert re.findall(r'echo "R (\S+) (.*)"', deck)[1] == (
        "t.1.1.0.0", "$&tin $&ileak $&qdd $&qin $&tout_s $&tlow_s $&thigh_s $&qload_s $&tout_co $&tlow_co $&thigh_co $&qload_co")
    table, both, light = deck.split("destroy all")[:3]
    for run_lines, farads in ((table, "1.08e-13"), (both, "1.08e-13"), (light, "1e-15")):
        assert f"alter cload_s = {farads}" in run_lines and f"alter cload_co = {farads}" in run_lines
    # with B low and CI high a rising A takes the sum down and the carry up
    assert "meas tran tout_s when v(n_s)=0.6 fall=1" in both and "meas tran tout_co when v(n_co)=0.6 rise=1" in both
    assert "tout_co" not in table


def test_arc_tables_of_two_outputs_read_their_own_fields():
    adder = cell("FA_X1", FA_PORTS, 0.0)
    arcs = {arc.pin: arc for arc in adder.arcs() if arc.related == "A"}
    results = pin_results(adder, lambda k, output, *_: (0.3 if output == "CO" else 0.2) + 0.01 * k)
    total, carry = (arc_tables(adder, arcs[pin], TYPICAL, results, SIDE_SLEWS, SIDE_LOADS) for pin in ("S", "CO"))
    vdd = TYPICAL.vdd
    for (edge, i, j), delay in total.delay.items():
        assert [own.delay[edge, i, j] for own in total.by_state] == pytest.approx([0.2, 0.21, 0.22, 0.23])
        assert [own.delay[edge, i, j] for own in carry.by_state] == pytest.approx([0.31, 0.32])
        assert (delay, total.states[edge, i, j]) == (pytest.approx(0.23), 3)
        assert (carry.delay[edge, i, j], carry.states[edge, i, j]) == (pytest.approx(0.32), 1)
        # where the carry toggles too, the load it charges is no internal energy of either arc, and the rest is
        # shared between the two outputs
        charged = SIDE_LOADS[j] * 1e-12 * vdd ** 2
        assert [own.energy[edge, i, j] for own in total.by_state] == pytest.approx(
            [vdd * 1e-13 - edge * charged, (vdd * 2e-13 - charged) / 2, (vdd * 3e-13 - charged) / 2, vdd * 4e-13 - edge * charged],
            rel=1e-9, abs=0)
        assert [own.energy[edge, i, j] for own in carry.by_state] == pytest.approx(
            [(vdd * 2e-13 - charged) / 2, (vdd * 3e-13 - charged) / 2], rel=1e-9, abs=0)
    assert total.capacitance == carry.capacitance


def test_pin_runs_every_state_at_every_point_in_one_deck(tmp_path, monkeypatch):
    names = []

    def simulate(deck, fields, folder, name):
        # every output crosses 0.2 ns after the input, with a slew of 0.1 ns
        names.append(name)
        return {key: [0.1, 0.0, -1e-13, -1e-15] + [0.3, 0.25, 0.35, 0.0] * ((count - 4) // 4) for key, count in fields.items()}, 7

    monkeypatch.setattr("fuma.characterise.timing.simulate", simulate)
    adder = cell("FA_X1", FA_PORTS, 0.0)
    found, cost = characterise_pin(adder, "A", TYPICAL, tmp_path / "FA_X1.spice", tmp_path)
    assert set(found) == {("A", "S"), ("A", "CO")}
    assert names == ["a"]
    assert cost == Cost(4 * 2 * len(SLEWS) * len(LOADS) + 4 * 2, 7)
    assert all(len(own.delay) == 2 * len(SLEWS) * len(LOADS) for tables in found.values() for own in tables.by_state)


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
RISE = "R t.0.1.0.0 1.155E-10 -1.2E-12 -7.838E-21 0 8.64057E-10 1.85281E-09 3.55787E-10"
FALL = "R t.0.0.0.0 1.155E-10 -1.2E-12 -1.29462E-13 0 8.63316E-10 3.56493E-10 1.85355E-09"
BOTH = "R t.1.1.0.0 1.155E-10 -1.2E-12 -1.3E-13 0 8.6E-10 3.5E-10 1.8E-09 9.1E-10 3.9E-10 1.9E-09"


def test_records_reads_result_lines():
    found = records(f"Circuit: arc\n{RISE}\nNo. of Data Rows : 412\n{FALL}\n", KEYS, 7)
    assert set(found) == set(KEYS)
    assert found["t.0.1.0.0"][4] == pytest.approx(8.64057e-10, rel=1e-9, abs=0)
    assert found["t.0.0.0.0"][2] == pytest.approx(-1.29462e-13, rel=1e-9, abs=0)


def test_records_reads_a_count_for_each_key():
    found = records(f"{RISE}\n{BOTH}\n", ["t.0.1.0.0", "t.1.1.0.0"], {"t.0.1.0.0": 7, "t.1.1.0.0": 10})
    assert [len(values) for values in found.values()] == [7, 10]
    assert found["t.1.1.0.0"][7] == pytest.approx(9.1e-10, rel=1e-9, abs=0)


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
        records(text, KEYS, 7)


@pytest.mark.parametrize("text, fields, message", [
    (f"{RISE}\n{FALL}", {"t.0.1.0.0": 7, "t.0.0.0.0": 10}, "a result line has 7 values, not 10: 'R t.0.0.0.0 "),
    (f"{RISE}\n{BOTH}", {"t.0.1.0.0": 10, "t.1.1.0.0": 7}, "a result line has 7 values, not 10: 'R t.0.1.0.0 "),
    (f"{RISE}\n{BOTH}", {"t.0.1.0.0": 7, "t.1.1.0.0": 7}, "a result line has 10 values, not 7: 'R t.1.1.0.0 "),
    (f"{RISE}\n{FALL}\n{BOTH}", {"t.0.1.0.0": 7, "t.0.0.0.0": 7}, "not asked for: t.1.1.0.0"),
    (f"{RISE}\nR\n{FALL}", {"t.0.1.0.0": 7, "t.0.0.0.0": 7}, "not asked for"),
])
def test_records_reject_a_count_not_of_its_key(text, fields, message):
    with pytest.raises(SimulationError, match=message):
        records(text, list(fields), fields)


def test_simulate_takes_ns_and_one_count_of_iterations(tmp_path, monkeypatch):
    printed = {"no count": f"{RISE}\n", "one": f"{RISE}\nTotal iterations = 412\n",
               "two": f"{RISE}\nTotal iterations = 412\nTotal iterations = 12\n"}
    monkeypatch.setattr("fuma.characterise.timing.run", lambda deck, folder, name: printed[name])
    found, iterations = simulate("", {"t.0.1.0.0": 7}, tmp_path, "one")
    assert iterations == 412
    assert found["t.0.1.0.0"] == pytest.approx([0.1155, -1.2e-12, -7.838e-21, 0, 0.864057, 1.85281, 0.355787], rel=1e-9, abs=0)
    for name, count in (("no count", 0), ("two", 2)):
        with pytest.raises(SimulationError, match=f"ngspice printed {count} counts of iterations for {name}, not one"):
            simulate("", {"t.0.1.0.0": 7}, tmp_path, name)


def test_stuck_output_fails(tmp_path, monkeypatch):
    with pytest.raises(SimulationError):
        characterise_pin(inverter(monkeypatch, "INV_TIED"), "A", TYPICAL, CASES / "inv_tied.spice", tmp_path, (SLEW,), (LOAD,))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(SimulationError, match="exited"):
        characterise_pin(inverter(monkeypatch, "SWINV"), "A", TYPICAL, tmp_path / "absent.spice", tmp_path, (SLEW,), (LOAD,))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="not on PATH"):
        characterise_pin(inverter(monkeypatch, "SWINV"), "A", TYPICAL, CASES / "switch_inverter.spice", tmp_path,
                         (SLEW,), (LOAD,))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        characterise_pin(inverter(monkeypatch, "SWINV"), "A", TYPICAL, CASES / "switch_inverter.spice", tmp_path,
                         (SLEW,), (LOAD,))


# switch inverter against RC results
@pytest.fixture(scope="module")
def switch_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    with pytest.MonkeyPatch.context() as patch:
        return characterise_pin(inverter(patch, "SWINV"), "A", TYPICAL, CASES / "switch_inverter.spice", folder, (SLEW,), (LOAD,))


@pytest.fixture(scope="module")
def switch_tables(switch_runs):
    return switch_runs[0]["A", "Y"]


def test_switch_runs_one_transient_an_edge(switch_runs):
    found, cost = switch_runs
    assert set(found) == {("A", "Y")}
    assert cost.transients == 2 + 2 and cost.iterations > 0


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


def test_switch_supply_energy(tmp_path, monkeypatch):
    deck, fields = pin_deck(inverter(monkeypatch, "SWINV"), "A", TYPICAL, CASES / "switch_inverter.spice",
                            [(0, 1, 0, 0), (0, 0, 0, 0)], (SLEW,), (LOAD,))
    found = records(run(deck, tmp_path, "supply"), list(fields), fields)
    # a falling input makes the rising output
    rising, falling = (-TYPICAL.vdd * found[f"t.0.{edge}.0.0"][2] for edge in (0, 1))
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
    found, cost = characterise_pin(xor, "A", TYPICAL, XOR_NETLIST.resolve(), folder / "pin", (XOR_SLEW,), (XOR_LOAD,))
    assert set(found) == {("A", "X")} and cost.transients == 2 * 2 + 2 * 2
    reference = {level: pulse_run(folder / f"pulse_{level}", level) for level in (0, 1)}
    return arc, found["A", "X"], reference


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


# the order of the pool's tasks: side states times devices, equals in their given order, leakage last
def device_netlist(folder, name, devices):
    path = folder / f"{name}.spice"
    path.write_text(f".subckt {name} A Y VDD VSS\n" + "".join(f"X{k} Y A VSS VSS sg13_lv_nmos\n" for k in range(devices)) + ".ends\n")
    return path


def test_tasks_run_longest_first(tmp_path):
    adder, majority = cell("FA_X1", FA_PORTS, 0.0), cell("MAJ3_X1", MAJ3_PORTS, 0.0)
    inverter_x1 = cell("INV_X1", ["A", "Y", "VDD", "VSS"], 0.0)
    # the inverter's one state on a large netlist outweighs the majority's two on a small one
    netlists = {"FA_X1": device_netlist(tmp_path, "FA_X1", 28), "MAJ3_X1": device_netlist(tmp_path, "MAJ3_X1", 12),
                "INV_X1": device_netlist(tmp_path, "INV_X1", 30)}

    def task(kind, the_cell, related):
        return (kind, the_cell, related, TYPICAL, netlists[the_cell.name], tmp_path / the_cell.name, CI)

    leakage = task("leakage", adder, None)
    inverting = task("pin", inverter_x1, "A")
    majorities = [task("pin", majority, pin) for pin in majority.inputs]
    adders = [task("pin", adder, pin) for pin in adder.inputs]
    ordered = longest_first([leakage, inverting, *majorities, *adders])
    assert ordered == [*adders, inverting, *majorities, leakage]
    assert [cost(task) for task in ordered] == [4 * 28] * 3 + [30] + [2 * 12] * 3 + [0]
    # two tasks of unequal cost come out the same in both given orders
    assert longest_first([majorities[0], inverting]) == longest_first([inverting, majorities[0]]) == [inverting, majorities[0]]
    assert longest_first(adders[::-1]) == adders[::-1]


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
        characterise_pin(inverter(monkeypatch, "SWINV"), "A", TYPICAL, CASES / "switch_inverter.spice", tmp_path / "run",
                         (SLEW,), (LOAD,))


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
        records(f"{RISE}\nR t.0.0.0.0 1e-10 {value} 1e-9 1e-9 0 0 0", KEYS, 7)


# a second output that switches with the arc's own takes the load too, and both loads' charge is no internal energy
def test_both_output_loads_are_no_internal_energy(tmp_path, monkeypatch):
    the_cell = inverter(monkeypatch, "SWINV2", ("Y", "Z"))
    deck, fields = pin_deck(the_cell, "A", TYPICAL, CASES / "switch_inverter2.spice", [(0, 1, 0, 0)], (SLEW,), (LOAD,))
    assert "alter cload_y = 1.08e-13" in deck and "alter cload_z = 1.08e-13" in deck
    assert fields == {"t.0.1.0.0": 12}
    found, cost = characterise_pin(the_cell, "A", TYPICAL, CASES / "switch_inverter2.spice", tmp_path, (SLEW,), (LOAD,))
    assert set(found) == {("A", "Y"), ("A", "Z")}
    assert cost.transients == 2 + 2
    for tables in found.values():
        for edge in (1, 0):
            assert abs(tables.energy[edge, 0, 0]) < 0.05 * CHARGE_ENERGY
            assert tables.delay[edge, 0, 0] == pytest.approx(TIME_CONSTANT * math.log(2), rel=0.03)
