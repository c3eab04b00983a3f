import math
import os
import shutil
import time
from pathlib import Path

import pytest

from fuma.characterise.__main__ import characterise, corners, main
from fuma.characterise.cells import LIBRARY, Arc, Cell, CellError, cell
from fuma.characterise.leakage import characterise_leakage
from fuma.characterise.spice import Corner, SimulationError, model_lines, records, run
from fuma.characterise.timing import (FIELDS, LOADS, SLEWS, START, TAIL_NS, TAIL_NS_PER_PF, TableError, arc_deck,
                                      characterise_arc, check_grid, pick_slowest, ramp, tables)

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


def test_non_unate_arc_fails(monkeypatch):
    monkeypatch.setitem(LIBRARY, "XOR2_X1", (["A", "B"], {"Y": ("A^B", lambda v: v["A"] != v["B"])}))
    xor = cell("XOR2_X1", ["A", "B", "Y", "VDD", "VSS"], 0.0)
    with pytest.raises(CellError, match="XOR2_X1: A to Y is not unate"):
        xor.arcs()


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
