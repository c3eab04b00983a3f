from fuma.characterise.spice import OPTIONS, model_lines, records, run

FIELDS = 1


def leakage_deck(cell, corner, netlist):
    """One instance for each input vector, each on its own supply, in one operating point."""
    lines = [f"* leakage of {cell.name} at {corner.name}", *model_lines(corner), f".include {netlist}"]
    keys = []
    for index, vector in enumerate(cell.vectors()):
        supply = f"vdd{index}"
        ports = {"VDD": supply, "VSS": "0"} | {pin: supply if vector[pin] else "0" for pin in cell.inputs}
        ports |= {pin: f"out{index}_{pin.lower()}" for pin in cell.outputs}
        lines += [f"x{index} {' '.join(ports[port] for port in cell.ports)} {cell.name}", f"vsupply{index} {supply} 0 {corner.vdd:g}"]
        keys.append(f"l.{index}")
    lines += [f".option noinit {OPTIONS}", ".control", "op"]
    for index in range(len(keys)):
        lines += [f"let leak{index} = i(vsupply{index})", f'echo "R l.{index} $&leak{index}"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), keys


def characterise_leakage(cell, corner, netlist, folder):
    """{vector as a tuple of (pin, level): watts} for every input vector."""
    deck, keys = leakage_deck(cell, corner, netlist)
    found = records(run(deck, folder, "leakage"), keys, FIELDS)
    return {tuple(sorted(vector.items())): abs(found[f"l.{index}"][0]) * corner.vdd
            for index, vector in enumerate(cell.vectors())}
