import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "report.tcl"
TYPICAL = ROOT / "lib" / "fuma_typ_1p20V_25C.lib"
CELL_LEFS = [ROOT / "lef" / name for name in ("fuma_site.lef", "BUF_X2.lef", "TIE.lef", "FILL1.lef")]


def kit_file(relative):
    """A file of the kit's standard cells under $PDK_ROOT; a test that needs one fails without it."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / relative
    assert path.is_file(), f"no {path}"
    return path

SDC = """\
create_clock -name vclk -period 10.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
"""


def openroad(script, env, cwd):
    tool = shutil.which("openroad")
    assert tool, "openroad is not on PATH"
    return subprocess.run([tool, "-exit", "-no_init", str(script)], env={**os.environ, **env}, cwd=cwd,
                          capture_output=True, text=True, timeout=120)


def chains(first, second):
    """Pins of a design with input a through `first` buffers to y, b through `second` buffers to z,
    and the high side of a tie cell on v."""
    nets = {}
    instances = []
    for start, end, length, prefix in (("a", "y", first, "p"), ("b", "z", second, "q")):
        previous = start
        nets.setdefault(start, [("port", start, "I")])
        for index in range(length):
            name = f"{prefix}{index}"
            out = end if index == length - 1 else f"{name}_x"
            instances.append(f"  BUF_X2 {name} (.A({previous}), .X({out}));")
            nets[previous].append((name, "A", "I"))
            nets.setdefault(out, []).append((name, "X", "O"))
            previous = out
        nets[end].append(("port", end, "O"))
    instances.append("  TIE tie (.HI(v));")
    instances.append("  FILL1 fill ();")
    nets["v"] = [("tie", "HI", "O"), ("port", "v", "O")]
    wires = [net for net in nets if net not in ("a", "b", "y", "z", "v")]
    verilog = "module pair (a, b, y, z, v);\n  input a, b;\n  output y, z, v;\n"
    verilog += "".join(f"  wire {wire};\n" for wire in wires)
    verilog += "\n".join(instances) + "\nendmodule\n"
    return verilog, nets


def spef(nets, skip=()):
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "pair"', '*DATE ""', '*VENDOR ""', '*PROGRAM ""', '*VERSION ""',
             '*DESIGN_FLOW ""', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF",
             "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{port} {direction}" for port, direction in (("a", "I"), ("b", "I"), ("y", "O"), ("z", "O"), ("v", "O"))]
    for net, pins in nets.items():
        if net in skip:
            continue
        names = [pin if owner == "port" else f"{owner}:{pin}" for owner, pin, _ in pins]
        lines += ["", f"*D_NET {net} 0.002", "*CONN"]
        lines += [f"*P {pin} {direction}" if owner == "port" else f"*I {owner}:{pin} {direction}"
                  for owner, pin, direction in pins]
        lines += ["*CAP"] + [f"{index + 1} {name} {0.002 / len(names)}" for index, name in enumerate(names)]
        lines += ["*RES"] + [f"{index + 1} {names[0]} {name} 10.0" for index, name in enumerate(names[1:])]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def design(tmp_path, first=3, second=1, skip=(), sdc=SDC):
    verilog, nets = chains(first, second)
    (tmp_path / "pair.v").write_text(verilog)
    (tmp_path / "pair.sdc").write_text(sdc)
    (tmp_path / "pair.spef").write_text(spef(nets, skip))
    build = "\n".join(f"read_lef {lef}" for lef in [kit_file("lef/sg13g2_tech.lef"), *CELL_LEFS])
    build += f"""
