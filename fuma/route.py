import itertools
import math
from dataclasses import dataclass, field

from fuma.rules import rule
from fuma.stick import RAILS
from fuma.template import CHANNEL_TRACK, LANDING_REACH, TRACK_PITCH, TRUNK_OFFSET, VIA_PAD, Template

# Metal1 trunks by the side their net takes at a column it shares, Metal2 trunks in order of preference;
# tracks 3 and 7 lie over the pad rows, where a strap that carries a via reaches past its pad
METAL1_TRACKS = {"low": 4, "": 5, "high": 6}
METAL2_TRACKS = (5, 4, 6, 3, 7)
# the track orders tried for Metal2 segments, each a different first choice
METAL2_ORDERS = ((5, 4, 6, 3, 7), (4, 5, 6, 3, 7), (6, 5, 4, 7, 3))
# access tracks over each diffusion, nearest the rail first
DIFFUSION_ACCESS = {"n": (2, 3), "p": (9, 8)}
# Metal2 trunk ends on one track, and a router via beside a trunk end, keep this many columns apart
TRUNK_GAP_COLUMNS = 2
# contact choices tried for a cell's poly groups
VARIANT_LIMIT = 16


class RoutingError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    net: str
    members: tuple
    contact: int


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
class Trunk:
    net: str
    layer: str
    track: int
    first: int
    last: int
    stops: tuple


@dataclass
class Routing:
    template: Template
    groups: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    joins: list = field(default_factory=list)
    trunks: list = field(default_factory=list)
    rails: list = field(default_factory=list)
    contacted: dict = field(default_factory=dict)
    candidates: dict = field(default_factory=dict)

    def cost(self):
        metal2 = [trunk for trunk in self.trunks if trunk.layer == "Metal2"]
        return len(metal2), sum(trunk.last - trunk.first for trunk in metal2)

    def strap_at(self, column, half=None):
        for strap in self.straps:
            if strap.column == column and (half is None or half in strap.reach or strap.reach == "g"):
                return strap
        return None

    def via_tracks(self, net, column=None):
        """Tracks of the net's Metal2 trunks, or of those that stop at one column."""
        return sorted({trunk.track for trunk in self.trunks if trunk.net == net and trunk.layer == "Metal2" and
                       (column is None or column in trunk.stops)})

    def via_heights(self, net, column=None):
        """Heights in um of the Via1 of the net's Metal2 trunks, or of those that stop at one column."""
        return [trunk_y("Metal2", track) for track in self.via_tracks(net, column)]

    def tight(self, column, track):
        """Whether a router via at (column, track) keeps no more than M2.b from a Metal2 trunk."""
        return pad_room([trunk for trunk in self.trunks if trunk.layer == "Metal2"], column, track) < 1e-9


def template_of(stick):
    devices = [column.devices for column in stick.columns if column.kind == "gate" and column.devices]
    if not devices:
        return Template()
    return Template(max(n.width for n, _ in devices), max(p.width for _, p in devices))


def poly_groups(stick):
    """Runs of gate columns of one net with one diffusion column between each pair."""
    runs = []
    for index, column in enumerate(stick.columns):
        if column.kind != "gate":
            continue
        if runs and stick.columns[runs[-1][-1]].gate == column.gate and index - runs[-1][-1] == 2:
            runs[-1].append(index)
        else:
            runs.append([index])
    return [tuple(run) for run in runs]


def variants(stick, limit=VARIANT_LIMIT):
    """Choices of the contact member of every poly group, the middle member first."""
    options = []
    for run in poly_groups(stick):
        middle = (len(run) - 1) / 2
        options.append(sorted(run, key=lambda index: (abs(run.index(index) - middle), index)))
    return list(itertools.islice(itertools.product(*options), limit))


