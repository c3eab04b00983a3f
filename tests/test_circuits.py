import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
VDD = 1.2
LENGTH = 130e-9
MODELS = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
MIRROR = ["na1", "nb1", "nc", "na2", "nb2", "pa1", "pb1", "pc", "pa2", "pb2"]


def majority(a, b, c):
    return a and b or b and c or c and a


CELLS = {
    "INV_X1": (["A", "Y", "VDD", "VSS"], ["ni", "pi"], lambda a: not a),
    "MIN3_X1": (["A", "B", "C", "Y", "VDD", "VSS"], MIRROR, lambda *x: not majority(*x)),
    "MAJ3_X1": (["A", "B", "C", "Y", "VDD", "VSS"], MIRROR + ["ni", "pi"], majority),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Device:
    nodes: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip("'").lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_subckt(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path.name}: continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError(f"{path.name}: expected one .subckt ... .ends, found {len(starts)} .subckt and {len(ends)} .ends")
    header = lines[starts[0]].split()
    if len(header) < 2:
        raise ValueError(f"{path.name}: .subckt without a name")

    devices = {}
    for line in lines[starts[0] + 1:ends[0]]:
        fields = line.split()
        positional = [field for field in fields[1:] if "=" not in field]
        if not fields[0].lower().startswith("x") or len(positional) != 5:
            raise ValueError(f"{path.name}: not a four-terminal subcircuit call: {line}")
        params = {}
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                params[key.lower()] = number(value)
        devices[fields[0][1:]] = Device(positional[:4], positional[4], params)
    return Subckt(header[1], header[2:], devices)


def device_errors(subckt):
    errors = []
    for name, device in subckt.devices.items():
        if device.model not in MODELS:
            errors.append(f"{name}: model {device.model}")
            continue
        if abs(device.params.get("l", 0.0) - LENGTH) > 1e-12:
            errors.append(f"{name}: l={device.params.get('l')}")
        if "w" not in device.params:
            errors.append(f"{name}: no w")
        if device.nodes[3] != MODELS[device.model]:
            errors.append(f"{name}: bulk {device.nodes[3]}")
    return errors


def kit():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    assert (path / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file(), f"no ihp-sg13g2 models under {path}"
    return path


def levels(folder, path, name):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(kit() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    shutil.copy(path, folder / path.name)

    ports = read_subckt(path).ports
    inputs = [port for port in ports if port not in ("Y", "VDD", "VSS")]
    vectors = list(product([0, 1], repeat=len(inputs)))
    deck = [
        f"* logic check {name}",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {path.name}",
        ".temp 25",
        f"vdd VDD 0 {VDD}",
        "vss VSS 0 0",
    ]
    for vector in vectors:
        tag = "".join(map(str, vector))
        nets = dict(zip(inputs, ["VDD" if bit else "VSS" for bit in vector]), Y=f"y{tag}", VDD="VDD", VSS="VSS")
        deck.append(f"x{tag} {' '.join(nets[port] for port in ports)} {name}")
    deck += [".control", "op"]
    deck += [f"print v(y{''.join(map(str, vector))})" for vector in vectors]
    deck += [".endc", ".end", ""]
    (folder / "logic.sp").write_text("\n".join(deck))

    run = subprocess.run(
        ["ngspice", "-b", "-D", "num_threads=1", "logic.sp"],
        cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
        capture_output=True, text=True, timeout=120,
    )
    found = dict(re.findall(r"^v\(y([01]+)\) = (\S+)$", run.stdout, re.MULTILINE))
    assert run.returncode == 0 and len(found) == len(vectors), f"ngspice failed:\n{run.stdout}\n{run.stderr}"
    return {vector: float(found["".join(map(str, vector))]) for vector in vectors}


def logic_errors(measured, function):
    errors = []
    for vector, volts in measured.items():
        expected = VDD if function(*vector) else 0.0
        if abs(volts - expected) > 0.1 * VDD:
            errors.append(f"{vector}: {volts:.3f} V, expected {expected} V")
    return errors


@pytest.mark.parametrize("name", CELLS)
def test_devices(name):
    ports, instances, _ = CELLS[name]
    subckt = read_subckt(SPICE / f"{name}.spice")
    assert subckt.name == name
    assert subckt.ports == ports
    assert sorted(subckt.devices) == sorted(instances)
    assert device_errors(subckt) == []


def test_header():
    for name in CELLS:
        first = (SPICE / f"{name}.spice").read_text().splitlines()[0]
        assert first.startswith("* generated by python -m fuma.circuits"), name


@pytest.mark.parametrize("name", CELLS)
def test_logic(tmp_path, name):
    measured = levels(tmp_path, SPICE / f"{name}.spice", name)
    assert logic_errors(measured, CELLS[name][2]) == []


# checks of the checks

def test_wrong_model_bulk_length(tmp_path):
    text = (SPICE / "INV_X1.spice").read_text()
    path = tmp_path / "INV_X1.spice"
    path.write_text(text.replace("+ Y A VDD VDD", "+ Y A VDD VSS").replace("sg13_lv_nmos", "sg13_hv_nmos"))
    errors = device_errors(read_subckt(path))
    assert errors == ["ni: model sg13_hv_nmos", "pi: bulk VSS"]

    path.write_text(text.replace("l='0.13u'", "l='0.135u'"))
    assert device_errors(read_subckt(path)) == ["ni: l=1.35e-07", "pi: l=1.35e-07"]


def test_garbled_netlist(tmp_path):
    path = tmp_path / "INV_X1.spice"
    with pytest.raises(FileNotFoundError):
        read_subckt(path)

    text = (SPICE / "INV_X1.spice").read_text()
    path.write_text(text.replace(".ENDS", ""))
    with pytest.raises(ValueError, match="one .subckt"):
        read_subckt(path)

    path.write_text(text.replace("l='0.13u'", "l='0.13x'"))
    with pytest.raises(ValueError, match="not a number"):
        read_subckt(path)

    path.write_text(text.replace("+ Y A VSS VSS", "+ Y A VSS"))
    with pytest.raises(ValueError, match="four-terminal"):
        read_subckt(path)


def test_logic_catches_wrong_gate(tmp_path):
    text = (SPICE / "MAJ3_X1.spice").read_text()
    path = tmp_path / "MAJ3_X1.spice"
    path.write_text(text.replace("+ yn C n2 VSS", "+ yn A n2 VSS").replace("+ yn C p2 VDD", "+ yn A p2 VDD"))
    folder = tmp_path / "run"
    folder.mkdir()
    errors = logic_errors(levels(folder, path, "MAJ3_X1"), majority)
    assert [error.split(":")[0] for error in errors] == ["(0, 1, 1)", "(1, 0, 0)"]