read_liberty {TYPICAL}
read_verilog {tmp_path / 'pair.v'}
link_design pair
initialize_floorplan -die_area {{0 0 40.32 40.32}} -core_area {{10.08 10.08 30.24 30.24}} -site FumaSite
write_db {tmp_path / 'pair.odb'}
"""
    (tmp_path / "build.tcl").write_text(build)
    result = openroad(tmp_path / "build.tcl", {}, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return {"ODB": str(tmp_path / "pair.odb"), "SDC": str(tmp_path / "pair.sdc"), "SPEF": str(tmp_path / "pair.spef"),
            "LIBS": str(TYPICAL), "ACTIVITY": "0.2", "OUT": str(tmp_path / "pair.txt")}


def report(tmp_path, inputs):
    result = openroad(SCRIPT, inputs, tmp_path)
    figures = {}
    if result.returncode == 0:
        for line in Path(inputs["OUT"]).read_text().splitlines():
            key, _, value = line.partition(" ")
            if key != "path":
                figures[key] = value
    return result, figures


def fails(tmp_path, inputs, message):
    result, _ = report(tmp_path, inputs)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "pair.txt").exists()


@pytest.mark.parametrize("first, second, start, end", [(3, 1, "a", "y"), (1, 3, "b", "z")])
def test_worst_path_is_the_longer_chain(tmp_path, first, second, start, end):
    result, figures = report(tmp_path, design(tmp_path, first, second))
    assert result.returncode == 0, result.stderr
    assert figures["worst_start"] == start
    assert figures["worst_end"] == end
    assert float(figures["worst_delay"].split()[0]) > 0


def test_figures_of_a_complete_load(tmp_path):
    result, figures = report(tmp_path, design(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["die"] == "40.320 40.320 um"
    assert figures["core"] == "20.160 20.160 um"
    assert figures["instances"] == "5"
    assert figures["untimed_outputs"] == "1 v"
    assert figures["clock"] == "vclk 10.0000 ns"
    internal, switching, leakage, total = (float(figures[f"power_{part}"].split()[0])
                                           for part in ("internal", "switching", "leakage", "total"))
    assert total == pytest.approx(internal + switching + leakage, rel=1e-3)


def test_cell_area_leaves_out_fill(tmp_path):
    _, figures = report(tmp_path, design(tmp_path, 1, 1))
    buffer = 2.88 * 5.04
    tie = float(figures["cell_area"].split()[0]) - 2 * buffer
    assert 0 < tie < buffer


def test_power_follows_activity(tmp_path):
    inputs = design(tmp_path)
    _, low = report(tmp_path, {**inputs, "ACTIVITY": "0.1"})
    _, high = report(tmp_path, {**inputs, "ACTIVITY": "0.2"})
    assert float(high["power_switching"].split()[0]) == pytest.approx(2 * float(low["power_switching"].split()[0]),
                                                                      rel=1e-3)


def test_activity_of_zero_passes(tmp_path):
    result, figures = report(tmp_path, {**design(tmp_path), "ACTIVITY": "0"})
    assert result.returncode == 0, result.stderr
    assert float(figures["power_switching"].split()[0]) == 0


def test_activity_of_one_passes(tmp_path):
    result, _ = report(tmp_path, {**design(tmp_path), "ACTIVITY": "1"})
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("activity", ["-0.01", "fast", "0.2x", "1.001", "50", "Inf", "nan", "0x1", "08", "1e-1"])
def test_bad_activity_fails(tmp_path, activity):
    fails(tmp_path, {**design(tmp_path), "ACTIVITY": activity}, "ACTIVITY must be a decimal number from 0 to 1")


def test_two_liberty_files_fail(tmp_path):
    fails(tmp_path, {**design(tmp_path), "LIBS": f"{TYPICAL} {TYPICAL}"}, "LIBS must name one Liberty file, not 2")


@pytest.mark.parametrize("name", ["ODB", "SDC", "SPEF", "LIBS", "ACTIVITY", "OUT"])
def test_missing_input_fails(tmp_path, name):
    inputs = design(tmp_path)
    inputs[name] = ""
    fails(tmp_path, inputs, f"{name} is not set")


@pytest.mark.parametrize("name", ["ODB", "SDC", "SPEF", "LIBS"])
def test_missing_file_fails(tmp_path, name):
    fails(tmp_path, {**design(tmp_path), name: str(tmp_path / "absent")}, "cannot read")


@pytest.mark.parametrize("name", ["ODB", "LIBS", "SPEF"])
def test_garbled_file_fails(tmp_path, name):
    inputs = design(tmp_path)
    garbled = tmp_path / "garbled"
    garbled.write_text("library (x) { cell (\n*D_NET\n")
    fails(tmp_path, {**inputs, name: str(garbled)}, "report: read_")


def test_liberty_without_the_cells_fails(tmp_path):
    fails(tmp_path, {**design(tmp_path), "LIBS": str(kit_file("lib/sg13g2_stdcell_typ_1p20V_25C.lib"))}, "has no cell")


def test_spef_without_a_net_fails(tmp_path):
    fails(tmp_path, design(tmp_path, skip=("p0_x",)), "without parasitics")


def test_sdc_without_clock_fails(tmp_path):
    fails(tmp_path, design(tmp_path, sdc="set_load 0.005 [all_outputs]\n"), "defines no clock")


def test_sdc_without_input_delay_fails(tmp_path):
    sdc = "create_clock -name vclk -period 10.0\nset_output_delay 0.0 -clock vclk [all_outputs]\n"
    fails(tmp_path, design(tmp_path, sdc=sdc), "no path from an input to an output")


# the figures of two one-buffer chains against a hand calculation from the typical Liberty's BUF_X2 and TIE
def liberty_table(cell, group, kind):
    """(index_1, index_2, values) of the first table kind in the group (timing or internal_power) of cell's pin X."""
    text = TYPICAL.read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index("pin (X)"):body.index("\n  cell (")]
    body = body[body.index(f"{group} ()"):]
    table = body[body.index(f"{kind} ("):]
    table = table[:table.index("}")]
    numbers = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', table)]
    return numbers[0], numbers[1], numbers[2:]


def lookup(table, x, y):
    """Bilinear interpolation in a Liberty table, extrapolated linearly from the outer two points."""
    xs, ys, values = table

    def bracket(axis, value):
        k = max(0, min(len(axis) - 2, next((i for i in range(len(axis) - 1) if value <= axis[i + 1]), len(axis) - 2)))
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])
    i, u = bracket(xs, x)
    j, v = bracket(ys, y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def test_figures_against_a_hand_calculation(tmp_path):
    _, figures = report(tmp_path, design(tmp_path, 1, 1))
    load = 0.005 + 0.002
    vdd = 1.2
    density = 0.2 / 10e-9
    delay = max(lookup(liberty_table("BUF_X2", "timing", edge), 0.0, load) for edge in ("cell_rise", "cell_fall"))
    energy = sum(lookup(liberty_table("BUF_X2", "internal_power", edge), 0.0, load) for edge in ("rise_power", "fall_power"))
    internal = 2 * energy * 1e-12 * density / 2
    # OpenSTA gives the tie's output net the inputs' activity, though it never switches, so its 7 fF count too
    switching = 3 * 0.5 * load * 1e-12 * vdd ** 2 * density
    leakage = (2 * (194.51 + 153.476) / 2 + 42.032) * 1e-12
    assert float(figures["worst_delay"].split()[0]) == pytest.approx(delay, rel=0.02)
    assert float(figures["power_internal"].split()[0]) == pytest.approx(internal, rel=0.02)
    assert float(figures["power_switching"].split()[0]) == pytest.approx(switching, rel=0.02)
    assert float(figures["power_leakage"].split()[0]) == pytest.approx(leakage, rel=0.02)
