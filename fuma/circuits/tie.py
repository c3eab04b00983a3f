import hdl21 as h
from hdl21.prefix import µ

from .inverter import nmos, pmos, ports


@h.paramclass
class TieSizing:
    wn = h.Param(dtype=h.Prefixed, desc="NMOS width", default=0.74 * µ)
    wp = h.Param(dtype=h.Prefixed, desc="PMOS width", default=1.12 * µ)


@h.generator
def Tie(params: TieSizing) -> h.Module:
    # the diode-connected NMOS holds x low, so y rises, LO falls and HI rises; pb and nc stay off
    cell = h.Module()
    ports(cell, ["HI", "LO", "VDD", "VSS"])
    cell.add(h.Signal(), name="x")
    cell.add(h.Signal(), name="y")

    # bias
    cell.na = nmos(params.wn)(d=cell.x, g=cell.x, s=cell.VSS, b=cell.VSS)
    cell.pa = pmos(params.wp)(d=cell.y, g=cell.x, s=cell.VDD, b=cell.VDD)

    # outputs
    cell.nb = nmos(params.wn)(d=cell.LO, g=cell.y, s=cell.VSS, b=cell.VSS)
    cell.pb = pmos(params.wp)(d=cell.y, g=cell.y, s=cell.VDD, b=cell.VDD)
    cell.nc = nmos(params.wn)(d=cell.x, g=cell.LO, s=cell.VSS, b=cell.VSS)
    cell.pc = pmos(params.wp)(d=cell.HI, g=cell.LO, s=cell.VDD, b=cell.VDD)
    return cell
