from dataclasses import dataclass, field

from fuma.rules import rule
from fuma.stick import RAILS
from fuma.template import COLUMN_PITCH, LANDING_REACH, TRACK_PITCH, Template

M1_LANES = (5, 6)
M2_LANES = (4, 5, 6)
ACCESS_TRACKS = (4, 5, 6, 7)
HIGH_ACCESS = 7
# a strap from one half reaches at least this track of the channel
HALF_STRAP_TRACK = {"n": 4, "p": 6}
# lane ends reach half a via and its endcap beyond the column, and Metal2 needs 0.21 um between ends
LANE_GAP_COLUMNS = 2


class RoutingError(ValueError):
    pass


@dataclass(frozen=True)
class Strap:
    column: int
    net: str
    reach: str


@dataclass(frozen=True)
class Join:
    half: str
    net: str
    first: int
    last: int


@dataclass(frozen=True)
class Lane:
    net: str
    layer: str
    track: int
    first: int
    last: int
    stops: tuple


@dataclass
class Routing:
    straps: list = field(default_factory=list)
    joins: list = field(default_factory=list)
    lanes: list = field(default_factory=list)
    rails: list = field(default_factory=list)
    contacted: dict = field(default_factory=dict)
    access: dict = field(default_factory=dict)

    def cost(self):
        tracks = {(lane.layer, lane.track) for lane in self.lanes}
        crossings = sum(lane.layer == "Metal2" for lane in self.lanes)
        return len(tracks), crossings


def template_of(stick):
    devices = [column.devices for column in stick.columns if column.kind == "gate" and column.devices]
    if not devices:
        return Template()
    return Template(max(n.width for n, _ in devices), max(p.width for _, p in devices))


def via_tracks(template, tracks):
    """Tracks where a via landing fits on a gate strap between the two pad contacts."""
    bottom = template.npad.bottom + rule("Cnt.d")
    top = template.ppad.top - rule("Cnt.d")
    return tuple(track for track in tracks
                 if track * TRACK_PITCH - LANDING_REACH >= bottom - 1e-6 and track * TRACK_PITCH + LANDING_REACH <= top + 1e-6)