def route(stick, pins=(), contacts=None, order=0):
    """Poly groups, straps, in-half joins and channel trunks for a stick diagram, with the order-th track order."""
    columns = stick.columns
    template = template_of(stick)
    routing = Routing(template)
    runs = poly_groups(stick)
    contacts = contacts or variants(stick, 1)[0]
    if len(contacts) != len(runs) or any(contact not in run for contact, run in zip(contacts, runs)):
        raise RoutingError(f"{stick.cell}: the contact choice {contacts} does not fit the poly groups {runs}")
    routing.groups = [Group(columns[run[0]].gate, run, contact) for run, contact in zip(runs, contacts)]

    # terminals of every net
    terminals = {}
    for group in routing.groups:
        terminals.setdefault(group.net, []).append((group.contact, "g"))
    for index, column in enumerate(columns):
        if column.kind != "diff":
            continue
        for half in "np":
            net = getattr(column, half)
            if net == RAILS[half]:
                routing.rails.append((index, half))
                routing.contacted[(index, half)] = "rail"
            elif net in RAILS.values():
                raise RoutingError(f"{stick.cell}: {net} on the {half} diffusion at column {index}")
            else:
                terminals.setdefault(net, []).append((index, half))

    channel, local = {}, {}
    for net, places in sorted(terminals.items()):
        halves = {half for _, half in places}
        if halves in ({"n"}, {"p"}) and net not in pins:
            if len(places) > 1:
                local[net] = places
            continue
        channel[net] = places

    # joins inside one half, where nothing else leaves that half in between, no tap column stands and no other
    # join of that half runs
    channel_places = {place for places in channel.values() for place in places}
    for net, places in sorted(local.items(), key=lambda item: (min(index for index, _ in item[1]), item[0])):
        half = places[0][1]
        first, last = min(index for index, _ in places), max(index for index, _ in places)
        between = [index for index in range(first + 1, last) if columns[index].kind == "diff"]
        blocked = [index for index in between if getattr(columns[index], half) != net and (index, half) in channel_places]
        blocked += [index for index in range(first, last) if columns[index].kind == "tap"]
        blocked += [join.net for join in routing.joins if join.half == half and first <= join.last and join.first <= last]
        # the join row sits at one height, so every device it passes must be as wide
        widths = {columns[index].devices["np".index(half)].width
                  for index in range(max(first - 1, 0), min(last + 2, len(columns)))
                  if columns[index].kind == "gate" and columns[index].devices}
        if blocked or len(widths) > 1:
            channel[net] = places
            channel_places |= set(places)
            continue
        routing.joins.append(Join(half, net, first, last))
        for index, _ in places:
            routing.contacted[(index, half)] = "join"
        for index in between:
            if routing.contacted.get((index, half)) == "rail":
                routing.contacted[(index, half)] = "rail_low"
    for join in routing.joins:
        for index in range(join.first + 1, join.last):
            if columns[index].kind == "diff" and getattr(columns[index], join.half) not in (join.net, RAILS[join.half]) \
                    and (index, join.half) in routing.contacted:
                raise RoutingError(f"{stick.cell}: the {join.net} join passes a contacted {getattr(columns[index], join.half)}")

    # straps into the channel
    taken = {}
    for net, places in sorted(channel.items()):
        by_column = {}
        for index, half in places:
            by_column.setdefault(index, set()).add(half)
        for index, halves in sorted(by_column.items()):
            reach = "g" if "g" in halves else "np" if halves == {"n", "p"} else next(iter(halves))
            for half in ("np" if reach in ("g", "np") else reach):
                if taken.get((index, half), net) != net:
                    raise RoutingError(f"{stick.cell}: column {index} would carry straps of {taken[(index, half)]} and {net}")
                taken[(index, half)] = net
            routing.straps.append(Strap(index, net, reach))
            for half in "np":
                if half in halves:
                    routing.contacted[(index, half)] = "signal"

    assign_trunks(stick, routing, METAL2_ORDERS[order])
    routing.candidates = access_candidates(stick, routing, pins)
    return routing


def shared(routing):
    """{column: (NMOS strap's net, PMOS strap's net)} where a column carries straps of two nets, whose trunks must then
    run with the NMOS one below."""
    by_column = {}
    for strap in routing.straps:
        by_column.setdefault(strap.column, []).append(strap)
    found = {}
    for column, straps in by_column.items():
        if len(straps) == 2:
            low = next(strap.net for strap in straps if strap.reach == "n")
            high = next(strap.net for strap in straps if strap.reach == "p")
            found[column] = (low, high)
    return found


