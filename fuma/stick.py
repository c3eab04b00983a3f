import random
import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "": 1.0}
RAILS = {"n": "VSS", "p": "VDD"}
CANDIDATE_LIMIT = 4000
# search passes, each with its own order among equal choices, and the partial orders kept at each depth
PASSES = 16
BEAM_WIDTH = 400
# partial orders visited at one break count before the search allows one more break
VISIT_LIMIT = 40000


class OrderingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list

    def of_kind(self, kind):
        return [device for device in self.devices if device.kind == kind]


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Zµ]*)", text.strip())
    if not match:
        raise OrderingError(f"cannot read the value {text!r}")
    number, unit = match.groups()
    prefix = unit[:1].lower() if unit[:3].lower() != "meg" else ""
    if prefix not in SCALE:
        raise OrderingError(f"cannot read the unit of {text!r}")
    return float(number) * SCALE[prefix]


def read_netlist(path, cell=None):
    """The first (or the named) subcircuit of a SPICE file, with its MOS devices in um."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    found, ports, devices = None, [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and found is None and (cell is None or words[1] == cell):
            found, ports = words[1], [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends" and found:
            break
        elif found and keyword[0] in "xm":
            devices.append(_device(words))
        elif found and not keyword.startswith("."):
            raise OrderingError(f"{path}: the line {line!r} is no MOS device")
    if found is None:
        raise OrderingError(f"{path}: no subcircuit {cell or ''}".strip())
    return Netlist(found, ports, devices)


def fold(netlist, limits):
    """Split each device wider than its finger limit ({"n": um, "p": um}) into equal fingers on the grid.

    Where a gate net drives one NMOS and one PMOS, both take the larger finger count, so that the fingers still
    pair up in columns."""
    grid = 5

    def needed(device):
        return -(-round(device.width * 1000) // round(limits[device.kind] * 1000))

    by_gate = {}
    for device in netlist.devices:
        by_gate.setdefault(device.gate, []).append(device)
    counts = {}
    for devices in by_gate.values():
        kinds = sorted(device.kind for device in devices)
        shared = max(needed(device) for device in devices) if kinds == ["n", "p"] else None
        for device in devices:
            counts[device.name] = shared or needed(device)
    devices = []
    for device in netlist.devices:
        width = round(device.width * 1000)
        count = counts[device.name]
        if count <= 1:
            devices.append(device)
            continue
        base, extra = divmod(width // grid, count)
        if width % grid:
            raise OrderingError(f"{netlist.cell}: {device.name} is {device.width} um wide, off the 5 nm grid")
        for index in range(count):
            finger = (base + (index < extra)) * grid / 1000
            devices.append(Device(f"{device.name}_f{index}", device.kind, device.drain, device.gate, device.source,
                                  device.bulk, finger, device.length))
    return Netlist(netlist.cell, netlist.ports, devices)


def _device(words):
    name, drain, gate, source, bulk, model = words[:6]
    params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    params = {key.lower(): value.strip("'\"") for key, value in params.items()}
    if "nmos" in model:
        kind = "n"
    elif "pmos" in model:
        kind = "p"
    else:
        raise OrderingError(f"device {name} has the model {model}, which is no MOS of the kit")
    if "w" not in params or "l" not in params:
        raise OrderingError(f"device {name} has no w or l")
    count = int(float(params.get("ng", "1"))) * int(float(params.get("m", "1")))
    if count != 1:
        raise OrderingError(f"device {name} has ng or m of {count}; fingers are drawn as devices of their own")
    try:
        width, length = parse_value(params["w"]), parse_value(params["l"])
    except OrderingError as error:
        raise OrderingError(f"device {name}: {error}") from None
    return Device(name, kind, drain, gate, source, bulk, round(width * 1e6, 4), round(length * 1e6, 4))


@dataclass
class Column:
    kind: str
    gate: str = ""
    n: str = ""
    p: str = ""
    devices: tuple = ()


@dataclass
class Stick:
    cell: str
    columns: list
    breaks: int
    order: tuple = field(default_factory=tuple)

    def gate_columns(self):
        return [index for index, column in enumerate(self.columns) if column.kind == "gate"]


def pair_devices(netlist):
    """Check that each gate net drives as many NMOS as PMOS devices."""
    if not netlist.devices:
        raise OrderingError(f"{netlist.cell} has no devices to order")
    count = {}
    for device in netlist.devices:
        count.setdefault(device.gate, {"n": 0, "p": 0})[device.kind] += 1
    for net, kinds in sorted(count.items()):
        if kinds["n"] != kinds["p"]:
            raise OrderingError(
                f"{netlist.cell}: gate net {net} drives {kinds['n']} NMOS and {kinds['p']} PMOS devices; "
                "the ordering stacks one NMOS over one PMOS of the same gate in each column")
    for device in netlist.devices:
        if device.bulk != RAILS[device.kind]:
            raise OrderingError(f"{netlist.cell}: {device.name} has its bulk on {device.bulk}, not {RAILS[device.kind]}")


class Search:
    """The devices of a netlist and what the order searches ask of them."""

    def __init__(self, netlist):
        pair_devices(netlist)
        self.netlist = netlist
        self.nmos = sorted(netlist.of_kind("n"), key=lambda device: device.name)
        self.pmos = sorted(netlist.of_kind("p"), key=lambda device: device.name)
        self.total = len(self.nmos)
        self.known = {}

    @staticmethod
    def signature(device):
        return device.gate, frozenset((device.drain, device.source)), device.width

    def distinct(self, devices, used):
        """Unused devices, of those that only their names tell apart the first."""
        seen, chosen = set(), []
        for device in devices:
            if device.name in used or self.signature(device) in seen:
                continue
            seen.add(self.signature(device))
            chosen.append(device)
        return chosen

    @staticmethod
    def sides(device):
        ends = [(device.source, device.drain)]
        if device.drain != device.source:
            ends.append((device.drain, device.source))
        return ends

    @staticmethod
    def trails(devices, start):
        """Least number of trails that cover the diffusion graph of devices, the first from start if it continues."""
        degree, parent = {}, {}

        def root(node):
            while parent.setdefault(node, node) != node:
                node = parent[node]
            return node

        for device in devices:
            for node in (device.drain, device.source):
                degree[node] = degree.get(node, 0) + 1
            parent[root(device.drain)] = root(device.source)
        components = {}
        for node, count in degree.items():
            components.setdefault(root(node), []).append(count % 2)
        free = sum(max(1, sum(odd) // 2) for odd in components.values())
        if start not in degree:
            return free, free + 1
        own = components[root(start)]
        odd = sum(own)
        through_start = free - max(1, odd // 2) + (odd // 2 if degree[start] % 2 else odd // 2 + 1 if odd else 1)
        return free, through_start

    def least_breaks(self, used_n, used_p, right_n, right_p, started):
        needed = 0
        for half, used, right in (("n", used_n, right_n), ("p", used_p, right_p)):
            counts = self.half_trails(half, used, right)
            if counts is None:
                continue
            free, through_start = counts
            needed = max(needed, free - 1 if not started else min(through_start - 1, free))
        return needed

    def half_trails(self, half, used, right):
        key = (half, used, right)
        if key not in self.known:
            left = [device for device in (self.nmos if half == "n" else self.pmos) if device.name not in used]
            self.known[key] = self.trails(left, right) if left else None
        return self.known[key]

    def options(self, used_n, used_p, right_n, right_p, breaks, allowed, started):
        found = []
        for n in self.distinct(self.nmos, used_n):
            for p in self.distinct(self.pmos, used_p):
                if p.gate != n.gate:
                    continue
                for left_n, out_n in self.sides(n):
                    for left_p, out_p in self.sides(p):
                        broken = started and (left_n != right_n or left_p != right_p)
                        if breaks + broken <= allowed:
                            found.append((broken, n, p, left_n, out_n, left_p, out_p))
        return found


def orderings(netlist, limit=CANDIDATE_LIMIT):
    """Gate orders with device orientations that have the fewest diffusion breaks: at most limit of them from the
    depth-first passes, and the beam search's orders at the same break count that those passes did not find.

    The break count is deepened from its lower bound, partial orders that cannot finish within the count are
    remembered, and of devices that only their names tell apart the first unused one is taken."""
    if limit < 1:
        raise OrderingError(f"the candidate limit must be 1 or more, not {limit}")
    search = Search(netlist)
    total = search.total
    for allowed in range(search.least_breaks(frozenset(), frozenset(), None, None, False), total):
        found, dead, visits = [], set(), [0]

        def extend(sequence, used_n, used_p, right_n, right_p, breaks, quota):
            """Complete orders found below this partial one, at most quota of them."""
            if len(sequence) == total:
                found.append(tuple(sequence))
                return 1
            state = (used_n, used_p, right_n, right_p, breaks)
            if state in dead:
                return 0
            # a break count that finds nothing within the visit count gives way to the next one
            visits[0] += 1
            if visits[0] > VISIT_LIMIT and not found:
                return 0
            if breaks + search.least_breaks(used_n, used_p, right_n, right_p, bool(sequence)) > allowed:
                dead.add(state)
                return 0
            options = search.options(used_n, used_p, right_n, right_p, breaks, allowed, bool(sequence))
            # continuing strips first, then a gate of the previous column's net, whose pads a poly bar can join,
            # and among equals the order of this pass
            previous = sequence[-1][0].gate if sequence else None
            ranks = {id(option): shuffle.random() for option in options}
            options.sort(key=lambda option: (option[0], option[1].gate != previous, ranks[id(option)]))
            count = 0
            for broken, n, p, left_n, out_n, left_p, out_p in options:
                sequence.append((n, p, left_n, out_n, left_p, out_p))
                count += extend(sequence, used_n | {n.name}, used_p | {p.name}, out_n, out_p, breaks + broken, quota - count)
                sequence.pop()
                if count >= quota:
                    break
            if not count:
                dead.add(state)
            return count

        # each pass orders equal options by its own fixed seed, so the passes start in different places
        seen = set()
        for number in range(PASSES):
            shuffle = random.Random(number)
            before = len(found)
            extend([], frozenset(), frozenset(), None, None, 0, -(-limit // PASSES) if number else limit // PASSES or 1)
            dead.clear()
            found[before:] = [order for order in found[before:] if key_of(order) not in seen and not seen.add(key_of(order))]
        if found:
            return found[:limit] + beam(search, allowed, seen)
    raise OrderingError(f"{netlist.cell}: no order of its devices was found")


def beam(search, allowed, seen, width=BEAM_WIDTH):
    """Orders with the given break count that keep few nets open at every column boundary.

    A net is open between its first and last column, and each open net is a trunk that crosses the boundary,
    so the partial orders kept at each depth are those with the fewest open nets at their worst boundary."""
    touching = {}
    for device in search.nmos + search.pmos:
        for net in (device.gate, device.drain, device.source):
            if net not in RAILS.values():
                touching.setdefault(net, set()).add(device.name)
    states = [((), frozenset(), frozenset(), None, None, 0, 0, 0)]
    for depth in range(search.total):
        grown = {}
        for sequence, used_n, used_p, right_n, right_p, breaks, worst, spent in states:
            for broken, n, p, left_n, out_n, left_p, out_p in search.options(used_n, used_p, right_n, right_p, breaks,
                                                                               allowed, bool(sequence)):
                now_n, now_p = used_n | {n.name}, used_p | {p.name}
                total_breaks = breaks + broken
                if total_breaks + search.least_breaks(now_n, now_p, out_n, out_p, True) > allowed:
                    continue
                used = now_n | now_p
                opened = {net for net, devices in touching.items() if devices & used and devices - used}
                key = (now_n, now_p, out_n, out_p, frozenset(opened))
                score = (total_breaks, max(worst, len(opened)), spent + len(opened))
                entry = (sequence + ((n, p, left_n, out_n, left_p, out_p),), now_n, now_p, out_n, out_p, total_breaks,
                         score[1], score[2])
                if key not in grown or score < grown[key][0]:
                    grown[key] = (score, entry)
        ranked = sorted(grown.values(), key=lambda item: (item[0], key_of(item[1][0])))
        states = [entry for _, entry in ranked[:width]]
    return [state[0] for state in states if key_of(state[0]) not in seen]


def key_of(order):
    return tuple((n.name, p.name, left_n, left_p) for n, p, left_n, _, left_p, _ in order)


def to_stick(cell, sequence):
    columns, breaks = [], 0
    for index, (n, p, left_n, out_n, left_p, out_p) in enumerate(sequence):
        if index == 0:
            columns.append(Column("diff", n=left_n, p=left_p))
        else:
            previous = columns[-1]
            if previous.n != left_n or previous.p != left_p:
                breaks += 1
                columns.append(Column("gap"))
                columns.append(Column("diff", n=left_n, p=left_p))
        columns.append(Column("gate", gate=n.gate, devices=(n, p)))
        columns.append(Column("diff", n=out_n, p=out_p))
    order = tuple(n.gate for n, *_ in sequence)
    return Stick(cell, columns, breaks, order)


def sticks(netlist, limit=CANDIDATE_LIMIT):
    return [to_stick(netlist.cell, sequence) for sequence in orderings(netlist, limit)]


def with_taps(stick, positions):
    """A copy of stick with a tap column at each position: a gap becomes a tap, and a diffusion column on both
    rails is split in two with the tap between them."""
    for index in sorted(positions):
        if index not in tap_places(stick):
            raise OrderingError(f"{stick.cell}: column {index} can hold no tap column")
    columns = []
    for index, column in enumerate(stick.columns):
        if index not in positions:
            columns.append(column)
        elif column.kind == "gap":
            columns.append(Column("tap"))
        elif column.kind == "diff" and (column.n, column.p) == (RAILS["n"], RAILS["p"]):
            columns += [column, Column("tap"), Column("diff", n=column.n, p=column.p)]
        else:
            raise OrderingError(f"{stick.cell}: column {index} can hold no tap column")
    return Stick(stick.cell, columns, stick.breaks, stick.order)


def tap_places(stick):
    """Columns where a tap column can stand: the gaps and the diffusion columns on both rails, inner ones only."""
    last = len(stick.columns) - 1
    return [index for index, column in enumerate(stick.columns)
            if 0 < index < last and (column.kind == "gap" or
                                     column.kind == "diff" and (column.n, column.p) == (RAILS["n"], RAILS["p"]))]
