import hdl21 as h

from .inverter import ports


@h.paramclass
class FillSizing:
    sites = h.Param(dtype=int, desc="width in sites", default=1)


@h.generator
def Fill(params: FillSizing) -> h.Module:
    cell = h.Module()
    ports(cell, ["VDD", "VSS"])
    return cell