def segments(routing, net, stops):
    """A net's trunk split at its stops: Metal1 between neighbouring stops with no other net's strap between them,
    Metal2 over each run of gaps that has one."""
    crossed = [any(strap.net != net and a < strap.column < b for strap in routing.straps) for a, b in zip(stops, stops[1:])]
    found = []
    for index, crossing in enumerate(crossed):
        layer = "Metal2" if crossing else "Metal1"
        if found and found[-1][0] == layer:
            found[-1][1].append(stops[index + 1])
        else:
            found.append((layer, [stops[index], stops[index + 1]]))
    return [(layer, tuple(part)) for layer, part in found]


def assign_trunks(stick, routing, metal2_tracks=METAL2_TRACKS):
    pairs = shared(routing)
    ordered = {net for pair in pairs.values() for net in pair}
    strap_columns = {}
    for strap in routing.straps:
        strap_columns.setdefault(strap.net, set()).add(strap.column)
    spans = []
    for net, found in sorted(strap_columns.items()):
        stops = tuple(sorted(found))
        if len(stops) < 2:
            continue
        for layer, part in segments(routing, net, stops):
            spans.append((part[0], part[-1], net, part, layer))

    # a via on a diffusion strap stands beside the pads of its neighbours unless it lies in the middle of the channel,
    # so segments that stop at diffusion straps go first to the poly lane and to the channel track
    diffusion = {(strap.net, strap.column) for strap in routing.straps if strap.reach != "g"}

    def stops_on_diffusion(span):
        return sum((span[2], column) in diffusion for column in span[3])

    # then the longest crossing segments that keep apart run in the poly lane, under every strap
    lane = lane_track(routing.template)
    for index, (first, last, net, stops, layer) in sorted(enumerate(spans), key=lambda item: (
            -stops_on_diffusion(item[1]), -(item[1][1] - item[1][0]), item[1][0], item[1][2])):
        if layer != "Metal2" or net in ordered:
            continue
        if all(first - other[1] >= TRUNK_GAP_COLUMNS or other[0] - last >= TRUNK_GAP_COLUMNS
               for other in spans if other[4] == "GatPoly"):
            spans[index] = (first, last, net, stops, "GatPoly")

    placed = [Trunk(net, layer, lane, first, last, stops) for first, last, net, stops, layer in spans if layer == "GatPoly"]
    for first, last, net, stops, layer in sorted(spans, key=lambda span: (span[4] == "Metal2", -stops_on_diffusion(span),
                                                                          span[0], span[1], span[2])):
        if layer == "GatPoly":
            continue
        lows = [pairs[column][1] for column in stops if column in pairs and pairs[column][0] == net]
        highs = [pairs[column][0] for column in stops if column in pairs and pairs[column][1] == net]
        # a tap column lets a Metal1 trunk pass on the channel track alone
        over_tap = any(stick.columns[index].kind == "tap" for index in range(first, last))
        if layer == "Metal1":
            tracks = [CHANNEL_TRACK] if over_tap else [METAL1_TRACKS[""], METAL1_TRACKS["low"], METAL1_TRACKS["high"]]
        else:
            tracks = list(metal2_tracks)
            if stops_on_diffusion((first, last, net, stops)):
                tracks.sort(key=lambda track: track != CHANNEL_TRACK)
        if lows and not highs:
            tracks.sort()
        elif highs and not lows:
            tracks.sort(reverse=True)
        # a Metal1 segment that finds no track may still cross in Metal2
        choices = [(layer, track) for track in tracks]
        if layer == "Metal1":
            choices += [("Metal2", track) for track in metal2_tracks]
        for layer, track in choices:
            clash = any(trunk.layer == layer and trunk.track == track and
                        not (first - trunk.last >= gap_columns(layer, trunk.net == net) or
                             trunk.first - last >= gap_columns(layer, trunk.net == net))
                        for trunk in placed)
            if clash or not ordered_apart(pairs, placed, Trunk(net, layer, track, first, last, stops)):
                continue
            placed.append(Trunk(net, layer, track, first, last, stops))
            break
        else:
            raise RoutingError(f"{stick.cell}: no track left for {net} from column {first} to {last}")
    routing.trunks = placed


def gap_columns(layer, same_net):
    if same_net:
        return 1
    return TRUNK_GAP_COLUMNS if layer in ("Metal2", "GatPoly") else 1


