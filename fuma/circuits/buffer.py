import hdl21 as h
from hdl21.prefix import µ

from .inverter import Sizing, nmos, pmos, ports


@h.paramclass
class BufferSizing:
    input = h.Param(dtype=Sizing, desc="first stage", default_factory=Sizing)
    output = h.Param(dtype=Sizing, desc="output stage", default_factory=lambda: Sizing(wn=1.48 * µ, wp=2.24 * µ))


@h.generator
def Buffer(params: BufferSizing) -> h.Module:
    cell = h.Module()
    ports(cell, ["A", "X", "VDD", "VSS"])
    cell.add(h.Signal(), name="mid")

    # first stage
    cell.n0 = nmos(params.input.wn)(d=cell.mid, g=cell.A, s=cell.VSS, b=cell.VSS)
    cell.p0 = pmos(params.input.wp)(d=cell.mid, g=cell.A, s=cell.VDD, b=cell.VDD)

    # output stage, folded by the layout generator
    cell.n1 = nmos(params.output.wn)(d=cell.X, g=cell.mid, s=cell.VSS, b=cell.VSS)
    cell.p1 = pmos(params.output.wp)(d=cell.X, g=cell.mid, s=cell.VDD, b=cell.VDD)
    return cell
