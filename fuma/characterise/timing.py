import itertools
import re
from dataclasses import dataclass, field

from fuma.characterise.spice import OPTIONS, REFERENCE_OPTIONS, SimulationError, model_lines, pwl, records, run

# the kit's table grids: input slew in ns and output load in pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEW_LOWER, SLEW_UPPER, MIDDLE = 0.2, 0.8, 0.5
# a quick edge and a light load, for pin capacitance
QUICK_SLEW, LIGHT_LOAD = 0.05, 0.001
START = 0.1
# settling time after the input edge: a floor and a share for each pF of load
TAIL_NS, TAIL_NS_PER_PF = 1.0, 60.0
# output points of a run, and the longest time step as a share of the run
PRINT_STEPS = 200
BASE_FIELDS = 4
OUTPUT_FIELDS = 4


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Settings:
    """Solver options, and the least number of time steps a run takes (its longest step is the run over this)."""
    options: str = OPTIONS
    steps: int = 20


CI = Settings()
REFERENCE = Settings(REFERENCE_OPTIONS, 1000)


def ramp(slew):
    """Rail-to-rail time of a straight ramp whose 20 to 80 % time is slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def run_length(slew, load):
    return START + ramp(slew) + TAIL_NS + TAIL_NS_PER_PF * load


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


@dataclass(frozen=True)
class PinState:
    """A side state of the related pin, with the outputs that toggle in it and each one's level after a rising
    input."""
    side: tuple
    toggles: tuple

    def level(self, output, input_edge):
        return dict(self.toggles)[output] if input_edge else 1 - dict(self.toggles)[output]


def pin_states(cell, related):
    """Every side state of the related pin in which at least one output toggles, in the order of Cell.arcs."""
    others = [pin for pin in cell.inputs if pin != related]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        toggles = tuple((output, cell.value(output, side | {related: 1})) for output in cell.outputs
                        if cell.value(output, side | {related: 0}) != cell.value(output, side | {related: 1}))
        if toggles:
            found.append(PinState(tuple(side.items()), toggles))
    return found


def state_index(states, arc):
    """The pin state of each side state of the arc."""
    found = []
    for side in arc.states:
        match = [k for k, state in enumerate(states) if state.side == side]
        if not match:
            raise TableError(f"{arc.related} to {arc.pin}: side state {side} is no state of input {arc.related} "
                             f"in which an output toggles")
        found.append(match[0])
    return found


def run_key(state, input_edge, i, j):
    return f"t.{state}.{input_edge}.{i}.{j}"


def cap_key(state, input_edge):
    return f"c.{state}.{input_edge}"


def pin_deck(cell, related, corner, netlist, runs, slews=SLEWS, loads=None, settings=CI):
    """One deck for the given runs of the related pin, each (state, input edge, slew index, load index) or
    (state, input edge) for a capacitance run. Every output takes the run's load, and every output that toggles
    is measured; {key: fields} tells how many numbers each run prints."""
    loads = loads or drive_loads(cell.drive)
    check_grid(slews, loads, cell.drive)
    if related not in cell.inputs:
        raise TableError(f"{cell.name}: {related} is no input")
    states = pin_states(cell, related)
    vdd = corner.vdd
    ports = {"VDD": "vdd", "VSS": "0"} | {pin: node(pin) for pin in cell.inputs + cell.outputs}
    lines = [f"* input {related} of {cell.name} at {corner.name}", *model_lines(corner),
             f".include {netlist}", f"xdut {' '.join(ports[port] for port in cell.ports)} {cell.name}", f"vvdd vdd 0 {vdd:g}"]
    lines += [f"v_{pin.lower()} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    # each load behind a source of its own, whose charge is taken from the supply's with the same time steps
    for pin in cell.outputs:
        lines += [f"vload_{pin.lower()} {node(pin)} {node(pin)}_load 0", f"cload_{pin.lower()} {node(pin)}_load 0 1f"]
    lines += [f".option noinit {settings.options}", ".control"]
    fields = {}
    for run_spec in runs:
        state, input_edge, *point = run_spec
        if not 0 <= state < len(states):
            raise TableError(f"{cell.name}: input {related} has no side state {state}")
        if input_edge not in (0, 1):
            raise TableError(f"{cell.name}: input edge {input_edge!r} is neither 1 (rising) nor 0 (falling)")
        if point:
            key, slew, load = run_key(state, input_edge, *point), slews[point[0]], loads[point[1]]
        else:
            key, slew, load = cap_key(state, input_edge), QUICK_SLEW, LIGHT_LOAD
        start, length, end = START, ramp(slew), run_length(slew, load)
        low, high = (0, vdd) if input_edge else (vdd, 0)
        sources = {related: [(0, low), (start, low), (start + length, high), (end, high)]}
        for pin, level in states[state].side:
            sources[pin] = [(0, vdd * level), (end, vdd * level)]
        lines.extend(f"alter @v_{pin.lower()}[pwl] = [ {pwl([(t * 1e-9, v) for t, v in points])} ]" for pin, points in sources.items())
        lines.extend(f"alter cload_{pin.lower()} = {load * 1e-12:.6g}" for pin in cell.outputs)
        steps = settings.steps
        lines.append(f"tran {end / max(PRINT_STEPS, steps) * 1e-9:.6g} {end * 1e-9:.6g} 0 {end / steps * 1e-9:.6g}")
        lines.append(f"meas tran tin when v({node(related)})={MIDDLE * vdd:.6g} {'rise' if input_edge else 'fall'}=1")
        lines.append(f"meas tran ileak find i(vvdd) at={start / 2 * 1e-9:.6g}")
        lines.append(f"meas tran qdd integ i(vvdd) from=0 to={end * 1e-9:.6g}")
        lines.append(f"meas tran qin integ i(v_{related.lower()}) from=0 to={end * 1e-9:.6g}")
        names = ["tin", "ileak", "qdd", "qin"]
        for output, _ in states[state].toggles:
            cross = "rise" if states[state].level(output, input_edge) else "fall"
            for name, share in (("tout", MIDDLE), ("tlow", SLEW_LOWER), ("thigh", SLEW_UPPER)):
                lines.append(f"meas tran {name}_{output.lower()} when v({node(output)})={share * vdd:.6g} {cross}=1")
                names.append(f"{name}_{output.lower()}")
            lines.append(f"meas tran qload_{output.lower()} integ i(vload_{output.lower()}) from=0 to={end * 1e-9:.6g}")
            names.append(f"qload_{output.lower()}")
        lines.append(f'echo "R {key} {" ".join(f"$&{name}" for name in names)}"')
        lines.append("destroy all")
        fields[key] = len(names)
    lines += ["rusage totiter", "quit", ".endc", ".end", ""]
    return "\n".join(lines), fields


def pick_slowest(options):
    """The side state with the largest delay; ties go to the first."""
    if not options:
        raise TableError("no side state to pick from")
    best = options[0]
    for option in options[1:]:
        if option[0] > best[0]:
            best = option
    return best


def measured(states, state, input_edge, output, values, load, length, vdd):
    """Delay, slew and internal energy of one output in one run. The energy is the supply's beyond leakage, less
    what the rising outputs' loads took, shared evenly among the outputs that toggle, so that a power tool which
    adds the outputs' internal power counts an event once."""
    tin, ileak, qdd, _ = values[:BASE_FIELDS]
    names = [name for name, _ in states[state].toggles]
    at = BASE_FIELDS + OUTPUT_FIELDS * names.index(output)
    tout, tlow, thigh, _ = values[at:at + OUTPUT_FIELDS]
    supplied = -vdd * (qdd - ileak * length * 1e-9)
    charged = sum(values[BASE_FIELDS + OUTPUT_FIELDS * k + 3] for k, name in enumerate(names) if states[state].level(name, input_edge))
    return tout - tin, abs(thigh - tlow), (supplied - vdd * charged) / len(names)


