import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "": 1.0}
RAILS = {"n": "VSS", "p": "VDD"}
CANDIDATE_LIMIT = 4000
EXHAUSTIVE_COLUMNS = 8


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
    """Split each device wider than its finger limit ({"n": um, "p": um}) into equal fingers on the grid."""
    grid = 5
    devices = []
    for device in netlist.devices:
        width = round(device.width * 1000)
        limit = round(limits[device.kind] * 1000)
        count = -(-width // limit)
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


def orderings(netlist, limit=CANDIDATE_LIMIT):
    """Gate orders with device orientations, fewest diffusion breaks first found, at most limit of them."""
    if limit < 1:
        raise OrderingError(f"the candidate limit must be 1 or more, not {limit}")
    pair_devices(netlist)
    nmos = sorted(netlist.of_kind("n"), key=lambda device: device.name)
    pmos = sorted(netlist.of_kind("p"), key=lambda device: device.name)
    total = len(nmos)
    found = []
    best = [total + 1]

    def sides(device):
        ends = [(device.source, device.drain)]
        if device.drain != device.source:
            ends.append((device.drain, device.source))
        return ends

    # small cells are searched in full, larger ones up to the limit of complete candidates
    bounded = total > EXHAUSTIVE_COLUMNS

    def extend(sequence, used_n, used_p, right_n, right_p, breaks):
        if bounded and len(found) >= limit:
            return
        if len(sequence) == total:
            if breaks < best[0]:
                best[0] = breaks
                found.clear()
            if breaks == best[0] and len(found) < limit:
                found.append((breaks, tuple(sequence)))
            return
        options = []
        for n in nmos:
            if n.name in used_n:
                continue
            for p in pmos:
                if p.name in used_p or p.gate != n.gate:
                    continue
                for left_n, out_n in sides(n):
                    for left_p, out_p in sides(p):
                        broken = sequence and (left_n != right_n or left_p != right_p)
                        options.append((bool(broken), n, p, left_n, out_n, left_p, out_p))
        options.sort(key=lambda option: option[0])
        for broken, n, p, left_n, out_n, left_p, out_p in options:
            cost = breaks + broken
            if cost > best[0]:
                continue
            sequence.append((n, p, left_n, out_n, left_p, out_p))
            extend(sequence, used_n | {n.name}, used_p | {p.name}, out_n, out_p, cost)
            sequence.pop()

    extend([], frozenset(), frozenset(), None, None, 0)
    least = min(breaks for breaks, _ in found)
    return [sequence for breaks, sequence in found if breaks == least]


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
