from dataclasses import dataclass, field

from fuma.characterise.spice import OPTIONS, STEPS, SimulationError, model_lines, pwl, records, run

# the kit's table grids: input slew in ns and output load in pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEW_LOWER, SLEW_UPPER, MIDDLE = 0.2, 0.8, 0.5
# a quick edge and a light load, for pin capacitance
QUICK_SLEW, LIGHT_LOAD = 0.05, 0.001
START = 0.1
# settling time after the input edge: a floor and a share for each pF of load
TAIL_NS, TAIL_NS_PER_PF = 1.0, 60.0
FIELDS = 7


class TableError(ValueError):
    pass


def ramp(slew):
    """Rail-to-rail time of a straight ramp whose 20 to 80 % time is slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def drive_loads(drive):
    """The kit's load axis of a cell of the given drive: the X1 axis scaled by the drive, from the same least load."""
    if drive < 1:
        raise TableError(f"drive {drive} is below 1")
    return (LOADS[0], *(round(load * drive, 6) for load in LOADS[1:]))


def check_grid(slews, loads, drive=1):
    highest = drive_loads(drive)[-1]
    for name, axis, low, high in (("slew", slews, SLEWS[0], SLEWS[-1]), ("load", loads, LOADS[0], highest)):
        if not axis or list(axis) != sorted(set(axis)):
            raise TableError(f"the {name} axis must rise strictly: {axis}")
        if axis[0] < low - 1e-12 or axis[-1] > high + 1e-12:
            raise TableError(f"the {name} axis {axis[0]:g} to {axis[-1]:g} leaves the kit's range {low:g} to {high:g}")


@dataclass
class StateTables:
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)


@dataclass
class ArcTables:
    """The slowest side state at each point, the state it came from, and every state's own tables."""
    arc: object
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)
    by_state: list = field(default_factory=list)
    loads: tuple = LOADS


def node(pin):
    return f"n_{pin.lower()}"


def arc_deck(cell, arc, corner, netlist, slews=SLEWS, loads=None):
    """One deck for every grid point, side state and edge of one arc, and the related pin's capacitance; the
    loads default to the axis of the cell's drive."""
    loads = loads or drive_loads(cell.drive)
    check_grid(slews, loads, cell.drive)
    side = sorted(pin for pin in cell.inputs if pin != arc.related)
    for state in arc.states:
        if sorted(pin for pin, _ in state) != side:
            raise TableError(f"{cell.name}: side state {state} of {arc.related} to {arc.pin} "
                             f"does not set exactly {', '.join(side) or 'no pin'}")
    vdd = corner.vdd
    ports = {"VDD": "vdd", "VSS": "0"} | {pin: node(pin) for pin in cell.inputs + cell.outputs}
    lines = [f"* arc {arc.related} to {arc.pin} of {cell.name} at {corner.name}", *model_lines(corner),
             f".include {netlist}", f"xdut {' '.join(ports[port] for port in cell.ports)} {cell.name}", f"vvdd vdd 0 {vdd:g}"]
    lines += [f"v_{pin.lower()} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload_{pin.lower()} {node(pin)} 0 1f" for pin in cell.outputs]
    lines += [f".option noinit {OPTIONS}", ".control"]
    keys = []

    def one(key, side, input_edge, slew, load, output_edge):
        start, length = START, ramp(slew)
        end = start + length + TAIL_NS + TAIL_NS_PER_PF * load
        low, high = (0, vdd) if input_edge else (vdd, 0)
        sources = {arc.related: [(0, low), (start, low), (start + length, high), (end, high)]}
        for pin, level in side:
            sources[pin] = [(0, vdd * level), (end, vdd * level)]
        out = node(arc.pin)
        cross = "rise" if output_edge else "fall"
        lines.extend(f"alter @v_{pin.lower()}[pwl] = [ {pwl([(t * 1e-9, v) for t, v in points])} ]" for pin, points in sources.items())
        # only the arc's own output takes the table's load; another output keeps its light load, so that its
        # switching does not count as this arc's internal energy
        lines.append(f"alter cload_{arc.pin.lower()} = {load * 1e-12:.6g}")
        lines.append(f"tran {end / STEPS * 1e-9:.6g} {end * 1e-9:.6g} 0 {end / STEPS * 1e-9:.6g}")
        lines.append(f"meas tran tin when v({node(arc.related)})={MIDDLE * vdd:.6g} {'rise' if input_edge else 'fall'}=1")
        lines.append(f"meas tran tout when v({out})={MIDDLE * vdd:.6g} {cross}=1")
        lines.append(f"meas tran tlow when v({out})={SLEW_LOWER * vdd:.6g} {cross}=1")
        lines.append(f"meas tran thigh when v({out})={SLEW_UPPER * vdd:.6g} {cross}=1")
        lines.append(f"meas tran ileak find i(vvdd) at={start / 2 * 1e-9:.6g}")
        lines.append(f"meas tran qdd integ i(vvdd) from=0 to={end * 1e-9:.6g}")
        lines.append(f"meas tran qin integ i(v_{arc.related.lower()}) from=0 to={end * 1e-9:.6g}")
        lines.append(f'echo "R {key} $&tin $&tout $&tlow $&thigh $&ileak $&qdd $&qin"')
        lines.append("destroy all")
        keys.append(key)

    for s, side in enumerate(arc.states):
        for output_edge in (1, 0):
            input_edge = arc.input_edge(output_edge, s)
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    one(f"t.{s}.{output_edge}.{i}.{j}", side, input_edge, slew, load, output_edge)
            one(f"c.{s}.{output_edge}", side, input_edge, QUICK_SLEW, LIGHT_LOAD, output_edge)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), keys


