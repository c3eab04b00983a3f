import hdl21 as h

from .inverter import Sizing, add_inverter, nmos, pmos, ports


@h.paramclass
class AdderSizing:
    carry = h.Param(dtype=Sizing, desc="carry stage, the majority-not gate", default_factory=Sizing)
    sum = h.Param(dtype=Sizing, desc="sum stage", default_factory=Sizing)
    output = h.Param(dtype=Sizing, desc="both output inverters", default_factory=Sizing)


def add_stage(cell, kind, width, output, series, parallel, inner):
    """A mirror stage in one network: series from the output to the rail through the series inputs, and the
    inner gate from the output to a node from which the parallel inputs reach the rail."""
    device, rail = (nmos, cell.VSS) if kind == "n" else (pmos, cell.VDD)
    nodes = [output] + [cell.add(h.Signal(), name=f"{kind}s{output.name}{k}") for k in range(len(series) - 1)] + [rail]
    for k, gate in enumerate(series):
        cell.add(device(width)(d=nodes[k], g=gate, s=nodes[k + 1], b=rail), name=f"{kind}{output.name}s{k}")
    shared = cell.add(h.Signal(), name=f"{kind}p{output.name}")
    cell.add(device(width)(d=output, g=inner, s=shared, b=rail), name=f"{kind}{output.name}i")
    for k, gate in enumerate(parallel):
        cell.add(device(width)(d=shared, g=gate, s=rail, b=rail), name=f"{kind}{output.name}p{k}")


@h.generator
def FullAdder(params: AdderSizing) -> h.Module:
    # the carry stage gives cob = !(AB + CI(A + B)), the sum stage sb = !(ABC + cob(A + B + CI)), and the two
    # inverters restore CO and S
    cell = h.Module()
    ports(cell, ["A", "B", "CI", "S", "CO", "VDD", "VSS"])
    cell.cob = h.Signal()
    cell.sb = h.Signal()
    for kind, sizing in (("n", params.carry.wn), ("p", params.carry.wp)):
        add_stage(cell, kind, sizing, cell.cob, [cell.A, cell.B], [cell.A, cell.B], cell.CI)
    for kind, sizing in (("n", params.sum.wn), ("p", params.sum.wp)):
        add_stage(cell, kind, sizing, cell.sb, [cell.A, cell.B, cell.CI], [cell.A, cell.B, cell.CI], cell.cob)
    cell.nco = nmos(params.output.wn)(d=cell.CO, g=cell.cob, s=cell.VSS, b=cell.VSS)
    cell.pco = pmos(params.output.wp)(d=cell.CO, g=cell.cob, s=cell.VDD, b=cell.VDD)
    cell.ns = nmos(params.output.wn)(d=cell.S, g=cell.sb, s=cell.VSS, b=cell.VSS)
    cell.ps = pmos(params.output.wp)(d=cell.S, g=cell.sb, s=cell.VDD, b=cell.VDD)
    return cell
