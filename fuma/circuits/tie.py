import hdl21 as h
from hdl21.prefix import µ

from .inverter import nmos, pmos, ports


@h.paramclass
class TieSizing:
    wn = h.Param(dtype=h.Prefixed, desc="NMOS width", default=0.74 * µ)
    wp = h.Param(dtype=h.Prefixed, desc="PMOS width", default=1.12 * µ)


@h.generator
def Tie(params: TieSizing) -> h.Module:
    # the diode-connected pair pulls LO down and HI up from any start, and the cross-coupled pair then
    # holds each output on its rail through a channel
    cell = h.Module()
    ports(cell, ["HI", "LO", "VDD", "VSS"])

    # keepers
    cell.nk = nmos(params.wn)(d=cell.LO, g=cell.LO, s=cell.VSS, b=cell.VSS)
    cell.pk = pmos(params.wp)(d=cell.HI, g=cell.HI, s=cell.VDD, b=cell.VDD)

    # drivers
    cell.nd = nmos(params.wn)(d=cell.LO, g=cell.HI, s=cell.VSS, b=cell.VSS)
    cell.pd = pmos(params.wp)(d=cell.HI, g=cell.LO, s=cell.VDD, b=cell.VDD)
    return cell
