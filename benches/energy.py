import sys
from pathlib import Path

STEP_NS = 1.0
EDGE_NS = 0.05
TIME_STEP = "5p"
LOADS = 4

BENCHES = {
    "energy_inv": {
        "title": "INV_X1 and sg13g2_inv_1, energy and FO4 delay",
        "inputs": ["A"],
        "outputs": {"Y": lambda a: 1 - a},
        "fuma": ("INV_X1", "A Y"),
        "kit": [("sg13g2_inv_1", "Y A")],
    },
    "energy_buf": {
        "title": "BUF_X2 and sg13g2_buf_2, energy and FO4 delay",
        "inputs": ["A"],
        "outputs": {"X": lambda a: a},
        "fuma": ("BUF_X2", "A X"),
        "kit": [("sg13g2_buf_2", "X A")],
    },
    "energy_maj3": {
        "title": "MAJ3_X1 and the kit majority, energy and FO4 delay",
        "inputs": ["A", "B", "C"],
        "outputs": {"Y": lambda a, b, c: int(a + b + c >= 2)},
        "fuma": ("MAJ3_X1", "A B C Y"),
        "kit": [
            ("sg13g2_nand2_1", "NAB A B"),
            ("sg13g2_o21ai_1", "NABC A B C"),
            ("sg13g2_nand2_1", "Y NAB NABC"),
        ],
    },
    "energy_fa": {
        "title": "FA_X1 and the kit full adder, energy and FO4 delay",
        "inputs": ["A", "B", "CI"],
        "outputs": {
            "S": lambda a, b, ci: a ^ b ^ ci,
            "CO": lambda a, b, ci: int(a + b + ci >= 2),
        },
        "fuma": ("FA_X1", "A B CI S CO"),
        "kit": [
            ("sg13g2_and2_1", "G A CI"),
            ("sg13g2_xor2_1", "X A CI"),
            ("sg13g2_a21o_1", "CO B X G"),
            ("sg13g2_xor2_1", "S B X"),
        ],
    },
    "energy_maj3p": {
        "title": "MAJ3P_X1 beside MAJ3_X1, the sized and the unsized majority, energy and FO4 delay",
        "inputs": ["A", "B", "C"],
        "outputs": {"Y": lambda a, b, c: int(a + b + c >= 2)},
        "fuma": ("MAJ3P_X1", "A B C Y"),
        "kit": [("MAJ3_X1", "A B C Y")],
        "sides": ("sized", "unsized"),
    },
    "energy_fap": {
        "title": "FAP_X1 beside FA_X1, the sized and the unsized full adder, energy and FO4 delay",
        "inputs": ["A", "B", "CI"],
        "outputs": {
            "S": lambda a, b, ci: a ^ b ^ ci,
            "CO": lambda a, b, ci: int(a + b + ci >= 2),
        },
        "fuma": ("FAP_X1", "A B CI S CO"),
        "kit": [("FA_X1", "A B CI S CO")],
        "sides": ("sized", "unsized"),
    },
}

LEAKAGE = {
    "leakage_maj3": {
        "title": "MAJ3_X1 and the kit majority, leakage over the input states",
        "bench": "energy_maj3",
    },
    "leakage_fa": {
        "title": "FA_X1 and the kit full adder, leakage over the input states",
        "bench": "energy_fa",
    },
}