def route(stick, pins=()):
    """Straps, in-half joins and channel lanes for a stick diagram."""
    columns = stick.columns
    routing = Routing()
    template = template_of(stick)
    metal1_lanes = tuple(track for track in M1_LANES if track in template.middle_channel())
    metal2_lanes = via_tracks(template, M2_LANES)
    terminals = {}
    for index, column in enumerate(columns):
        if column.kind == "gate":
            terminals.setdefault(column.gate, []).append((index, "g"))
        elif column.kind == "diff":
            for half in "np":
                net = getattr(column, half)
                if net == RAILS[half]:
                    routing.rails.append((index, half))
                    routing.contacted[(index, half)] = "rail"
                elif net in RAILS.values():
                    raise RoutingError(f"{stick.cell}: {net} on the {half} diffusion at column {index}")
                else:
                    terminals.setdefault(net, []).append((index, half))

    channel = {}
    local = {}
    for net, places in sorted(terminals.items()):
        halves = {half for _, half in places}
        if halves == {"n"} or halves == {"p"}:
            if len(places) == 1 and net not in pins:
                continue
            if net not in pins:
                local[net] = places
                continue
        channel[net] = places

    # joins inside one half, where nothing else leaves that half in between
    channel_columns = {index for places in channel.values() for index, half in places}
    for net, places in sorted(local.items()):
        half = places[0][1]
        first, last = min(index for index, _ in places), max(index for index, _ in places)
        between = [index for index in range(first + 1, last) if columns[index].kind == "diff"]
        blocked = [index for index in between
                   if getattr(columns[index], half) != net and index in channel_columns]
        # the join row sits at one height, so every device it passes must be as wide
        widths = {columns[index].devices["np".index(half)].width
                  for index in range(max(first - 1, 0), min(last + 2, len(columns)))
                  if columns[index].kind == "gate" and columns[index].devices}
        if blocked or len(widths) > 1:
            channel[net] = places
            continue
        routing.joins.append(Join(half, net, first, last))
        for index, _ in places:
            routing.contacted[(index, half)] = "join"
        for index in between:
            if (index, half) in routing.contacted and routing.contacted[(index, half)] == "rail":
                routing.contacted[(index, half)] = "rail_low"
    for join in routing.joins:
        for index in range(join.first + 1, join.last):
            if columns[index].kind == "diff" and getattr(columns[index], join.half) not in (join.net, RAILS[join.half]) \
                    and (index, join.half) in routing.contacted:
                raise RoutingError(f"{stick.cell}: the {join.net} join passes a contacted {getattr(columns[index], join.half)}")

    # straps into the channel
    strap_at = {}
    for net, places in sorted(channel.items()):
        by_column = {}
        for index, half in places:
            by_column.setdefault(index, set()).add(half)
        for index, halves in sorted(by_column.items()):
            reach = "g" if "g" in halves else "np" if halves == {"n", "p"} else next(iter(halves))
            if strap_at.get(index, net) != net:
                raise RoutingError(f"{stick.cell}: column {index} would carry straps of {strap_at[index]} and {net}")
            routing.straps.append(Strap(index, net, reach))
            strap_at[index] = net
            for half in "np":
                if half in halves:
                    routing.contacted[(index, half)] = "signal"

    # lanes: left-edge assignment, Metal1 where no other strap lies between
    spans = []
    for net, places in sorted(channel.items()):
        stops = sorted({index for index, _ in places})
        if len(stops) > 1:
            spans.append((stops[0], stops[-1], net, tuple(stops)))
    spans.sort()
    busy = {}
    for first, last, net, stops in spans:
        crossing = any(strap_at.get(index) not in (None, net) for index in range(first + 1, last))
        choices = ([("Metal1", track) for track in metal1_lanes] if not crossing else []) + \
                  [("Metal2", track) for track in metal2_lanes]
        for layer, track in choices:
            gap = LANE_GAP_COLUMNS if layer == "Metal2" else 1
            taken = busy.get((layer, track), [])
            if all(first - end >= gap or start - last >= gap for start, end in taken):
                busy.setdefault((layer, track), []).append((first, last))
                routing.lanes.append(Lane(net, layer, track, first, last, stops))
                break
        else:
            raise RoutingError(f"{stick.cell}: no lane left for {net} from column {first} to {last}")

    routing.access = pin_access(stick, routing, pins, (*via_tracks(template, ACCESS_TRACKS[:-1]), HIGH_ACCESS))
    return routing


def pin_access(stick, routing, pins, tracks=ACCESS_TRACKS):
    """For each pin, a (column, track) where a router via lands on the pin's Metal1 and its Metal2 can leave the cell.

    The via's Metal2 pad needs no cell Metal2 on its own track within a column, and a vertical Metal2 wire from
    it must reach the top or the bottom of the cell without passing a lane."""
    access = {}
    metal2 = [lane for lane in routing.lanes if lane.layer == "Metal2"]
    for net in pins:
        straps = {strap.column: strap for strap in routing.straps if strap.net == net}
        found = None
        for column in sorted(straps, key=lambda index: (abs(index - len(stick.columns) / 2), index)):
            for track in tracks:
                if track == HIGH_ACCESS and not reaches_high(routing, straps[column]):
                    continue
                if straps[column].reach == "n" and track != HALF_STRAP_TRACK["n"] or \
                        straps[column].reach == "p" and track != HALF_STRAP_TRACK["p"]:
                    continue
                crowded = any(lane.track == track and lane.first - 1 <= column <= lane.last + 1 for lane in metal2)
                above = any(lane.track > track and lane.first <= column <= lane.last for lane in metal2)
                below = any(lane.track < track and lane.first <= column <= lane.last for lane in metal2)
                if not crowded and not (above and below):
                    found = (column, track)
                    break
            if found:
                break
        if found is None:
            raise RoutingError(f"{stick.cell}: pin {net} has no on-grid access point")
        access[net] = found
    return access


def column_x(index):
    return round((index + 1) * COLUMN_PITCH, 3)


def reaches_high(routing, strap):
    """Gate straps rise past the PMOS pad row to the high access track unless a PMOS join passes over them."""
    if strap.reach == "np":
        return True
    if strap.reach != "g":
        return False
    return not any(join.half == "p" and join.first < strap.column < join.last for join in routing.joins)
