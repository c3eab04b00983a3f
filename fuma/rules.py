from dataclasses import dataclass

JSON = "sg13g2_tech_default.json"
MAXIMAL = "sg13g2_maximal.drc"


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    deck: str
    key: str = ""

    @property
    def deck_key(self):
        if self.key:
            return self.key
        return self.name.replace(".", "_") if self.deck == JSON else self.name


RULES = {rule.name: rule for rule in [
    Rule("grid", 0.005, JSON),

    # wells
    Rule("NW.c", 0.31, JSON),
    Rule("NW.d", 0.31, JSON),
    Rule("NW.e", 0.24, JSON),
    Rule("NW.f", 0.24, JSON),

    # diffusion
    Rule("Act.a", 0.15, JSON),
    Rule("Act.b", 0.21, JSON),
    Rule("Act.c", 0.23, JSON),

    # poly
    Rule("Gat.a", 0.13, JSON),
    Rule("Gat.b", 0.18, JSON),
    Rule("Gat.c", 0.18, JSON),
    Rule("Gat.d", 0.07, JSON),

    # implant
    Rule("pSD.a", 0.31, JSON),
    Rule("pSD.b", 0.31, JSON),
    Rule("pSD.c", 0.18, JSON),
    Rule("pSD.c1", 0.03, JSON),
    Rule("pSD.d", 0.18, JSON),
    Rule("pSD.d1", 0.03, JSON),
    Rule("pSD.i", 0.30, JSON),
    Rule("pSD.j", 0.30, JSON),

    # contact
    Rule("Cnt.a", 0.16, JSON),
    Rule("Cnt.b", 0.18, JSON),
    Rule("Cnt.c", 0.07, JSON),
    Rule("Cnt.c.digibnd", 0.05, JSON, "Cnt_c_digibnd"),
    Rule("Cnt.d", 0.07, JSON),
    Rule("Cnt.e", 0.14, JSON),
    Rule("Cnt.f", 0.11, JSON),
    Rule("Cnt.g2", 0.09, JSON),

    # metal1
    Rule("M1.a", 0.16, JSON),
    Rule("M1.b", 0.18, JSON),
    Rule("M1.c1", 0.05, JSON),
    Rule("M1.d", 0.09, JSON),
    Rule("M1.e", 0.22, JSON),

    # via1 and metal2
    Rule("V1.a", 0.19, JSON),
    Rule("V1.b", 0.22, JSON),
    Rule("V1.c", 0.01, JSON),
    Rule("V1.c1", 0.05, JSON),
    Rule("M2.a", 0.20, JSON, "Mn_a"),
    Rule("M2.b", 0.21, JSON, "Mn_b"),
    Rule("M2.c", 0.005, JSON, "Mn_c"),
    Rule("M2.c1", 0.05, MAXIMAL),
    Rule("M2.d", 0.144, JSON, "Mn_d"),

    # latch-up
    Rule("LU.d", 6.0, MAXIMAL),
    Rule("LU.d1", 6.0, MAXIMAL),
]}


def rule(name):
    return RULES[name].value
