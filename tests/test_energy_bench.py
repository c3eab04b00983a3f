import importlib.util
import math
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

spec = importlib.util.spec_from_file_location("energy", BENCHES / "energy.py")
energy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy)

VDD = 1.2
TOLERANCE = 0.03

# ideal parts: switch networks behind a pull-up and a pull-down resistor, in ohm and farad
INVERTER = {"up": "!A", "down": "A", "rup": 10e3, "rdown": 5e3, "cin": 2e-15, "cout": 2e-15}
KIT_INVERTER = {"up": "!A", "down": "A", "rup": 8e3, "rdown": 6e3, "cin": 1e-15, "cout": 3e-15}
BUFFER = {"up": "A", "down": "!A", "rup": 6e3, "rdown": 9e3, "cin": 1e-15, "cout": 4e-15}
KIT_BUFFER = {"up": "A", "down": "!A", "rup": 7e3, "rdown": 5e3, "cin": 1e-15, "cout": 2e-15}
MAJORITY = {
    "up": ("parallel", ("series", "A", "B"), ("series", "C", ("parallel", "A", "B"))),
    "down": ("parallel", ("series", "!A", "!B"), ("series", "!C", ("parallel", "!A", "!B"))),
    "rup": 9e3, "rdown": 4e3, "cin": 2e-15, "cout": 3e-15,
}
NAND = {"up": ("parallel", "!A", "!B"), "down": ("series", "A", "B"), "rup": 5e3, "rdown": 5e3, "cin": 0, "cout": 1e-15}
O21AI = {
    "up": ("parallel", ("series", "!A1", "!A2"), "!B1"),
    "down": ("series", ("parallel", "A1", "A2"), "B1"),
    "rup": 5e3, "rdown": 5e3, "cin": 0, "cout": 1e-15,
}

PORTS = {
    "INV_X1": ("A Y VDD VSS", "Y", INVERTER),
    "sg13g2_inv_1": ("Y A VDD VSS", "Y", KIT_INVERTER),
    "BUF_X2": ("A X VDD VSS", "X", BUFFER),
    "sg13g2_buf_2": ("X A VDD VSS", "X", KIT_BUFFER),
    "MAJ3_X1": ("A B C Y VDD VSS", "Y", MAJORITY),
    "sg13g2_nand2_1": ("Y A B VDD VSS", "Y", NAND),
    "sg13g2_o21ai_1": ("Y A1 A2 B1 VDD VSS", "Y", O21AI),
}


def network(expression, top, bottom, lines):
    if isinstance(expression, str):
        pin = expression.lstrip("!")
        control = f"VDD {pin}" if expression.startswith("!") else f"{pin} VSS"
        lines.append(f"s{len(lines)} {top} {bottom} {control} ideal")
        return
    kind, *parts = expression
    if kind == "parallel":
        for part in parts:
            network(part, top, bottom, lines)
        return
    nodes = [top] + [f"n{len(lines)}_{i}" for i in range(len(parts) - 1)] + [bottom]
    for part, upper, lower in zip(parts, nodes, nodes[1:]):
        network(part, upper, lower, lines)


def subcircuit(name):
    ports, output, part = PORTS[name]
    lines = []
    network(part["up"], "VDD", "up", lines)
    network(part["down"], "down", "VSS", lines)
    lines += [f"rup up {output} {part['rup']}", f"rdown down {output} {part['rdown']}", f"cout {output} VSS {part['cout']}"]
    if part["cin"]:
        inputs = [port for port in ports.split() if port not in (output, "VDD", "VSS")]
        lines += [f"c{pin} {pin} VSS {part['cin']}" for pin in inputs]
    return "\n".join([f".subckt {name} {ports}", *lines, ".ends"])