def tables(arc, corner, results, slews=SLEWS, loads=LOADS):
    """Delay, slew and internal energy tables of each side state and of the slowest state at each point, and the
    related pin's capacitance."""
    vdd = corner.vdd
    expected = [f"t.{s}.{edge}.{i}.{j}" for s in range(len(arc.states)) for edge in (1, 0)
                for i in range(len(slews)) for j in range(len(loads))]
    expected += [f"c.{s}.{edge}" for s in range(len(arc.states)) for edge in (1, 0)]
    missing = [key for key in expected if key not in results]
    if missing:
        raise TableError(f"{arc.related} to {arc.pin}: no result {missing[0]} for a side state")
    found = ArcTables(arc, by_state=[StateTables() for _ in arc.states], loads=tuple(loads))
    caps = {0: [], 1: []}
    for output_edge in (1, 0):
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                options = []
                for s in range(len(arc.states)):
                    tin, tout, tlow, thigh, ileak, qdd, _ = results[f"t.{s}.{output_edge}.{i}.{j}"]
                    end = START + ramp(slew) + TAIL_NS + TAIL_NS_PER_PF * load
                    supplied = -vdd * (qdd - ileak * end * 1e-9)
                    internal = supplied - (load * 1e-12 * vdd ** 2 if output_edge else 0.0)
                    if tout - tin <= 0:
                        raise SimulationError(f"{arc.related} to {arc.pin}: delay {(tout - tin) * 1e3:.3g} ps is not positive "
                                              f"at slew {slew}, load {load}, side state {s}")
                    options.append((tout - tin, abs(thigh - tlow), internal, s))
                    own = found.by_state[s]
                    own.delay[output_edge, i, j], own.slew[output_edge, i, j], own.energy[output_edge, i, j] = options[-1][:3]
                slowest = pick_slowest(options)
                found.delay[output_edge, i, j] = slowest[0]
                found.slew[output_edge, i, j] = slowest[1]
                found.energy[output_edge, i, j] = slowest[2]
                found.states[output_edge, i, j] = slowest[3]
        for s in range(len(arc.states)):
            charge = results[f"c.{s}.{output_edge}"][6]
            caps[arc.input_edge(output_edge, s)].append(abs(charge) / vdd)
    found.capacitance = {edge: sum(values) / len(values) for edge, values in caps.items()}
    return found


def pick_slowest(options):
    """The side state with the largest delay; ties go to the first."""
    if not options:
        raise TableError("no side state to pick from")
    best = options[0]
    for option in options[1:]:
        if option[0] > best[0]:
            best = option
    return best


def characterise_arc(cell, arc, corner, netlist, folder, slews=SLEWS, loads=None):
    loads = loads or drive_loads(cell.drive)
    deck, keys = arc_deck(cell, arc, corner, netlist, slews, loads)
    name = f"{arc.related}_{arc.pin}".lower()
    text = run(deck, folder, name)
    seconds = records(text, keys, FIELDS)
    # times in ns, charges in C
    converted = {key: [value * 1e9 for value in values[:4]] + values[4:] for key, values in seconds.items()}
    return tables(arc, corner, converted, slews, loads)