def arc_tables(cell, arc, corner, results, slews=SLEWS, loads=None):
    """Delay, slew and internal energy tables of each side state that was run and of the slowest state at each
    point, and the related pin's capacitance over every state of the pin; the loads default to the axis of the
    cell's drive."""
    loads = loads or drive_loads(cell.drive)
    states = pin_states(cell, arc.related)
    index = state_index(states, arc)
    found = ArcTables(arc, by_state=[StateTables() for _ in arc.states], loads=tuple(loads))
    for output_edge in (1, 0):
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                options = []
                for s, k in enumerate(index):
                    key = run_key(k, arc.input_edge(output_edge, s), i, j)
                    if key not in results:
                        raise TableError(f"{arc.related} to {arc.pin}: no result {key} for side state {s}")
                    delay, transition, energy = measured(states, k, arc.input_edge(output_edge, s), arc.pin, results[key],
                                                         load, run_length(slew, load), corner.vdd)
                    if delay <= 0:
                        raise SimulationError(f"{arc.related} to {arc.pin}: delay {delay * 1e3:.3g} ps is not positive "
                                              f"at slew {slew}, load {load}, side state {s}")
                    options.append((delay, transition, energy, s))
                    own = found.by_state[s]
                    own.delay[output_edge, i, j], own.slew[output_edge, i, j], own.energy[output_edge, i, j] = options[-1][:3]
                slowest = pick_slowest(options)
                found.delay[output_edge, i, j], found.slew[output_edge, i, j], found.energy[output_edge, i, j] = slowest[:3]
                found.states[output_edge, i, j] = slowest[3]
    found.capacitance = capacitance(states, results, corner.vdd, arc.related)
    return found


