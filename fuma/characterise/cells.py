import itertools
from dataclasses import dataclass, field

# liberty function, python function of a dict of input levels
LIBRARY = {
    "INV_X1": (["A"], {"Y": ("!A", lambda v: not v["A"])}),
    "BUF_X2": (["A"], {"X": ("A", lambda v: v["A"])}),
    "TIE": ([], {"HI": ("1", lambda v: True), "LO": ("0", lambda v: False)}),
    "MIN3_X1": (["A", "B", "C"], {"Y": ("!((A&B)|(B&C)|(C&A))", lambda v: v["A"] + v["B"] + v["C"] < 2)}),
    "MAJ3_X1": (["A", "B", "C"], {"Y": ("(A&B)|(B&C)|(C&A)", lambda v: v["A"] + v["B"] + v["C"] >= 2)}),
    "FILL1": ([], {}),
    "FILL4": ([], {}),
    "sg13g2_inv_1": (["A"], {"Y": ("!A", lambda v: not v["A"])}),
    "sg13g2_buf_2": (["A"], {"X": ("A", lambda v: v["A"])}),
    "sg13g2_nand2_1": (["A", "B"], {"Y": ("!(A&B)", lambda v: not (v["A"] and v["B"]))}),
    "sg13g2_o21ai_1": (["A1", "A2", "B1"], {"Y": ("!((A1|A2)&B1)", lambda v: not ((v["A1"] or v["A2"]) and v["B1"]))}),
}


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    states: tuple

    def input_edge(self, output_edge):
        """The input edge (1 rising) that makes the given output edge."""
        return output_edge if self.sense == "positive_unate" else 1 - output_edge


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)
    area: float = 0.0

    @property
    def filler(self):
        return not self.inputs and not self.outputs

    def vectors(self):
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def value(self, output, vector):
        return int(bool(LIBRARY[self.name][1][output][1](vector)))

    def arcs(self):
        found = []
        for output in self.outputs:
            for related in self.inputs:
                others = [pin for pin in self.inputs if pin != related]
                states, senses = [], set()
                for bits in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, bits))
                    low, high = self.value(output, side | {related: 0}), self.value(output, side | {related: 1})
                    if low != high:
                        states.append(tuple(sorted(side.items())))
                        senses.add("positive_unate" if high else "negative_unate")
                if not states:
                    continue
                if len(senses) > 1:
                    raise CellError(f"{self.name}: {related} to {output} is not unate, which the characteriser does not handle")
                found.append(Arc(related, output, senses.pop(), tuple(states)))
        return found


def cell(name, ports, area):
    if name not in LIBRARY:
        raise CellError(f"{name} is not in the characteriser's table")
    inputs, functions = LIBRARY[name]
    outputs = list(functions)
    missing = [pin for pin in inputs + outputs + ["VDD", "VSS"] if pin not in ports]
    if missing:
        raise CellError(f"{name}: the netlist has no port {', '.join(missing)}")
    return Cell(name, list(ports), list(inputs), outputs, {pin: text for pin, (text, _) in functions.items()}, area)
