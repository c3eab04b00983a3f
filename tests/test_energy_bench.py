import importlib.util
import itertools
import json
import math
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from fuma.characterise.__main__ import corners
from fuma.characterise.spice import model_lines, records, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = corners(ROOT / "signoff" / "fuma.limits.toml")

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

# Every input driver of a majority sees 4 fF, as inside its two INV_X1 stages, so rising and falling inputs
# arrive together and the first stage never glitches. The kit parts fall faster than they rise, so the output
# nand2 holds its level when one of its inputs rises as the other falls.
NAND = {"up": ("parallel", "!A", "!B"), "down": ("series", "A", "B"), "rup": 12e3, "rdown": 6e3, "cin": 1e-15, "cout": 2e-15}
O21AI = {
    "up": ("parallel", ("series", "!A1", "!A2"), "!B1"),
    "down": ("series", ("parallel", "A1", "A2"), "B1"),
    "rup": 14e3, "rdown": 3e3, "cin": {"A1": 1e-15, "A2": 1e-15, "B1": 2e-15}, "cout": 2.5e-15,
}

# The adder's two networks each give an input 1 fF, and so do the two kit cells on each input, so every
# input driver again sees 4 fF.
SUM = {
    "up": ("parallel", ("series", "A", "!B", "!CI"), ("series", "!A", "B", "!CI"),
           ("series", "!A", "!B", "CI"), ("series", "A", "B", "CI")),
    "down": ("parallel", ("series", "!A", "!B", "!CI"), ("series", "A", "B", "!CI"),
             ("series", "A", "!B", "CI"), ("series", "!A", "B", "CI")),
    "rup": 7e3, "rdown": 6e3, "cin": 1e-15, "cout": 3e-15,
}
CARRY = {
    "up": ("parallel", ("series", "A", "B"), ("series", "CI", ("parallel", "A", "B"))),
    "down": ("parallel", ("series", "!A", "!B"), ("series", "!CI", ("parallel", "!A", "!B"))),
    "rup": 9e3, "rdown": 5e3, "cin": 1e-15, "cout": 2.5e-15,
}
AND = {"up": ("series", "A", "B"), "down": ("parallel", "!A", "!B"), "rup": 9e3, "rdown": 5e3, "cin": 1e-15, "cout": 2e-15}
XOR = {
    "up": ("parallel", ("series", "A", "!B"), ("series", "!A", "B")),
    "down": ("parallel", ("series", "A", "B"), ("series", "!A", "!B")),
    "rup": 11e3, "rdown": 7e3, "cin": 1e-15, "cout": 2.5e-15,
}
A21O = {
    "up": ("parallel", ("series", "A1", "A2"), "B1"),
    "down": ("series", ("parallel", "!A1", "!A2"), "!B1"),
    "rup": 9e3, "rdown": 5e3, "cin": {"A1": 1e-15, "A2": 1.5e-15, "B1": 2e-15}, "cout": 2e-15,
}

# the sized cells: stronger networks and other output loads; their inputs keep the 4 fF a driver sees, so that
# rising and falling inputs still arrive together
MAJORITY_SIZED = MAJORITY | {"rup": 7e3, "rdown": 3e3, "cout": 4e-15}
SUM_SIZED = SUM | {"rup": 6e3, "rdown": 5e3, "cout": 2e-15}
CARRY_SIZED = CARRY | {"rup": 7e3, "rdown": 4e3, "cout": 3e-15}

