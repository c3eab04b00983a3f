import hdl21 as h
from hdl21.prefix import µ
from hdl21.primitives import MosFamily, MosType

LENGTH = 0.13 * µ


@h.paramclass
class Sizing:
    wn = h.Param(dtype=h.Prefixed, desc="NMOS width", default=0.74 * µ)
    wp = h.Param(dtype=h.Prefixed, desc="PMOS width", default=1.12 * µ)


def nmos(width):
    return h.Mos(tp=MosType.NMOS, family=MosFamily.CORE, w=width, l=LENGTH)


def pmos(width):
    return h.Mos(tp=MosType.PMOS, family=MosFamily.CORE, w=width, l=LENGTH)


def ports(cell, names):
    for name in names:
        cell.add(h.Port(), name=name)


def add_inverter(cell, a, y, sizing):
    cell.ni = nmos(sizing.wn)(d=y, g=a, s=cell.VSS, b=cell.VSS)
    cell.pi = pmos(sizing.wp)(d=y, g=a, s=cell.VDD, b=cell.VDD)


@h.generator
def Inverter(params: Sizing) -> h.Module:
    cell = h.Module()
    ports(cell, ["A", "Y", "VDD", "VSS"])
    add_inverter(cell, cell.A, cell.Y, params)
    return cell