def sequence(width):
    count = 2 ** width
    unused = {vector: [other for other in range(count) if other != vector] for vector in range(count)}
    stack = [0]
    circuit = []
    while stack:
        vector = stack[-1]
        if unused[vector]:
            stack.append(unused[vector].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def bits(vector, width):
    return [(vector >> (width - 1 - i)) & 1 for i in range(width)]


def joined(inputs):
    return "".join(inputs) if all(len(pin) == 1 for pin in inputs) else " ".join(inputs)


def ns(value):
    return f"{value:.4g}n"


def level(bit):
    return "{vdd}" if bit else "0"


def source(name, levels, step=STEP_NS):
    lines = [f"v{name} {name} 0 pwl(0 {level(levels[0])}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = k * step
            lines.append(f"+ {ns(start)} {level(levels[k - 1])} {ns(start + EDGE_NS)} {level(levels[k])}")
    lines[-1] += ")"
    return lines


def measures(side, inputs, vectors, outputs, step=STEP_NS):
    width = len(inputs)
    names = []
    lines = []
    for k in range(1, len(vectors)):
        before = bits(vectors[k - 1], width)
        after = bits(vectors[k], width)
        start = ns(k * step)
        for output, function in outputs.items():
            new = function(*after)
            if function(*before) == new:
                continue
            edge = "rise" if new else "fall"
            for pin, a, b in zip(inputs, before, after):
                if a == b:
                    continue
                name = f"{side}_d{len(names) + 1}"
                names.append(name)
                trigger = "rise" if b else "fall"
                lines.append(
                    f"meas tran {name} trig v({side[0]}{pin.lower()}) val=$&half {trigger}=1 td={start}"
                    f" targ v({side[0]}{output.lower()}) val=$&half {edge}=1 td={start} >> measures.txt"
                )
    return names, lines


def figures(side, names, transitions, step=STEP_NS):
    start = ns(step)
    stop = ns((transitions + 1) * step)
    duration = f"{transitions * step:.4g}e-9"
    return [
        f"compose {side}_delays values {' '.join(names)}",
        f"let {side}_delay = vecmax({side}_delays)",
        f"let {side}_supply = -v({side}_vdd) * i(v{side})",
        f"meas tran {side}_total integ {side}_supply from={start} to={stop} >> measures.txt",
        f"let {side}_power = {side}_total / {duration}",
        f"let {side}_energy = {side}_total / {transitions}",
        f"let {side}_cell_pdp = {side}_power * {side}_delay",
        # the drivers' energy for the cell's inputs: their last stage's supply, less that of the bare stages
        f"let {side}_in_supply = -v({side}_in_vdd) * i(v{side}_in)",
        f"meas tran {side}_in_total integ {side}_in_supply from={start} to={stop} >> measures.txt",
        f"let {side}_input = ({side}_in_total - bare_total) / {transitions}",
        f"let {side}_pdp = ({side}_total + {side}_in_total - bare_total) / {duration} * {side}_delay",
        f"let {side}_power_uw = {side}_power * 1e6",
        f"let {side}_delay_ps = {side}_delay * 1e12",
        f"let {side}_pdp_fj = {side}_pdp * 1e15",
        f"let {side}_cell_pdp_fj = {side}_cell_pdp * 1e15",
        f"let {side}_energy_fj = {side}_energy * 1e15",
        f"let {side}_input_fj = {side}_input * 1e15",
    ]


def deck(name, cell=None, reference=True, load_ff=0, step=STEP_NS):
    """The bench's deck; cell names the first side's cell in place of the bench's own, and without the reference
    side the deck holds the first side alone, as the sizing loop runs it. Each side's last driver stage has a
    supply of its own, and a bare driver chain with no cell gives what those stages spend on themselves. A load
    in fF adds a capacitor of that value on every output beside the INV_X1 loads, and step is the time of one
    vector in ns."""
    bench = BENCHES[name]
    inputs = bench["inputs"]
    width = len(inputs)
    vectors = sequence(width)
    transitions = len(vectors) - 1
    outputs = bench["outputs"]
    own, pins = bench["fuma"]
    cell = cell or own
    first, second = bench.get("sides", ("fuma", "kit"))
    sides = [first, second] if reference else [first]
    lines = [bench["title"], f"* written by python3 benches/energy.py {name}", ""]

    lines.append("* supplies")
    lines += ["vdrive drive 0 {vdd}", "vload load 0 {vdd}", *(f"v{side} {side}_vdd 0 {{vdd}}" for side in sides)]
    lines += [*(f"v{side}_in {side}_in_vdd 0 {{vdd}}" for side in sides), "vbare bare_vdd 0 {vdd}"]
    lines.append("")

    lines.append(f"* input vectors ({joined(inputs)}), one each {step:g} ns")
    lines.append("* " + " ".join(format(vector, f"0{width}b") for vector in vectors))
    for i, pin in enumerate(inputs):
        lines += source(pin.lower(), [bits(vector, width)[i] for vector in vectors], step)
    lines.append("")

    lines.append("* two INV_X1 stages before each input")
    for side in [*sides, "bare"]:
        last = "bare_vdd" if side == "bare" else f"{side}_in_vdd"
        for pin in inputs:
            node = pin.lower()
            lines.append(f"x{side[0]}{node}1 {node} {side[0]}{node}1 drive 0 INV_X1")
            lines.append(f"x{side[0]}{node}2 {side[0]}{node}1 {side[0]}{node} {last} 0 INV_X1")
    lines.append("")

    lines.append("* cells")
    nodes = " ".join(first[0] + pin.lower() for pin in pins.split())
    lines.append(f"x{first} {nodes} {first}_vdd 0 {cell}")
    if reference:
        for i, (part, ports) in enumerate(bench["kit"]):
            nodes = " ".join(second[0] + port.lower() for port in ports.split())
            lines.append(f"x{second}{i + 1} {nodes} {second}_vdd 0 {part}")
    lines.append("")

    lines.append(f"* {LOADS} INV_X1 loads on each output")
    for side in sides:
        for output in outputs:
            node = side[0] + output.lower()
            for j in range(1, LOADS + 1):
                lines.append(f"x{node}{j} {node} {node}{j} load 0 INV_X1")
            if load_ff:
                lines.append(f"c{node}extra {node} 0 {load_ff:g}f")
    lines.append("")

    lines.append(".control")
    lines.append(f"tran {TIME_STEP} {ns((transitions + 1) * step)}")
    lines.append("let half = 0.5 * v(drive)[0]")
    lines.append("let bare_supply = -v(bare_vdd) * i(vbare)")
    lines.append(f"meas tran bare_total integ bare_supply from={ns(step)} to={ns((transitions + 1) * step)} >> measures.txt")
    for side in sides:
        lines.append("")
        lines.append(f"* {side} delays from each input that changed, and supply energy")
        names, block = measures(side, inputs, vectors, outputs, step)
        lines += block
        lines += figures(side, names, transitions, step)
    if reference:
        lines.append(f"let pdp_ratio = {first}_pdp / {second}_pdp")
        lines.append(f"let cell_pdp_ratio = {first}_cell_pdp / {second}_cell_pdp")
    lines.append("")
    shown = ["power_uw", "delay_ps", "pdp_fj", "energy_fj", "input_fj", "cell_pdp_fj"]
    for side in sides:
        for figure in shown:
            lines.append(f'echo "{side}_{figure} = $&{side}_{figure}"')
    if reference:
        lines.append('echo "pdp_ratio = $&pdp_ratio"')
        lines.append('echo "cell_pdp_ratio = $&cell_pdp_ratio"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines).replace(">>", ">", 1)


def states(width):
    return [format(vector, f"0{width}b") for vector in range(2 ** width)]


def leakage_deck(name):
    bench = BENCHES[LEAKAGE[name]["bench"]]
    inputs = bench["inputs"]
    cell, pins = bench["fuma"]
    sides = {"fuma": [(cell, pins)], "kit": bench["kit"]}
    lines = [LEAKAGE[name]["title"], f"* written by python3 benches/energy.py {name}", ""]
    lines.append("* a high input is tied to its side's own supply, as in the characteriser's leakage runs,")
    lines.append("* so the supply current holds the gate current of the inputs")
    lines.append("")

    for state in states(len(inputs)):
        lines.append(f"* state {joined(inputs)} = {state}")
        levels = dict(zip(inputs, state))
        for side, cells in sides.items():
            prefix = f"{side[0]}{state}"
            supply = f"{prefix}_vdd"
            lines.append(f"v{prefix} {supply} 0 {{vdd}}")
            for i, (part, ports) in enumerate(cells):
                nodes = [supply if levels.get(port) == "1" else "0" if port in levels else f"{prefix}_{port.lower()}"
                         for port in ports.split()]
                instance = f"x{prefix}_{i + 1}" if len(cells) > 1 else f"x{prefix}"
                lines.append(f"{instance} {' '.join(nodes)} {supply} 0 {part}")
        lines.append("")

    lines += [".control", "op", ""]
    for side in sides:
        lines.append(f"* {side} supply power in each state, and the mean")
        names = []
        for state in states(len(inputs)):
            prefix = f"{side[0]}{state}"
            names.append(f"{side}_leakage_{state}_pw")
            lines.append(f"let {names[-1]} = -v({prefix}_vdd) * i(v{prefix}) * 1e12")
        lines.append(f"let {side}_leakage_pw = ({' + '.join(names)}) / {len(names)}")
        lines.append("")
    lines.append("let leakage_ratio = fuma_leakage_pw / kit_leakage_pw")
    for side in sides:
        for state in states(len(inputs)):
            lines.append(f'echo "{side}_leakage_{state}_pw = $&{side}_leakage_{state}_pw"')
        lines.append(f'echo "{side}_leakage_pw = $&{side}_leakage_pw"')
    lines.append('echo "leakage_ratio = $&leakage_ratio"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    folder = Path(__file__).parent
    for name in sys.argv[1:] or [*BENCHES, *LEAKAGE]:
        text = leakage_deck(name) if name in LEAKAGE else deck(name)
        (folder / f"{name}.sp").write_text(text)