def capacitance(states, results, vdd, related):
    """{input edge: charge over swing}, the mean over every state of the pin."""
    found = {}
    for input_edge in (1, 0):
        charges = []
        for k in range(len(states)):
            key = cap_key(k, input_edge)
            if key not in results:
                raise TableError(f"input {related}: no result {key} for a side state")
            charges.append(abs(results[key][BASE_FIELDS - 1]) / vdd)
        found[input_edge] = sum(charges) / len(charges)
    return found


@dataclass(frozen=True)
class Cost:
    transients: int = 0
    iterations: int = 0

    def __add__(self, other):
        return Cost(self.transients + other.transients, self.iterations + other.iterations)


def characterise_pin(cell, related, corner, netlist, folder, slews=SLEWS, loads=None, settings=CI):
    """{(related, output): ArcTables} of every arc from the related pin, and the transients and Newton iterations
    that it took."""
    loads = loads or drive_loads(cell.drive)
    states = pin_states(cell, related)
    runs = [(k, input_edge, i, j) for k in range(len(states)) for input_edge in (1, 0)
            for i in range(len(slews)) for j in range(len(loads))]
    runs += [(k, input_edge) for k in range(len(states)) for input_edge in (1, 0)]
    deck, fields = pin_deck(cell, related, corner, netlist, runs, slews, loads, settings)
    results, iterations = simulate(deck, fields, folder, related.lower())
    tables = {(arc.related, arc.pin): arc_tables(cell, arc, corner, results, slews, loads)
              for arc in cell.arcs() if arc.related == related}
    return tables, Cost(len(fields), iterations)


def simulate(deck, fields, folder, name):
    """Times in ns and charges in C, by key, and the Newton iterations that ngspice took, the run's cost apart
    from the machine's speed."""
    text = run(deck, folder, name)
    found = records(text, list(fields), fields)
    iterations = re.findall(r"^Total iterations = (\d+)\s*$", text, re.M)
    if len(iterations) != 1:
        raise SimulationError(f"ngspice printed {len(iterations)} counts of iterations for {name}, not one")
    converted = {}
    for key, values in found.items():
        outputs = [value * 1e9 if (k - BASE_FIELDS) % OUTPUT_FIELDS < 3 else value
                   for k, value in enumerate(values) if k >= BASE_FIELDS]
        converted[key] = [values[0] * 1e9, *values[1:BASE_FIELDS], *outputs]
    return converted, int(iterations[0])