PORTS = {
    "INV_X1": ("A Y VDD VSS", {"Y": INVERTER}),
    "sg13g2_inv_1": ("Y A VDD VSS", {"Y": KIT_INVERTER}),
    "BUF_X2": ("A X VDD VSS", {"X": BUFFER}),
    "sg13g2_buf_2": ("X A VDD VSS", {"X": KIT_BUFFER}),
    "MAJ3_X1": ("A B C Y VDD VSS", {"Y": MAJORITY}),
    "sg13g2_nand2_1": ("Y A B VDD VSS", {"Y": NAND}),
    "sg13g2_o21ai_1": ("Y A1 A2 B1 VDD VSS", {"Y": O21AI}),
    "FA_X1": ("A B CI S CO VDD VSS", {"S": SUM, "CO": CARRY}),
    "MAJ3P_X1": ("A B C Y VDD VSS", {"Y": MAJORITY_SIZED}),
    "FAP_X1": ("A B CI S CO VDD VSS", {"S": SUM_SIZED, "CO": CARRY_SIZED}),
    "sg13g2_and2_1": ("X A B VDD VSS", {"X": AND}),
    "sg13g2_xor2_1": ("X A B VDD VSS", {"X": XOR}),
    "sg13g2_a21o_1": ("X A1 A2 B1 VDD VSS", {"X": A21O}),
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


def input_capacitance(name):
    """{pin: capacitance} of a cell, summed over the networks of its outputs."""
    ports, parts = PORTS[name]
    pins = [port for port in ports.split() if port not in (*parts, "VDD", "VSS")]
    total = dict.fromkeys(pins, 0.0)
    for part in parts.values():
        for pin in pins:
            total[pin] += part["cin"][pin] if isinstance(part["cin"], dict) else part["cin"]
    return total


def subcircuit(name):
    ports, parts = PORTS[name]
    lines = []
    for output, part in parts.items():
        up, down = f"up_{output}", f"down_{output}"
        network(part["up"], "VDD", up, lines)
        network(part["down"], down, "VSS", lines)
        lines += [f"rup_{output} {up} {output} {part['rup']}", f"rdown_{output} {down} {output} {part['rdown']}",
                  f"cout_{output} {output} VSS {part['cout']}"]
    lines += [f"c{pin} {pin} VSS {value}" for pin, value in input_capacitance(name).items() if value]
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


def conducts(expression, levels):
    if isinstance(expression, str):
        return bool(levels[expression.lstrip("!")]) != expression.startswith("!")
    kind, *parts = expression
    found = [conducts(part, levels) for part in parts]
    return any(found) if kind == "parallel" else all(found)


def kit_cells(name):
    """(part, {pin: node}, output node, {pin: input capacitance}) of each kit cell, in the bench's order."""
    cells = []
    for kit, wiring in energy.BENCHES[name]["kit"]:
        ports, parts = PORTS[kit]
        (output, part), = parts.items()
        pins = dict(zip(ports.split(), wiring.split()))
        cells.append((part, pins, pins[output], input_capacitance(kit)))
    return cells


def wired(name, levels):
    nodes = dict(levels)
    for part, pins, output, _ in kit_cells(name):
        inputs = {pin: nodes[node] for pin, node in pins.items() if node != output}
        down = conducts(part["down"], inputs)
        if down == conducts(part["up"], inputs):
            raise ValueError(f"the ideal part driving {output} is not complementary")
        nodes[output] = int(not down)
    return nodes


def kit_loads(name):
    bench = energy.BENCHES[name]
    cells = kit_cells(name)
    loads = {output: part["cout"] for part, pins, output, cin in cells}
    for part, pins, output, cin in cells:
        for pin, node in pins.items():
            if node in loads and node != output:
                loads[node] += cin[pin]
    for output in bench["outputs"]:
        loads[output] += energy.LOADS * INVERTER["cin"]
    return loads


def expected_kit(name, vectors):
    """Two stages: each first-stage node crosses half the supply RC ln 2 after the inputs, and the
    output stage starts when its driven level changes, so its delay adds to that of the node that set it."""
    bench = energy.BENCHES[name]
    inputs = bench["inputs"]
    output, = bench["outputs"]
    cells = kit_cells(name)
    loads = kit_loads(name)
    drivers = {node: part for part, pins, node, cin in cells}
    last, last_pins, _, _ = cells[-1]
    first = [node for node in loads if node != output]

    def edge(node, level):
        return (drivers[node]["rup"] if level else drivers[node]["rdown"]) * loads[node] * math.log(2)

    rises = Counter()
    delays = []
    for before, after in zip(vectors, vectors[1:]):
        old = wired(name, dict(zip(inputs, energy.bits(before, len(inputs)))))
        new = wired(name, dict(zip(inputs, energy.bits(after, len(inputs)))))
        rises.update(node for node in loads if new[node] > old[node])
        nodes = dict(old)
        driven = [(0.0, old[output])]
        for time, node in sorted((edge(node, new[node]), node) for node in first if new[node] != old[node]):
            nodes[node] = new[node]
            level = int(not conducts(last["down"], {pin: nodes[net] for pin, net in last_pins.items() if net != output}))
            if level != driven[-1][1]:
                driven.append((time, level))
        if [level for time, level in driven] != list(dict.fromkeys([old[output], new[output]])):
            raise ValueError(f"the kit output glitches from {before:03b} to {after:03b}")
        if old[output] != new[output]:
            delays.append(driven[-1][0] + edge(output, new[output]))

    transitions = len(vectors) - 1
    delay = max(delays)
    total = sum(count * loads[node] * VDD ** 2 for node, count in rises.items())
    power = total / (transitions * energy.STEP_NS * 1e-9)
    return {
        "delay_ps": delay * 1e12,
        "energy_fj": total / transitions * 1e15,
        "power_uw": power * 1e6,
        "pdp_fj": power * delay * 1e15,
    }


def hand_figures(delays, total, transitions):
    delay = max(delays)
    power = total / (transitions * energy.STEP_NS * 1e-9)
    return {
        "delay_ps": delay * 1e12,
        "energy_fj": total / transitions * 1e15,
        "power_uw": power * 1e6,
        "pdp_fj": power * delay * 1e15,
    }


def expected_cell(name, vectors, cell=None):
    """The Fuma cell, one network for each output: each output that changes crosses half the supply
    RC ln 2 after the inputs, and each rise takes C VDD^2 from the supply."""
    bench = energy.BENCHES[name]
    ports, parts = PORTS[cell or bench["fuma"][0]]
    width = len(bench["inputs"])
    delays = []
    total = 0.0
    for before, after in zip(vectors, vectors[1:]):
        for output, function in bench["outputs"].items():
            old = function(*energy.bits(before, width))
            new = function(*energy.bits(after, width))
            if old == new:
                continue
            part = parts[output]
            load = energy.LOADS * INVERTER["cin"] + part["cout"]
            delays.append((part["rup"] if new else part["rdown"]) * load * math.log(2))
            total += new * load * VDD ** 2
    return hand_figures(delays, total, len(vectors) - 1)


def driven_level(part, pins, output, seen):
    return int(not conducts(part["down"], {pin: seen[node] for pin, node in pins.items() if node != output}))


def kit_transition(name, before, after):
    """Kit nodes from one input vector to the next, each an RC step towards the level that its cell drives
    at the time. A node's readers see it change when it crosses half the supply, so a cell whose inputs change
    at different times drives a glitch, and the node then turns back from part of its swing.
    Returns the static levels before and after, the volts that each node rises and the times at which each
    node crosses half the supply."""
    bench = energy.BENCHES[name]
    inputs = bench["inputs"]
    cells = kit_cells(name)
    loads = kit_loads(name)
    old = wired(name, dict(zip(inputs, energy.bits(before, len(inputs)))))
    new = wired(name, dict(zip(inputs, energy.bits(after, len(inputs)))))
    seen = old | {pin: new[pin] for pin in inputs}
    segments = {node: (0.0, VDD * old[node], old[node]) for node in loads}
    resistance = {node: (part["rdown"], part["rup"]) for part, pins, node, cin in cells}
    rises = Counter()
    crossings = {node: [] for node in loads}

    def voltage(node, time):
        start, volts, level = segments[node]
        target = VDD * level
        return target + (volts - target) * math.exp(-(time - start) / (resistance[node][level] * loads[node]))

    time = 0.0
    while True:
        for part, pins, node, cin in cells:
            level = driven_level(part, pins, node, seen)
            if level != segments[node][2]:
                volts = voltage(node, time)
                if segments[node][2]:
                    rises[node] += volts - segments[node][1]
                segments[node] = (time, volts, level)
        upcoming = []
        for node, (start, volts, level) in segments.items():
            if seen[node] != level:
                target = VDD * level
                tau = resistance[node][level] * loads[node]
                upcoming.append((start + tau * math.log((volts - target) / (VDD / 2 - target)), node))
        if not upcoming:
            break
        time = min(upcoming)[0]
        for when, node in upcoming:
            if when <= time:
                seen[node] = segments[node][2]
                crossings[node].append((when, seen[node]))

    for node, (start, volts, level) in segments.items():
        if level:
            rises[node] += VDD - volts
    return old, new, rises, crossings


def expected_waveforms(name, vectors):
    """The kit side of any bench: the delay of each output that changes is its first crossing of half the
    supply in the new direction, and each node's supply energy is its capacitance times VDD times the volts
    it rises."""
    loads = kit_loads(name)
    delays = []
    total = 0.0
    for before, after in zip(vectors, vectors[1:]):
        old, new, rises, crossings = kit_transition(name, before, after)
        total += sum(loads[node] * VDD * volts for node, volts in rises.items())
        for output in energy.BENCHES[name]["outputs"]:
            if old[output] != new[output]:
                delays.append(next(when for when, level in crossings[output] if level == new[output]))
    return hand_figures(delays, total, len(vectors) - 1)


def compare(figures, side, hand):
    return {f"{side}_{key}": (figures[f"{side}_{key}"], value) for key, value in hand.items()
            if abs(figures[f"{side}_{key}"] / value - 1) > TOLERANCE}


# decks and generator
@pytest.mark.parametrize("name", list(energy.BENCHES))
def test_deck_is_generator_output(name):
    assert deck_text(name) == energy.deck(name)


@pytest.mark.parametrize("name", list(energy.LEAKAGE))
def test_leakage_deck_is_generator_output(name):
    assert deck_text(name) == energy.leakage_deck(name)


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


@pytest.mark.parametrize("name, width", [("energy_inv", 1), ("energy_buf", 1), ("energy_maj3", 3), ("energy_fa", 3)])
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
def kit_input_capacitance(name):
    """{input: capacitance} of the kit side, summed over the kit cells that the bench wires to each input."""
    total = dict.fromkeys(energy.BENCHES[name]["inputs"], 0.0)
    for _, pins, _, cin in kit_cells(name):
        for pin, node in pins.items():
            if node in total:
                total[node] += cin[pin]
    return total


def with_inputs(hand, capacitance, inputs, vectors):
    """The figures with the charge of the cell's input capacitance counted: C VDD^2 for each rise of a pin."""
    width = len(inputs)
    rises = {pin: sum(1 for before, after in zip(vectors, vectors[1:])
                      if not energy.bits(before, width)[i] and energy.bits(after, width)[i]) for i, pin in enumerate(inputs)}
    transitions = len(vectors) - 1
    spent = sum(rises[pin] * capacitance[pin] for pin in inputs) * VDD ** 2
    delay = hand["delay_ps"] * 1e-12
    total = hand["energy_fj"] * 1e-15 * transitions + spent
    return hand | {"input_fj": spent / transitions * 1e15, "cell_pdp_fj": hand["pdp_fj"],
                   "pdp_fj": total / (transitions * energy.STEP_NS * 1e-9) * delay * 1e15}


def check_ratios(figures, first, second):
    assert figures["pdp_ratio"] == pytest.approx(figures[f"{first}_pdp_fj"] / figures[f"{second}_pdp_fj"], rel=1e-3)
    assert figures["cell_pdp_ratio"] == pytest.approx(figures[f"{first}_cell_pdp_fj"] / figures[f"{second}_cell_pdp_fj"], rel=1e-3)


SINGLE = {"energy_inv": (INVERTER, KIT_INVERTER), "energy_buf": (BUFFER, KIT_BUFFER)}


def counted_hand(name, side):
    """Hand figures of one side of a kit comparison bench, its input energy counted."""
    bench = energy.BENCHES[name]
    inputs = bench["inputs"]
    vectors = energy.sequence(len(inputs))
    if name in SINGLE:
        own = expected(SINGLE[name][side == "kit"], 1, 2)
    elif name == "energy_maj3":
        outputs = [int(bin(v).count("1") >= 2) for v in vectors]
        rises = sum(1 for a, b in zip(outputs, outputs[1:]) if b > a)
        own = expected(MAJORITY, rises, len(vectors) - 1) if side == "fuma" else expected_kit(name, vectors)
    else:
        own = expected_cell(name, vectors) if side == "fuma" else expected_waveforms(name, vectors)
    capacitance = input_capacitance(bench["fuma"][0]) if side == "fuma" else kit_input_capacitance(name)
    return with_inputs(own, capacitance, inputs, vectors)


@pytest.mark.parametrize("name", ["energy_inv", "energy_buf", "energy_maj3", "energy_fa"])
def test_kit_deck_against_hand_calculation(tmp_path, name):
    figures = simulate(with_ideal_parts(deck_text(name)), tmp_path)
    assert compare(figures, "fuma", counted_hand(name, "fuma")) == {}
    assert compare(figures, "kit", counted_hand(name, "kit")) == {}
    check_ratios(figures, "fuma", "kit")


def test_added_load_and_longer_step_against_hand_calculation(tmp_path):
    # 20 fF on each output and 3 ns a vector: the load adds to C in RC ln 2 and C VDD^2, and power is per 3 ns
    text = energy.deck("energy_inv", load_ff=20, step=3.0)
    figures = simulate(with_ideal_parts(text), tmp_path)
    for side, part in (("fuma", INVERTER), ("kit", KIT_INVERTER)):
        loaded = part | {"cout": part["cout"] + 20e-15}
        hand = expected(loaded, 1, 2)
        hand["power_uw"] /= 3
        assert compare(figures, side, {key: hand[key] for key in ("delay_ps", "energy_fj", "power_uw")}) == {}, side


def test_kit_side_input_energy_sums_its_cells():
    # the kit majority's A drives a nand2 and an o21ai, its C the o21ai alone
    assert kit_input_capacitance("energy_maj3") == {"A": 2e-15, "B": 2e-15, "C": 2e-15}
    assert kit_input_capacitance("energy_fa") == {"A": 2e-15, "B": 2e-15, "CI": 2e-15}
    assert kit_input_capacitance("energy_inv") == {"A": 1e-15}


@pytest.mark.parametrize("name", ["energy_maj3p", "energy_fap"])
def test_sized_deck_against_hand_calculation(tmp_path, name):
    bench = energy.BENCHES[name]
    vectors = energy.sequence(len(bench["inputs"]))
    figures = simulate(with_ideal_parts(deck_text(name)), tmp_path)
    for side, cell in (("sized", bench["fuma"][0]), ("unsized", bench["kit"][0][0])):
        hand = with_inputs(expected_cell(name, vectors, cell), input_capacitance(cell), bench["inputs"], vectors)
        assert compare(figures, side, hand) == {}, side
    check_ratios(figures, "sized", "unsized")


def test_sized_deck_counts_input_charge_once(tmp_path):
    # the input figure is the cell's input capacitance, not the driver's own load: twice or none is caught
    bench = energy.BENCHES["energy_maj3p"]
    vectors = energy.sequence(3)
    figures = simulate(with_ideal_parts(deck_text("energy_maj3p")), tmp_path)
    hand = with_inputs(expected_cell("energy_maj3p", vectors, "MAJ3P_X1"), input_capacitance("MAJ3P_X1"), bench["inputs"], vectors)
    assert figures["sized_input_fj"] == pytest.approx(hand["input_fj"], rel=TOLERANCE)
    assert abs(figures["sized_input_fj"] / (2 * hand["input_fj"]) - 1) > 0.3


def test_waveforms_agree_with_the_majority_calculation():
    vectors = energy.sequence(3)
    outputs = [int(bin(v).count("1") >= 2) for v in vectors]
    rises = sum(1 for a, b in zip(outputs, outputs[1:]) if b > a)
    assert expected_waveforms("energy_maj3", vectors) == pytest.approx(expected_kit("energy_maj3", vectors), rel=1e-9)
    assert expected_cell("energy_maj3", vectors) == pytest.approx(expected(MAJORITY, rises, len(vectors) - 1), rel=1e-9)


# kit majority hand calculation
def test_kit_wiring_gives_majority():
    for vector in range(8):
        levels = dict(zip("ABC", energy.bits(vector, 3)))
        assert wired("energy_maj3", levels)["Y"] == energy.BENCHES["energy_maj3"]["outputs"]["Y"](*levels.values())


def femtofarads(loads):
    return {node: round(value * 1e15, 6) for node, value in loads.items()}


def test_kit_loads():
    assert femtofarads(kit_loads("energy_maj3")) == {"NAB": 3.0, "NABC": 3.5, "Y": 10.0}


def test_drivers_see_their_first_stage_load():
    loads = Counter()
    for part, pins, output, cin in kit_cells("energy_maj3"):
        loads.update({node: cin[pin] for pin, node in pins.items() if node in energy.BENCHES["energy_maj3"]["inputs"]})
    assert femtofarads(loads) == femtofarads(dict.fromkeys("ABC", INVERTER["cin"]))
    assert MAJORITY["cin"] == INVERTER["cin"]


def kit_path(first, rise):
    """Delay of the kit majority through the first-stage node `first` (NAB or NABC), output rising or falling."""
    stage = {"NAB": (NAND, 3e-15), "NABC": (O21AI, 3.5e-15)}[first]
    if rise:
        return (stage[0]["rdown"] * stage[1] + NAND["rup"] * 10e-15) * math.log(2) * 1e12
    return (stage[0]["rup"] * stage[1] + NAND["rdown"] * 10e-15) * math.log(2) * 1e12


def test_kit_worst_delay_is_output_rise_after_nab_falls():
    assert expected_kit("energy_maj3", energy.sequence(3))["delay_ps"] == pytest.approx(kit_path("NAB", True))
    assert expected_kit("energy_maj3", [0b000, 0b110])["delay_ps"] == pytest.approx(kit_path("NAB", True))
    assert kit_path("NAB", True) > max(kit_path("NABC", True), kit_path("NABC", False), kit_path("NAB", False)) * 1.03


def test_kit_delay_takes_the_earlier_fall_and_the_later_rise():
    # 010 to 011: NABC falls alone; 100 to 111: both fall; 111 to 100: both rise
    assert expected_kit("energy_maj3", [0b010, 0b011])["delay_ps"] == pytest.approx(kit_path("NABC", True))
    both_fall = expected_kit("energy_maj3", [0b100, 0b111])["delay_ps"]
    both_rise = expected_kit("energy_maj3", [0b111, 0b100])["delay_ps"]
    assert both_fall == pytest.approx(kit_path("NABC", True))
    assert both_rise == pytest.approx(kit_path("NABC", False))
    assert expected_kit("energy_maj3", [0b100, 0b111, 0b100])["delay_ps"] == pytest.approx(max(both_fall, both_rise))
    assert expected_kit("energy_maj3", [0b111, 0b100, 0b111])["delay_ps"] == pytest.approx(max(both_fall, both_rise))


def test_kit_energy_counts_every_rising_node():
    # 000 to 111: NAB and NABC fall, Y rises; 111 to 000: NAB and NABC rise, Y falls
    assert expected_kit("energy_maj3", [0b000, 0b111])["energy_fj"] == pytest.approx(10e-15 * VDD ** 2 * 1e15)
    assert expected_kit("energy_maj3", [0b111, 0b000])["energy_fj"] == pytest.approx(6.5e-15 * VDD ** 2 * 1e15)
    # 011 to 110: NAB falls and NABC rises, Y holds
    hand = expected_kit("energy_maj3", [0b011, 0b110, 0b000])
    assert hand["energy_fj"] == pytest.approx((3.5e-15 + 3e-15) * VDD ** 2 / 2 * 1e15)


def test_kit_glitch_is_refused(monkeypatch):
    slow = dict(O21AI, rdown=40e3)
    monkeypatch.setitem(PORTS, "sg13g2_o21ai_1", ("Y A1 A2 B1 VDD VSS", {"Y": slow}))
    with pytest.raises(ValueError, match="glitches"):
        expected_kit("energy_maj3", [0b110, 0b011])


# full adder hand calculation
ADDER_LOADS = {"G": 4e-15, "X": 5e-15, "CO": 10e-15, "S": 10.5e-15}
ADDER_DRIVERS = {"G": AND, "X": XOR, "CO": A21O, "S": XOR}


def adder_sum(vector):
    a, b, ci = energy.bits(vector, 3)
    return {"S": (a + b + ci) & 1, "CO": (a + b + ci) >> 1}


def stage(node, rise):
    part = ADDER_DRIVERS[node]
    return (part["rup"] if rise else part["rdown"]) * ADDER_LOADS[node] * math.log(2)


def fuma_path(output, rise):
    part = {"S": SUM, "CO": CARRY}[output]
    return (part["rup"] if rise else part["rdown"]) * (energy.LOADS * INVERTER["cin"] + part["cout"]) * math.log(2) * 1e12


def test_kit_wiring_gives_full_adder():
    for vector in range(8):
        levels = dict(zip(["A", "B", "CI"], energy.bits(vector, 3)))
        nodes = wired("energy_fa", levels)
        assert {"S": nodes["S"], "CO": nodes["CO"]} == adder_sum(vector)
        functions = energy.BENCHES["energy_fa"]["outputs"]
        assert {output: function(*levels.values()) for output, function in functions.items()} == adder_sum(vector)


def test_adder_kit_loads():
    assert femtofarads(kit_loads("energy_fa")) == femtofarads(ADDER_LOADS)


def test_adder_drivers_see_their_first_stage_load():
    loads = Counter()
    for part, pins, output, cin in kit_cells("energy_fa"):
        loads.update({node: cin[pin] for pin, node in pins.items() if node in energy.BENCHES["energy_fa"]["inputs"]})
    assert femtofarads(loads) == femtofarads(dict.fromkeys(["A", "B", "CI"], INVERTER["cin"]))
    assert femtofarads(input_capacitance("FA_X1")) == femtofarads(dict.fromkeys(["A", "B", "CI"], INVERTER["cin"]))


@pytest.mark.parametrize("name", list(PORTS))
def test_ideal_ports_follow_extracted_netlists(name):
    assert PORTS[name][0].split() == subckt_ports(EXTRACTED / f"{name}.spice", name)


def test_fuma_adder_delay_takes_the_worse_output():
    # 000 to 011: carry rises alone; 011 to 001: carry falls and sum rises; 001 to 000: sum falls
    assert expected_cell("energy_fa", [0b000, 0b001])["delay_ps"] == pytest.approx(fuma_path("S", True))
    assert expected_cell("energy_fa", [0b000, 0b011])["delay_ps"] == pytest.approx(fuma_path("CO", True))
    assert expected_cell("energy_fa", [0b000, 0b011, 0b001])["delay_ps"] == pytest.approx(fuma_path("CO", True))
    assert expected_cell("energy_fa", [0b011, 0b001, 0b000, 0b011])["delay_ps"] == pytest.approx(fuma_path("CO", True))
    assert expected_cell("energy_fa", [0b011, 0b001])["delay_ps"] == pytest.approx(fuma_path("S", True))
    assert fuma_path("CO", True) > 1.1 * max(fuma_path("S", True), fuma_path("S", False), fuma_path("CO", False))


def test_fuma_adder_energy_counts_both_outputs():
    # 000 to 111: both rise; 111 to 000: both fall
    both = (2 * energy.LOADS * INVERTER["cin"] + SUM["cout"] + CARRY["cout"]) * VDD ** 2
    assert expected_cell("energy_fa", [0b000, 0b111])["energy_fj"] == pytest.approx(both * 1e15)
    assert expected_cell("energy_fa", [0b111, 0b000])["energy_fj"] == 0


def test_adder_kit_worst_delay_is_sum_rise_after_x_rises():
    worst = (stage("X", True) + stage("S", True)) * 1e12
    others = [stage("X", True) + stage("CO", True), stage("G", True) + stage("CO", True), stage("X", False) + stage("S", True),
              stage("X", True) + stage("S", False), stage("X", False) + stage("CO", False), stage("G", False) + stage("CO", False)]
    assert worst > 1.1 * max(others) * 1e12
    assert expected_waveforms("energy_fa", energy.sequence(3))["delay_ps"] == pytest.approx(worst)
    assert expected_waveforms("energy_fa", [0b000, 0b001])["delay_ps"] == pytest.approx(worst)


def test_adder_kit_delay_takes_the_worse_output():
    # 010 to 011: x rises, carry rises and sum falls after it; 001 to 011: both outputs follow B alone
    carry = (stage("X", True) + stage("CO", True)) * 1e12
    assert carry > 1.03 * (stage("X", True) + stage("S", False)) * 1e12
    assert expected_waveforms("energy_fa", [0b010, 0b011])["delay_ps"] == pytest.approx(carry)
    assert expected_waveforms("energy_fa", [0b001, 0b011])["delay_ps"] == pytest.approx(stage("CO", True) * 1e12)
    # 000 to 001 is the worst; first, then last
    worst = (stage("X", True) + stage("S", True)) * 1e12
    assert expected_waveforms("energy_fa", [0b000, 0b001, 0b011])["delay_ps"] == pytest.approx(worst)
    assert expected_waveforms("energy_fa", [0b011, 0b010, 0b000, 0b001])["delay_ps"] == pytest.approx(worst)


def test_adder_kit_energy_counts_partial_swings():
    # 000 to 011: x and carry rise; sum follows B up until x crosses, then turns back
    glitch = VDD * (1 - math.exp(-stage("X", True) / (XOR["rup"] * ADDER_LOADS["S"])))
    hand = (ADDER_LOADS["X"] + ADDER_LOADS["CO"]) * VDD ** 2 + ADDER_LOADS["S"] * VDD * glitch
    assert expected_waveforms("energy_fa", [0b000, 0b011])["energy_fj"] == pytest.approx(hand * 1e15)
    assert 0.1 * VDD < glitch < 0.4 * VDD

    # 111 to 011: g falls before x rises, so the carry sags and recovers; sum falls
    sag = VDD * (1 - math.exp(-(stage("X", True) - stage("G", False)) / (A21O["rdown"] * ADDER_LOADS["CO"])))
    hand = ADDER_LOADS["X"] * VDD ** 2 + ADDER_LOADS["CO"] * VDD * sag
    assert expected_waveforms("energy_fa", [0b111, 0b011])["energy_fj"] == pytest.approx(hand * 1e15)
    assert 0.1 * VDD < sag < 0.4 * VDD


def test_kit_glitch_crossing_half_is_timed(monkeypatch):
    fast = dict(A21O, rdown=1e3)
    monkeypatch.setitem(PORTS, "sg13g2_a21o_1", ("X A1 A2 B1 VDD VSS", {"X": fast}))
    # 111 to 011: the carry now crosses half while g is low and x not yet high, and crosses back after x
    fall = fast["rdown"] * ADDER_LOADS["CO"]
    low = VDD * math.exp(-(stage("X", True) - stage("G", False)) / fall)
    rise = fast["rup"] * ADDER_LOADS["CO"]
    old, new, rises, crossings = kit_transition("energy_fa", 0b111, 0b011)
    assert old["CO"] == new["CO"] == 1
    assert crossings["CO"] == [(pytest.approx(stage("G", False) + fall * math.log(2)), 0),
                               (pytest.approx(stage("X", True) + rise * math.log((VDD - low) / (VDD / 2))), 1)]
    assert rises["CO"] == pytest.approx(VDD - low)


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
    assert set(compare(figures, "fuma", counted_hand("energy_inv", "fuma"))) == {"fuma_delay_ps", "fuma_pdp_fj", "fuma_cell_pdp_fj"}


def test_swapped_kit_output_edge_is_caught(tmp_path):
    text = deck_text("energy_maj3")
    swapped = text.replace("targ v(ky) val=$&half rise=1 td=5n", "targ v(ky) val=$&half fall=1 td=5n", 1)
    assert swapped != text
    figures = simulate(with_ideal_parts(swapped), tmp_path)
    assert set(compare(figures, "kit", counted_hand("energy_maj3", "kit"))) == {"kit_delay_ps", "kit_pdp_fj", "kit_cell_pdp_fj"}


def test_energy_off_by_two_is_caught(tmp_path):
    text = deck_text("energy_inv")
    halved = text.replace("let fuma_energy = fuma_total / 2", "let fuma_energy = fuma_total / 4")
    assert halved != text
    figures = simulate(with_ideal_parts(halved), tmp_path)
    assert set(compare(figures, "fuma", counted_hand("energy_inv", "fuma"))) == {"fuma_energy_fj"}


@pytest.mark.parametrize("name, side", [("energy_inv", "fuma"), ("energy_maj3", "kit")])
def test_input_energy_off_by_two_is_caught(tmp_path, name, side):
    text = deck_text(name)
    transitions = len(energy.sequence(len(energy.BENCHES[name]["inputs"]))) - 1
    line = f"let {side}_input = ({side}_in_total - bare_total) / {transitions}"
    halved = text.replace(line, line[:-len(str(transitions))] + str(2 * transitions))
    assert halved != text
    figures = simulate(with_ideal_parts(halved), tmp_path)
    assert set(compare(figures, side, counted_hand(name, side))) == {f"{side}_input_fj"}


def test_input_energy_without_the_bare_chain_is_caught(tmp_path):
    # the drivers' own stage energy left in counts the input charge about twice
    text = deck_text("energy_fa")
    kept = text.replace("let kit_input = (kit_in_total - bare_total) / 56", "let kit_input = kit_in_total / 56")
    assert kept != text
    figures = simulate(with_ideal_parts(kept), tmp_path)
    assert "kit_input_fj" in compare(figures, "kit", counted_hand("energy_fa", "kit"))


def adder_measure(text, side, output):
    """The first measure line of a side of energy_fa that targets an output."""
    target = f"targ v({side[0]}{output.lower()})"
    return next(line for line in text.split("\n") if line.startswith(f"meas tran {side}_d") and target in line)


@pytest.mark.parametrize("side, output", [("fuma", "S"), ("fuma", "CO"), ("kit", "S"), ("kit", "CO")])
def test_swapped_adder_edge_is_caught(tmp_path, side, output):
    text = deck_text("energy_fa")
    line = adder_measure(text, side, output)
    edge = re.search(r"targ \S+ val=\S+ (rise|fall)=1", line)
    swapped = text.replace(line, line[:edge.start(1)] + {"rise": "fall", "fall": "rise"}[edge[1]] + line[edge.end(1):])
    assert swapped != text
    figures = simulate(with_ideal_parts(swapped), tmp_path)
    other = "kit" if side == "fuma" else "fuma"
    assert set(compare(figures, side, counted_hand("energy_fa", side))) == {f"{side}_delay_ps", f"{side}_pdp_fj", f"{side}_cell_pdp_fj"}
    assert compare(figures, other, counted_hand("energy_fa", other)) == {}


@pytest.mark.parametrize("side", ["fuma", "kit"])
def test_adder_energy_off_by_two_is_caught(tmp_path, side):
    text = deck_text("energy_fa")
    halved = text.replace(f"let {side}_energy = {side}_total / 56", f"let {side}_energy = {side}_total / 112")
    assert halved != text
    figures = simulate(with_ideal_parts(halved), tmp_path)
    assert set(compare(figures, side, counted_hand("energy_fa", side))) == {f"{side}_energy_fj"}


def adder_measures(text):
    """(side, input, its edge, output, its edge, step) of each delay measure in the deck."""
    found = re.findall(r"^meas tran (\w+)_d\d+ trig v\(\w(\w+)\) val=\$&half (rise|fall)=1 td=(\d+)n"
                       r" targ v\(\w(\w+)\) val=\$&half (rise|fall)=1 td=(\d+)n >>? measures.txt$", text, re.M)
    if not found:
        raise ValueError("no delay measures")
    if any(start != stop for side, pin, edge, start, output, level, stop in found):
        raise ValueError("a measure's trigger and target start in different steps")
    return Counter((side, pin, edge, output, level, int(start)) for side, pin, edge, start, output, level, stop in found)


def test_adder_measures_every_changed_input_to_every_changed_output():
    vectors = energy.sequence(3)
    want = Counter()
    for k, (before, after) in enumerate(zip(vectors, vectors[1:]), 1):
        old, new = adder_sum(before), adder_sum(after)
        for output in ("S", "CO"):
            if old[output] == new[output]:
                continue
            for pin, a, b in zip(["a", "b", "ci"], energy.bits(before, 3), energy.bits(after, 3)):
                if a != b:
                    for side in ("fuma", "kit"):
                        want[(side, pin, "rise" if b else "fall", output.lower(), "rise" if new[output] else "fall", k)] += 1
    found = adder_measures(deck_text("energy_fa"))
    assert found == want
    assert len(re.findall(r"^meas tran \w+_d\d+ ", deck_text("energy_fa"), re.M)) == sum(want.values())


def test_adder_measure_check_refuses_a_garbled_deck():
    text = deck_text("energy_fa")
    line = adder_measure(text, "kit", "CO")
    missing = adder_measures(text) - adder_measures(text.replace(line + "\n", ""))
    assert list(missing.elements()) == list(adder_measures(line).elements())
    with pytest.raises(ValueError, match="different steps"):
        adder_measures(text.replace(line, line.replace("td=5n >>", "td=6n >>")))
    with pytest.raises(ValueError, match="no delay measures"):
        adder_measures(text.split(".control")[0])


def test_deck_without_figures_fails_clearly(tmp_path):
    text = deck_text("energy_inv").split(".control")[0] + ".end\n"
    with pytest.raises(RuntimeError, match="no figures or an error"):
        simulate(with_ideal_parts(text.replace(".end", ".control\n.endc\n.end")), tmp_path)


def test_garbled_deck_fails_clearly(tmp_path):
    text = deck_text("energy_inv").replace("vecmax(fuma_delays)", "vecmax(fuma_delay_list)")
    with pytest.raises(RuntimeError, match="no figures or an error"):
        simulate(with_ideal_parts(text), tmp_path)


# leakage bench
LEAKAGE_TOLERANCE = 0.01
STATES = energy.states(3)
LEAKAGE_FIGURES = [f"{side}_leakage{suffix}_pw" for side in ("fuma", "kit") for suffix in [f"_{s}" for s in STATES] + [""]]
LEAKAGE_FIGURES.append("leakage_ratio")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_figures(text, names):
    """{name: value} of every line 'name = number' among names; each must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) =(.*)", line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise RuntimeError(f"{match[1]} was printed twice")
        if not NUMBER.fullmatch(match[2].strip()) or not math.isfinite(float(match[2])):
            raise RuntimeError(f"{match[1]} is no number: {line!r}")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"no figure {missing[0]} among {len(found)} found")
    return found


def leakage_table(fuma, kit):
    """Figures of the leakage bench from the power of each state of each side, in pW."""
    table = {}
    for side, states in (("fuma", fuma), ("kit", kit)):
        table |= {f"{side}_leakage_{state}_pw": states[state] for state in STATES}
        table[f"{side}_leakage_pw"] = sum(states[state] for state in STATES) / len(STATES)
    table["leakage_ratio"] = table["fuma_leakage_pw"] / table["kit_leakage_pw"]
    return table


def leakage_misses(figures, hand):
    return {name: (figures[name], value) for name, value in hand.items() if abs(figures[name] / value - 1) > LEAKAGE_TOLERANCE}


def off_resistance(expression, levels):
    if isinstance(expression, str):
        return 1 if conducts(expression, levels) else 1e12
    kind, *parts = expression
    values = [off_resistance(part, levels) for part in parts]
    return sum(values) if kind == "series" else 1 / sum(1 / value for value in values)


def ideal_power(part, levels):
    resistance = off_resistance(part["up"], levels) + part["rup"] + part["rdown"] + off_resistance(part["down"], levels)
    return VDD ** 2 / resistance * 1e12


def expected_ideal_leakage(name):
    bench = energy.LEAKAGE[name]["bench"]
    inputs = energy.BENCHES[bench]["inputs"]
    fuma, kit = {}, {}
    for state in STATES:
        levels = dict(zip(inputs, map(int, state)))
        fuma[state] = sum(ideal_power(part, levels) for part in PORTS[energy.BENCHES[bench]["fuma"][0]][1].values())
        nodes = wired(bench, levels)
        kit[state] = sum(ideal_power(part, {pin: nodes[node] for pin, node in pins.items() if node != output})
                         for part, pins, output, cin in kit_cells(bench))
    return leakage_table(fuma, kit)


def ideal_leakage(text, folder):
    (folder / "bench.sp").write_text(with_ideal_parts(text))
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode or re.search(r"error|failed", result.stdout + result.stderr, re.I):
        raise RuntimeError(f"ngspice printed an error:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return read_figures(result.stdout, LEAKAGE_FIGURES)


def majority_held(state):
    a, b, c = map(int, state)
    nab = 1 - (a & b)
    nabc = 1 - ((a | b) & c)
    return [("fuma", "MAJ3_X1", {"A": a, "B": b, "C": c}),
            ("nab", "sg13g2_nand2_1", {"A": a, "B": b}),
            ("nabc", "sg13g2_o21ai_1", {"A1": a, "A2": b, "B1": c}),
            ("y", "sg13g2_nand2_1", {"A": nab, "B": nabc})]


def adder_held(state):
    a, b, ci = map(int, state)
    g = a & ci
    x = a ^ ci
    return [("fuma", "FA_X1", {"A": a, "B": b, "CI": ci}),
            ("g", "sg13g2_and2_1", {"A": a, "B": ci}),
            ("x", "sg13g2_xor2_1", {"A": a, "B": ci}),
            ("co", "sg13g2_a21o_1", {"A1": b, "A2": x, "B1": g}),
            ("s", "sg13g2_xor2_1", {"A": b, "B": x})]


# each cell of a leakage bench with the levels that its inputs have in each state, written out apart from the bench
HELD = {"leakage_maj3": majority_held, "leakage_fa": adder_held}


def netlists(name):
    cells = dict.fromkeys(cell for state in STATES for role, cell, levels in HELD[name](state))
    paths = {cell: EXTRACTED / f"{cell}.spice" for cell in cells}
    missing = [path for path in paths.values() if not path.is_file()]
    if missing:
        raise RuntimeError(f"no extracted netlist {missing[0]}; run signoff extract first")
    return paths


def device_run(text, folder, name):
    stdout = run(text, folder, name)
    if re.search(r"error|failed", (folder / f"{name}.log").read_text(), re.I):
        raise RuntimeError(f"ngspice printed an error, see {folder / name}.log")
    return stdout


def device_leakage(name, text, corner, folder):
    """The bench deck on the extracted cells, with the corner's models and supply in place of signoff's."""
    title, body = text.split("\n", 1)
    header = [*model_lines(corner), f".param vdd={corner.vdd:g}", *(f".include {path}" for path in netlists(name).values())]
    return read_figures(device_run("\n".join([title, *header, body]), folder, "bench"), LEAKAGE_FIGURES)


def subckt_ports(path, cell):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise RuntimeError(f"no subcircuit {cell} in {path}")


def transient_leakage(name, corner, folder):
    """Each cell alone at the levels that its pins have in the wired circuit, powered up from 0 V and held
    for 10 ms, with the supply current read at the end. {side: {state: pW}}."""
    paths = netlists(name)
    lines = [f"{name} cell by cell, powered up and held, at {corner.name}", *model_lines(corner),
             *(f".include {path}" for path in paths.values())]
    roles = {}
    for state in STATES:
        for role, cell, levels in HELD[name](state):
            key = f"{role}_{state}"
            roles[key] = ("fuma" if role == "fuma" else "kit", state)
            supply = f"{key}_vdd"
            nodes = [supply if port == "VDD" or levels.get(port) == 1 else "0" if port == "VSS" or port in levels
                     else f"{key}_{port.lower()}" for port in subckt_ports(paths[cell], cell)]
            lines += [f"v{key} {supply} 0 pwl(0 0 1n {corner.vdd:g})", f"x{key} {' '.join(nodes)} {cell}"]
    lines += [".option method=gear reltol=1e-4", ".control", "tran 10u 10m uic"]
    for key in roles:
        lines += [f"meas tran i_{key} find i(v{key}) at=10m", f'echo "R {key} $&i_{key}"']
    lines += [".endc", ".end", ""]
    found = records(device_run("\n".join(lines), folder, "transient"), list(roles), 1)
    power = {"fuma": Counter(), "kit": Counter()}
    for key, (side, state) in roles.items():
        power[side][state] += -found[key][0] * corner.vdd * 1e12
    return power


def swap_states(text, side, first, second):
    lines = text.split("\n")
    rows = [next(i for i, line in enumerate(lines) if line.startswith(f"let {side}_leakage_{state}_pw = ")) for state in (first, second)]
    names = [lines[row].split(" = ")[0] for row in rows]
    values = [lines[row].split(" = ")[1] for row in rows]
    lines[rows[0]], lines[rows[1]] = f"{names[0]} = {values[1]}", f"{names[1]} = {values[0]}"
    return "\n".join(lines)


def test_leakage_figures_read_every_name_once():
    text = "\n".join(f"{name} = {k + 1}.5" for k, name in enumerate(LEAKAGE_FIGURES))
    figures = read_figures("noise\n" + text + "\nother = 3", LEAKAGE_FIGURES)
    assert figures["fuma_leakage_000_pw"] == 1.5 and figures["leakage_ratio"] == len(LEAKAGE_FIGURES) + 0.5
    with pytest.raises(RuntimeError, match="no figure kit_leakage_pw"):
        read_figures(text.replace("kit_leakage_pw =", "kit_leakage_p ="), LEAKAGE_FIGURES)
    with pytest.raises(RuntimeError, match="printed twice"):
        read_figures(text + "\nleakage_ratio = 1", LEAKAGE_FIGURES)


@pytest.mark.parametrize("value", ["", "nan", "inf", "1.2.3", "12 pW", "0x10"])
def test_leakage_figures_refuse_garbled_values(value):
    text = "\n".join(f"{name} = {value if name == 'kit_leakage_011_pw' else '1'}" for name in LEAKAGE_FIGURES)
    with pytest.raises(RuntimeError, match="kit_leakage_011_pw is no number"):
        read_figures(text, LEAKAGE_FIGURES)


def test_leakage_table_averages_and_divides():
    fuma = {state: float(k + 1) for k, state in enumerate(STATES)}
    kit = {state: 10.0 * (8 - k) for k, state in enumerate(STATES)}
    table = leakage_table(fuma, kit)
    assert table["fuma_leakage_pw"] == 4.5 and table["kit_leakage_pw"] == 45.0
    assert table["leakage_ratio"] == 0.1
    assert table["kit_leakage_000_pw"] == 80.0 and table["kit_leakage_111_pw"] == 10.0


def test_leakage_tolerance_edges():
    hand = {"kit_leakage_pw": 100.0}
    assert leakage_misses({"kit_leakage_pw": 100.99}, hand) == {}
    assert leakage_misses({"kit_leakage_pw": 99.01}, hand) == {}
    assert set(leakage_misses({"kit_leakage_pw": 101.01}, hand)) == {"kit_leakage_pw"}
    assert set(leakage_misses({"kit_leakage_pw": 98.99}, hand)) == {"kit_leakage_pw"}


# kit states of each leakage bench whose figures are swapped in the planted faults
SWAPS = {"leakage_maj3": ("000", "111"), "leakage_fa": ("000", "101")}


@pytest.mark.parametrize("name", list(energy.LEAKAGE))
def test_ideal_leakage_differs_between_swapped_states(name):
    first, second = SWAPS[name]
    hand = expected_ideal_leakage(name)
    assert hand[f"kit_leakage_{second}_pw"] > 1.1 * hand[f"kit_leakage_{first}_pw"]
    assert len({round(hand[f"fuma_leakage_{state}_pw"], 3) for state in STATES}) > 2


@pytest.mark.parametrize("name", list(energy.LEAKAGE))
def test_leakage_deck_against_ideal_parts(tmp_path, name):
    figures = ideal_leakage(deck_text(name), tmp_path)
    assert leakage_misses(figures, expected_ideal_leakage(name)) == {}


@pytest.mark.parametrize("name", list(energy.LEAKAGE))
def test_leakage_mean_off_by_two_is_caught(tmp_path, name):
    text = deck_text(name)
    halved = re.sub(r"^(let kit_leakage_pw = .*) / 8$", r"\1 / 16", text, flags=re.M)
    assert halved != text
    figures = ideal_leakage(halved, tmp_path)
    assert set(leakage_misses(figures, expected_ideal_leakage(name))) == {"kit_leakage_pw", "leakage_ratio"}


@pytest.mark.parametrize("name", list(energy.LEAKAGE))
def test_leakage_swapped_state_is_caught(tmp_path, name):
    first, second = SWAPS[name]
    figures = ideal_leakage(swap_states(deck_text(name), "kit", first, second), tmp_path)
    assert set(leakage_misses(figures, expected_ideal_leakage(name))) == {f"kit_leakage_{first}_pw", f"kit_leakage_{second}_pw"}


def test_leakage_deck_without_a_figure_fails(tmp_path):
    text = deck_text("leakage_maj3")
    cut = text.replace('echo "kit_leakage_101_pw = $&kit_leakage_101_pw"\n', "")
    assert cut != text
    with pytest.raises(RuntimeError, match="no figure kit_leakage_101_pw"):
        ideal_leakage(cut, tmp_path)


def test_garbled_leakage_deck_fails(tmp_path):
    text = deck_text("leakage_maj3").replace("$&kit_leakage_pw", "$&kit_leakage")
    with pytest.raises(RuntimeError, match="printed an error"):
        ideal_leakage(text, tmp_path)


@pytest.mark.parametrize("name", list(energy.LEAKAGE))
@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_leakage_bench_against_cells_held_alone(tmp_path, corner, name):
    figures = device_leakage(name, deck_text(name), corner, tmp_path / "bench")
    power = transient_leakage(name, corner, tmp_path / "transient")
    assert leakage_misses(figures, leakage_table(power["fuma"], power["kit"])) == {}


@pytest.mark.parametrize("name", list(energy.LEAKAGE))
def test_leakage_swapped_state_is_caught_on_the_cells(tmp_path, name):
    corner = CORNERS[0]
    first, second = SWAPS[name]
    swapped = swap_states(deck_text(name), "kit", first, second)
    figures = device_leakage(name, swapped, corner, tmp_path / "bench")
    power = transient_leakage(name, corner, tmp_path / "transient")
    swapped_rows = {f"kit_leakage_{first}_pw", f"kit_leakage_{second}_pw"}
    assert set(leakage_misses(figures, leakage_table(power["fuma"], power["kit"]))) == swapped_rows


@pytest.mark.parametrize("name", list(energy.LEAKAGE))
def test_held_cells_follow_the_bench_wiring(name):
    bench = energy.LEAKAGE[name]["bench"]
    kit = [cell for cell, wiring in energy.BENCHES[bench]["kit"]]
    for state in STATES:
        nodes = wired(bench, dict(zip(energy.BENCHES[bench]["inputs"], map(int, state))))
        levels = [{pin: nodes[node] for pin, node in pins.items() if node != output} for part, pins, output, cin in kit_cells(bench)]
        fuma, *held = HELD[name](state)
        assert [(cell, pins) for role, cell, pins in held] == list(zip(kit, levels))
        assert fuma[1:] == (energy.BENCHES[bench]["fuma"][0], dict(zip(energy.BENCHES[bench]["inputs"], map(int, state))))


# kit mapping of the full adder
ADDER_VERILOG = """module fa(input A, input B, input CI, output S, output CO);
  assign {CO, S} = A + B + CI;
endmodule
"""


def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def mapped_adder(folder, library):
    """[(cell, {pin: net})] of the adder as yosys and ABC map it on the Liberty; nets are the port names,
    or n and the bit number inside."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fa.v").write_text(ADDER_VERILOG)
    script = f"read_verilog fa.v; synth -top fa; abc -liberty {library}; opt_clean; write_json fa.json"
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=os.environ | {"TMPDIR": "/tmp"})
    if result.returncode or not (folder / "fa.json").is_file():
        raise RuntimeError(f"yosys failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    module = json.loads((folder / "fa.json").read_text())["modules"]["fa"]
    names = {bit: port for port, entry in module["ports"].items() for bit in entry["bits"]}
    cells = []
    for cell in module["cells"].values():
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise RuntimeError(f"{cell['type']} pin {pin} has {len(bits)} bits")
            pins[pin] = names.get(bits[0], f"n{bits[0]}")
        cells.append((cell["type"], pins))
    return cells


def bench_adder(kit):
    """[(cell, {pin: node})] of the kit side as the bench wires it, with the pin order of each extracted netlist."""
    cells = []
    for cell, wiring in kit:
        pins = [port for port in subckt_ports(EXTRACTED / f"{cell}.spice", cell) if port not in ("VDD", "VSS")]
        if len(pins) != len(wiring.split()):
            raise RuntimeError(f"{cell} has {len(pins)} pins and the bench wires {len(wiring.split())}")
        cells.append((cell, dict(zip(pins, wiring.split()))))
    return cells


def structure_problems(mapped, wired, ports):
    """Differences between two netlists, with the nets other than the ports matched in the best way."""
    def inner(cells):
        return sorted({net for cell, pins in cells for net in pins.values() if net not in ports})

    def shape(cells, rename):
        return Counter((cell, tuple(sorted((pin, rename.get(net, net)) for pin, net in pins.items()))) for cell, pins in cells)

    ours, theirs = inner(wired), inner(mapped)
    if len(ours) != len(theirs):
        return [f"{len(theirs)} inner nets in the mapping and {len(ours)} in the bench"]
    best = None
    for order in itertools.permutations(ours):
        rename = dict(zip(theirs, order))
        problems = [f"mapped only: {cell} {dict(pins)}" for cell, pins in (shape(mapped, rename) - shape(wired, {})).elements()]
        problems += [f"bench only: {cell} {dict(pins)}" for cell, pins in (shape(wired, {}) - shape(mapped, rename)).elements()]
        if best is None or len(problems) < len(best):
            best = problems
    return best


ADDER_PORTS = {"A", "B", "CI", "S", "CO"}


def test_yosys_maps_the_adder_as_the_bench_wires(tmp_path):
    mapped = mapped_adder(tmp_path, liberty())
    assert structure_problems(mapped, bench_adder(energy.BENCHES["energy_fa"]["kit"]), ADDER_PORTS) == []
    assert sorted(cell for cell, pins in mapped) == ["sg13g2_a21o_1", "sg13g2_and2_1", "sg13g2_xor2_1", "sg13g2_xor2_1"]


def test_structure_check_ignores_inner_names():
    kit = [(cell, wiring.replace("G", "P").replace("X", "Q")) for cell, wiring in energy.BENCHES["energy_fa"]["kit"]]
    assert structure_problems(bench_adder(kit), bench_adder(energy.BENCHES["energy_fa"]["kit"]), ADDER_PORTS) == []


@pytest.mark.parametrize("change", [
    ("CO B X G", "CO X B G"),
    ("S B X", "S X B"),
    ("G A CI", "G A B"),
    ("CO B X G", "CO B X X"),
])
def test_structure_check_finds_rewired_pins(change):
    kit = energy.BENCHES["energy_fa"]["kit"]
    rewired = [(cell, change[1] if wiring == change[0] else wiring) for cell, wiring in kit]
    assert rewired != kit
    assert structure_problems(bench_adder(rewired), bench_adder(kit), ADDER_PORTS) != []
    assert structure_problems(bench_adder(kit), bench_adder(rewired), ADDER_PORTS) != []


def test_structure_check_finds_a_missing_or_extra_cell():
    kit = energy.BENCHES["energy_fa"]["kit"]
    missing = structure_problems(bench_adder(kit[:-1]), bench_adder(kit), ADDER_PORTS)
    assert missing == ["bench only: sg13g2_xor2_1 {'A': 'B', 'B': 'X', 'X': 'S'}"]
    extra = structure_problems(bench_adder([*kit, ("sg13g2_and2_1", "G A CI")]), bench_adder(kit), ADDER_PORTS)
    assert extra == ["mapped only: sg13g2_and2_1 {'A': 'A', 'B': 'CI', 'X': 'G'}"]


def test_bench_wiring_of_the_wrong_width_fails():
    with pytest.raises(RuntimeError, match="sg13g2_and2_1 has 3 pins and the bench wires 4"):
        bench_adder([("sg13g2_and2_1", "CO B X G")])


def test_yosys_without_the_liberty_fails(tmp_path):
    with pytest.raises(RuntimeError, match="yosys failed"):
        mapped_adder(tmp_path, tmp_path / "nokit.lib")
