import hdl21 as h

from .inverter import Sizing, add_inverter, nmos, pmos, ports


@h.paramclass
class MajoritySizing:
    gate = h.Param(dtype=Sizing, desc="majority-not gate", default_factory=Sizing)
    output = h.Param(dtype=Sizing, desc="output inverter", default_factory=Sizing)


def add_mirror(cell, y, sizing):
    for name in ("n1", "n2", "p1", "p2"):
        cell.add(h.Signal(), name=name)

    # pull-down
    cell.na1 = nmos(sizing.wn)(d=y, g=cell.A, s=cell.n1, b=cell.VSS)
    cell.nb1 = nmos(sizing.wn)(d=cell.n1, g=cell.B, s=cell.VSS, b=cell.VSS)
    cell.nc = nmos(sizing.wn)(d=y, g=cell.C, s=cell.n2, b=cell.VSS)
    cell.na2 = nmos(sizing.wn)(d=cell.n2, g=cell.A, s=cell.VSS, b=cell.VSS)
    cell.nb2 = nmos(sizing.wn)(d=cell.n2, g=cell.B, s=cell.VSS, b=cell.VSS)

    # pull-up
    cell.pa1 = pmos(sizing.wp)(d=y, g=cell.A, s=cell.p1, b=cell.VDD)
    cell.pb1 = pmos(sizing.wp)(d=cell.p1, g=cell.B, s=cell.VDD, b=cell.VDD)
    cell.pc = pmos(sizing.wp)(d=y, g=cell.C, s=cell.p2, b=cell.VDD)
    cell.pa2 = pmos(sizing.wp)(d=cell.p2, g=cell.A, s=cell.VDD, b=cell.VDD)
    cell.pb2 = pmos(sizing.wp)(d=cell.p2, g=cell.B, s=cell.VDD, b=cell.VDD)


@h.generator
def Minority(params: Sizing) -> h.Module:
    cell = h.Module()
    ports(cell, ["A", "B", "C", "Y", "VDD", "VSS"])
    add_mirror(cell, cell.Y, params)
    return cell


@h.generator
def Majority(params: MajoritySizing) -> h.Module:
    cell = h.Module()
    ports(cell, ["A", "B", "C", "Y", "VDD", "VSS"])
    cell.yn = h.Signal()
    add_mirror(cell, cell.yn, params.gate)
    add_inverter(cell, cell.yn, cell.Y, params.output)
    return cell
