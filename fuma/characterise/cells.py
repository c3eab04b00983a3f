import itertools
import re
from dataclasses import dataclass, field

from fuma.sized import bases

SENSES = ("positive_unate", "negative_unate")

# liberty function, python function of a dict of input levels
LIBRARY = {
    "INV_X1": (["A"], {"Y": ("!A", lambda v: not v["A"])}),
    "BUF_X2": (["A"], {"X": ("A", lambda v: v["A"])}),
    "TIE": ([], {"HI": ("1", lambda v: True), "LO": ("0", lambda v: False)}),
    "MIN3_X1": (["A", "B", "C"], {"Y": ("!((A&B)|(B&C)|(C&A))", lambda v: v["A"] + v["B"] + v["C"] < 2)}),
    "MAJ3_X1": (["A", "B", "C"], {"Y": ("(A&B)|(B&C)|(C&A)", lambda v: v["A"] + v["B"] + v["C"] >= 2)}),
    "FA_X1": (["A", "B", "CI"], {"S": ("(A^B^CI)", lambda v: v["A"] ^ v["B"] ^ v["CI"]),
                                 "CO": ("((A*B)+(B*CI)+(CI*A))", lambda v: v["A"] + v["B"] + v["CI"] >= 2)}),
    "FILL1": ([], {}),
    "FILL4": ([], {}),
    "sg13g2_inv_1": (["A"], {"Y": ("!A", lambda v: not v["A"])}),
    "sg13g2_buf_2": (["A"], {"X": ("A", lambda v: v["A"])}),
    "sg13g2_nand2_1": (["A", "B"], {"Y": ("!(A&B)", lambda v: not (v["A"] and v["B"]))}),
    "sg13g2_o21ai_1": (["A1", "A2", "B1"], {"Y": ("!((A1|A2)&B1)", lambda v: not ((v["A1"] or v["A2"]) and v["B1"]))}),
    "sg13g2_xor2_1": (["A", "B"], {"X": ("(A^B)", lambda v: v["A"] ^ v["B"])}),
    "sg13g2_and2_1": (["A", "B"], {"X": ("(A*B)", lambda v: v["A"] and v["B"])}),
    "sg13g2_a21o_1": (["A1", "A2", "B1"], {"X": ("((A1*A2)+B1)", lambda v: (v["A1"] and v["A2"]) or v["B1"])}),
}

# a sized cell has its base's function
LIBRARY |= {name: LIBRARY[base] for name, base in bases().items()}


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    """A unate arc has one sense for every side state. A binate arc is non_unate, and senses gives each state's own."""
    related: str
    pin: str
    sense: str
    states: tuple
    senses: tuple = ()

    def __post_init__(self):
        where = f"{self.related} to {self.pin}"
        if not self.states:
            raise CellError(f"{where}: no side state")
        if len(set(self.states)) != len(self.states):
            raise CellError(f"{where}: a side state is listed twice")
        for state in self.states:
            pins = [pin for pin, _ in state]
            if len(set(pins)) != len(pins) or self.related in pins or any(level not in (0, 1) for _, level in state):
                raise CellError(f"{where}: side state {state} is garbled")
        if self.senses and len(self.senses) != len(self.states):
            raise CellError(f"{where}: {len(self.senses)} senses for {len(self.states)} side states")
        if any(sense not in SENSES for sense in self.senses):
            raise CellError(f"{where}: a side state's sense is neither positive_unate nor negative_unate")
        if self.sense == "non_unate":
            if len(set(self.senses)) != 2:
                raise CellError(f"{where}: a non_unate arc needs side states of both senses")
        elif self.sense not in SENSES or any(sense != self.sense for sense in self.senses):
            raise CellError(f"{where}: sense {self.sense} does not match its side states")

    @property
    def binate(self):
        return self.sense == "non_unate"

    def state_sense(self, s):
        return self.senses[s] if self.senses else self.sense

    def input_edge(self, output_edge, s=0):
        """The input edge (1 rising) that makes the given output edge in side state s."""
        return output_edge if self.state_sense(s) == "positive_unate" else 1 - output_edge

    def when(self, s):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.states[s])

    def sdf_cond(self, s):
        return "(" + " && ".join(f"{pin} == 1'b{level}" for pin, level in self.states[s]) + ")"


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)
    area: float = 0.0

    @property
    def drive(self):
        """The drive strength in the name (INV_X1, BUF_X2, sg13g2_buf_2), 1 where the name gives none."""
        found = re.search(r"_X?(\d+)$", self.name)
        return int(found.group(1)) if found else 1

    @property
    def filler(self):
        return not self.inputs and not self.outputs

    def vectors(self):
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def value(self, output, vector):
        try:
            level = LIBRARY[self.name][1][output][1](vector)
        except KeyError as error:
            raise CellError(f"{self.name}: the function of {output} reads {error}, which is not an input") from None
        # a high-impedance or unknown level (None, 'z') is no Boolean value and has no arc to write
        if level not in (0, 1):
            where = " ".join(f"{pin}={vector[pin]}" for pin in self.inputs if pin in vector)
            raise CellError(f"{self.name}: {output} is {level!r} at {where}, not 0 or 1; only Boolean functions have arcs")
        return int(level)

    def arcs(self):
        """Every sensitised arc: unate with one sense, or binate (non_unate) with each side state's own sense.
        With the side inputs fixed, an output is constant, equal to or the inverse of the related input, so every
        side state has exactly one sense."""
        found = []
        for output in self.outputs:
            for related in self.inputs:
                others = [pin for pin in self.inputs if pin != related]
                states, senses = [], []
                for bits in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, bits))
                    low, high = self.value(output, side | {related: 0}), self.value(output, side | {related: 1})
                    if low != high:
                        states.append(tuple(side.items()))
                        senses.append("positive_unate" if high else "negative_unate")
                if not states:
                    continue
                if len(set(senses)) == 1:
                    found.append(Arc(related, output, senses[0], tuple(states)))
                else:
                    found.append(Arc(related, output, "non_unate", tuple(states), tuple(senses)))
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