def ordered_apart(pairs, placed, trunk):
    """In every column that the trunk shares, the NMOS strap's trunk stays M1.b below the PMOS strap's trunk."""
    for column in trunk.stops:
        if column not in pairs:
            continue
        low_net, high_net = pairs[column]
        if trunk.net not in (low_net, high_net):
            continue
        other = high_net if trunk.net == low_net else low_net
        for partner in placed:
            if partner.net != other or column not in partner.stops:
                continue
            low, high = (trunk, partner) if trunk.net == low_net else (partner, trunk)
            gap = trunk_y(high.layer, high.track) - trunk_y(low.layer, low.track) - reach_of(high.layer) - reach_of(low.layer)
            if gap < rule("M1.b") - 1e-6:
                return False
    return True


def trunk_y(layer, track):
    """Height in um of a trunk on a track, a Metal2 trunk off its track by TRUNK_OFFSET."""
    return round(track * TRACK_PITCH + (TRUNK_OFFSET if layer == "Metal2" else 0.0), 4)


def lane_track(template):
    """The poly lane's height in tracks."""
    return template.lane.middle / TRACK_PITCH


def reach_of(layer):
    """How far a strap reaches past a trunk of the layer that it joins."""
    if layer == "Metal2":
        return LANDING_REACH
    if layer == "GatPoly":
        return rule("Cnt.a") / 2 + rule("M1.c1")
    return rule("M1.a") / 2


def access_candidates(stick, routing, pins):
    """For each pin, the (strap column, track) pairs where a router via can land and leave the cell in Metal2, those
    whose pad keeps more than M2.b from every trunk first."""
    found = {}
    metal2 = [trunk for trunk in routing.trunks if trunk.layer == "Metal2"]
    for net in pins:
        trunk_tracks = [trunk.track for trunk in routing.trunks if trunk.net == net]
        options = []
        for strap in routing.straps:
            if strap.net != net:
                continue
            tracks = []
            for half in "np":
                if half in strap.reach:
                    tracks += DIFFUSION_ACCESS[half]
            if strap.reach in ("g", "np"):
                tracks += METAL2_TRACKS
            elif strap.reach == "n":
                tracks += [track for track in METAL2_TRACKS if track <= max(trunk_tracks, default=0)]
            else:
                tracks += [track for track in METAL2_TRACKS if track >= min(trunk_tracks, default=99)]
            tracks = list(dict.fromkeys(tracks))
            for track in tracks:
                if blocks_exit(metal2, strap.column, track):
                    continue
                options.append((strap.column, track))
        if not options:
            raise RoutingError(f"{stick.cell}: pin {net} has no on-grid access point")
        found[net] = sorted(options, key=lambda option: routing.tight(*option))
    return found


def pad_clear(trunk, track):
    """Whether a router via on track, its Metal2 pad laid along the Metal2 direction (the long side vertical), keeps
    M2.b from a Metal2 trunk."""
    distance = abs(track * TRACK_PITCH - trunk_y("Metal2", trunk.track))
    return distance - VIA_PAD[0] / 2 - VIA_PAD[1] / 2 >= rule("M2.b") - 1e-9


def pad_room(metal2, column, track):
    """Room in um beyond M2.b between a router via's pad at (column, track), laid along the Metal2 direction, and the
    Metal2 trunks near it. A via on the track just above a trunk has none, so the router's lengthening of its pad to
    reach M2.d breaks M2.b."""
    gaps = [abs(track * TRACK_PITCH - trunk_y("Metal2", trunk.track)) - VIA_PAD[0] / 2 - VIA_PAD[1] / 2 - rule("M2.b")
            for trunk in near(metal2, column)]
    return round(min(gaps, default=math.inf), 4)


def near(metal2, column):
    return [trunk for trunk in metal2 if trunk.first - TRUNK_GAP_COLUMNS <= column <= trunk.last + TRUNK_GAP_COLUMNS]


def blocks_exit(metal2, column, track):
    """A router via at (column, track) whose pad, laid along the Metal2 direction, comes within M2.b of a Metal2 trunk,
    or that has trunks above and below."""
    found = near(metal2, column)
    crowded = any(not pad_clear(trunk, track) for trunk in found)
    above = any(trunk.track > track for trunk in found)
    below = any(trunk.track < track for trunk in found)
    return crowded or (above and below)