def with_ideal_parts(text):
    parts = [subcircuit(name) for name in PORTS]
    model = f".model ideal sw vt={VDD / 2} vh=0 ron=1 roff=1e12"

    # a switch turns only at a time point, and the deck's 5 ps time step would shift an ideal delay by
    # up to 2 %, so a breakpoint every 1 ps in the first 300 ps of each step places the turn exactly
    points = " ".join(f"{k}p {k % 2}" for k in range(301)) + f" {energy.STEP_NS}n 0"
    clock = [f"vclock clock 0 pwl({points}) r=0", "rclock clock 0 1k"]

    head, tail = text.split(".control", 1)
    return "\n".join([head, f".param vdd={VDD}", model, *parts, *clock, ".control" + tail])


def simulate(text, folder):
    (folder / "bench.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    if result.returncode or not figures or re.search(r"error|failed", result.stdout + result.stderr, re.I):
        raise RuntimeError(f"ngspice printed no figures or an error:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


def deck_text(name):
    return (BENCHES / f"{name}.sp").read_text()


def expected(part, rises, transitions):
    load = energy.LOADS * INVERTER["cin"] + part["cout"]
    delay = max(part["rup"], part["rdown"]) * load * math.log(2)
    total = rises * load * VDD ** 2
    power = total / (transitions * energy.STEP_NS * 1e-9)
    return {
        "delay_ps": delay * 1e12,
        "energy_fj": total / transitions * 1e15,
        "power_uw": power * 1e6,
        "pdp_fj": power * delay * 1e15,
    }


def compare(figures, side, hand):
    return {f"{side}_{key}": (figures[f"{side}_{key}"], value) for key, value in hand.items()
            if abs(figures[f"{side}_{key}"] / value - 1) > TOLERANCE}


# decks and generator
@pytest.mark.parametrize("name", list(energy.BENCHES))
def test_deck_is_generator_output(name):
    assert deck_text(name) == energy.deck(name)


# ordered pairs
def pair_problems(vectors, width):
    count = 2 ** width
    pairs = Counter(zip(vectors, vectors[1:]))
    problems = [f"{u}->{v} repeated" for (u, v), n in pairs.items() if n > 1]
    problems += [f"{u}->{v} is no change" for (u, v) in pairs if u == v]
    problems += [f"{v} out of range" for v in set(vectors) if not 0 <= v < count]
    problems += [f"{u}->{v} missing" for u in range(count) for v in range(count) if u != v and (u, v) not in pairs]
    return problems


def deck_vectors(name):
    text = deck_text(name).replace("\n+", " ")
    stop = float(re.search(r"^tran \S+ (\S+)n$", text, re.M).group(1))
    middles = [(k + 0.5) * energy.STEP_NS for k in range(round(stop / energy.STEP_NS))]
    levels = []
    for pin in energy.BENCHES[name]["inputs"]:
        node = pin.lower()
        values = re.search(rf"^v{node} {node} 0 pwl\(([^)]*)\)", text, re.M).group(1).split()
        points = [(float(time.rstrip("n")), int(value == "{vdd}")) for time, value in zip(values[::2], values[1::2])]
        levels.append([[value for time, value in points if time <= middle][-1] for middle in middles])
    return [int("".join(str(level[k]) for level in levels), 2) for k in range(len(middles))]


@pytest.mark.parametrize("width", [1, 2, 3])
def test_sequence_visits_every_pair_once(width):
    vectors = energy.sequence(width)
    assert pair_problems(vectors, width) == []
    assert len(vectors) == 2 ** width * (2 ** width - 1) + 1


@pytest.mark.parametrize("name, width", [("energy_inv", 1), ("energy_buf", 1), ("energy_maj3", 3)])
def test_deck_sources_visit_every_pair_once(name, width):
    vectors = deck_vectors(name)
    assert pair_problems(vectors, width) == []
    assert vectors == energy.sequence(width)


def test_pair_check_finds_missing_pair():
    vectors = energy.sequence(3)
    assert any("missing" in problem for problem in pair_problems(vectors[:-1], 3))
    assert any("missing" in problem for problem in pair_problems(vectors[:10] + vectors[11:], 3))


def test_pair_check_finds_repeated_pair():
    vectors = energy.sequence(3)
    assert any("repeated" in problem for problem in pair_problems(vectors + [vectors[1], vectors[0]], 3))


def test_pair_check_finds_held_vector_and_range():
    assert pair_problems([0, 1, 1, 0], 1) == ["1->1 is no change"]
    assert pair_problems([0, 2, 0], 1) == ["2 out of range", "0->1 missing", "1->0 missing"]


# delay and energy method against ideal parts
@pytest.mark.parametrize("name, fuma, kit", [
    ("energy_inv", INVERTER, KIT_INVERTER),
    ("energy_buf", BUFFER, KIT_BUFFER),
])
def test_single_input_deck_against_hand_calculation(tmp_path, name, fuma, kit):
    figures = simulate(with_ideal_parts(deck_text(name)), tmp_path)
    errors = compare(figures, "fuma", expected(fuma, 1, 2)) | compare(figures, "kit", expected(kit, 1, 2))
    assert errors == {}
    assert figures["pdp_ratio"] == pytest.approx(figures["fuma_pdp_fj"] / figures["kit_pdp_fj"], rel=1e-3)


def test_majority_deck_against_hand_calculation(tmp_path):
    vectors = energy.sequence(3)
    outputs = [int(bin(v).count("1") >= 2) for v in vectors]
    rises = sum(1 for a, b in zip(outputs, outputs[1:]) if b > a)
    figures = simulate(with_ideal_parts(deck_text("energy_maj3")), tmp_path)
    assert compare(figures, "fuma", expected(MAJORITY, rises, len(vectors) - 1)) == {}
    assert figures["kit_delay_ps"] > 0 and figures["kit_energy_fj"] > 0


# the comparison catches a broken method
def test_tolerance_edges():
    hand = {"delay_ps": 100.0}
    assert compare({"fuma_delay_ps": 102.9}, "fuma", hand) == {}
    assert compare({"fuma_delay_ps": 97.1}, "fuma", hand) == {}
    assert set(compare({"fuma_delay_ps": 103.1}, "fuma", hand)) == {"fuma_delay_ps"}
    assert set(compare({"fuma_delay_ps": 96.9}, "fuma", hand)) == {"fuma_delay_ps"}


def test_swapped_output_edge_is_caught(tmp_path):
    text = deck_text("energy_inv")
    swapped = text.replace("targ v(fy) val=$&half fall=1 td=1n", "targ v(fy) val=$&half rise=1 td=1n")
    assert swapped != text
    figures = simulate(with_ideal_parts(swapped), tmp_path)
    assert set(compare(figures, "fuma", expected(INVERTER, 1, 2))) == {"fuma_delay_ps", "fuma_pdp_fj"}


def test_energy_off_by_two_is_caught(tmp_path):
    text = deck_text("energy_inv")
    halved = text.replace("let fuma_energy = fuma_total / 2", "let fuma_energy = fuma_total / 4")
    assert halved != text
    figures = simulate(with_ideal_parts(halved), tmp_path)
    assert set(compare(figures, "fuma", expected(INVERTER, 1, 2))) == {"fuma_energy_fj"}


def test_deck_without_figures_fails_clearly(tmp_path):
    text = deck_text("energy_inv").split(".control")[0] + ".end\n"
    with pytest.raises(RuntimeError, match="no figures or an error"):
        simulate(with_ideal_parts(text.replace(".end", ".control\n.endc\n.end")), tmp_path)


def test_garbled_deck_fails_clearly(tmp_path):
    text = deck_text("energy_inv").replace("vecmax(fuma_delays)", "vecmax(fuma_delay_list)")
    with pytest.raises(RuntimeError, match="no figures or an error"):
        simulate(with_ideal_parts(text), tmp_path)
