import itertools
import math
from dataclasses import dataclass, field

from fuma.route import reach_of, trunk_y
from fuma.rules import rule
from fuma.template import CHANNEL_TRACK, SITE_WIDTH, TRACK_PITCH, pads_apart

# placement works in whole nanometres, so every bound below is exact on the 5 nm grid
NM = 1000
SITE = round(SITE_WIDTH * NM)
TRACK = round(TRACK_PITCH * NM)


def nm(value):
    return round(value * NM)


# gate centre to the centre of a contact beside it (Gat.a / 2 + Cnt.f + Cnt.a / 2)
GATE_TO_CONTACT = nm(rule("Gat.a") / 2 + rule("Cnt.f") + rule("Cnt.a") / 2)
# gate lines beside an uncontacted node (Gat.a + Gat.b)
GATE_TO_GATE = nm(rule("Gat.a") + rule("Gat.b"))
# strip end beyond its contact centre, with the enclosure that the deck allows inside DigiBnd
CONTACT_TO_END = nm(rule("Cnt.a") / 2 + rule("Cnt.c.digibnd"))
# strip end beyond the gate where the end node has no contact (Gat.a / 2 + Act.c)
GATE_TO_END = nm(rule("Gat.a") / 2 + rule("Act.c"))
# half a poly pad (Cnt.a / 2 + Cnt.d) and how far its contact may sit from the gate line
PAD_HALF = nm(rule("Cnt.a") / 2 + rule("Cnt.d"))
PAD_SHIFT = PAD_HALF - nm(rule("Gat.a") / 2)
GATE_HALF = nm(rule("Gat.a") / 2)
POLY_SPACE = nm(rule("Gat.b"))
METAL1_SPACE = nm(rule("M1.b"))
METAL2_SPACE = nm(rule("M2.b"))
# a pad keeps Gat.d from the ring's side segment, whose Activ reaches Act.a / 2 past the edge
PAD_TO_EDGE = PAD_HALF + nm(rule("Gat.d") + rule("Act.a") / 2)
STRAP = nm(rule("M1.a"))
LANDING = nm(rule("V1.a") + 2 * rule("V1.c"))
LANDING_LONG = nm(rule("V1.a") + 2 * rule("V1.c1"))
# how far a gate strap may stand off its pads, and a strap's least distance from the cell edge (half M1.b,
# so that abutted cells keep M1.b)
STRAP_JOG = nm(0.3)
STRAP_TO_EDGE = (STRAP + METAL1_SPACE) // 2
# a landing bump may stand this far from its strap's centre and still overlap it
BUMP_REACH = (STRAP + LANDING) // 2 - nm(rule("grid")) * 5
METAL2_REACH = nm(rule("V1.a") / 2 + rule("M2.c1"))


class PlacementError(ValueError):
    pass


class TapsNeeded(PlacementError):
    pass


class TrialsUsedUp(PlacementError):
    pass


class Constraints:
    """Difference constraints x[b] - x[a] >= gap, solved as longest paths from the left edge."""

    def __init__(self):
        self.edges = []
        self.nodes = {"L": 0, "R": 1}

    def node(self, key):
        return self.nodes.setdefault(key, len(self.nodes))

    def add(self, a, b, gap):
        self.edges.append((self.node(a), self.node(b), int(gap)))

    def fix(self, key, value):
        self.add("L", key, value)
        self.add(key, "L", -value)

    def longest(self, source, edges):
        count = len(self.nodes)
        distance = [None] * count
        distance[source] = 0
        for _ in range(count):
            changed = False
            for a, b, gap in edges:
                if distance[a] is not None and (distance[b] is None or distance[a] + gap > distance[b]):
                    distance[b] = distance[a] + gap
                    changed = True
            if not changed:
                return distance
        return None

    def lower(self):
        """Least position of every node, or None where the constraints contradict each other."""
        found = self.longest(0, self.edges)
        if found is None:
            return None
        return {key: found[index] for key, index in self.nodes.items()}

    def upper(self, width):
        """Greatest position of every node for a right edge at width."""
        reverse = [(b, a, gap) for a, b, gap in self.edges]
        found = self.longest(1, reverse)
        if found is None:
            return None
        return {key: (width - found[index] if found[index] is not None else None) for key, index in self.nodes.items()}


@dataclass
class Placement:
    sites: int
    x: dict
    pads: dict
    taps: dict
    landings: list = field(default_factory=list)
    access: dict = field(default_factory=dict)
    straps: dict = field(default_factory=dict)

    @property
    def width(self):
        return round(self.sites * SITE_WIDTH, 3)

    def um(self, key):
        return self.x[key] / NM


def sites_for(width):
    return max(1, math.ceil(width / SITE))


# a tap column's narrow ties keep device strips as far as a cell edge does
TAP_COLUMN_SITES = 17
# tie points (cell edges and tap columns) stand at most this far apart
TAP_REACH = 14 * SITE
# extra sites tried when no pin can be brought onto the grid, and trial placements of one alignment
ALIGN_SITES = 2
ALIGN_TRIALS = 400


def strap_key(strap):
    return ("s", strap.column) if strap.reach == "g" else ("x", strap.column)


def contacted_columns(routing):
    return {index for index, _ in routing.contacted}


def strips(columns):
    """(first, last) column indices of each run of diffusion and gate columns."""
    runs, start = [], None
    for index, column in enumerate(list(columns) + [None]):
        if column is not None and column.kind in ("diff", "gate"):
            start = index if start is None else start
        elif start is not None:
            runs.append((start, index - 1))
            start = None
    return runs


def build(stick, routing, landings, fixed, width=None):
    columns = stick.columns
    contacted = contacted_columns(routing)
    margin = nm(routing.template.strip_margin)
    system = Constraints()

    # strips, their ends and what stands between them
    def left_end(first):
        return (("x", first), -CONTACT_TO_END) if first in contacted else (("x", first + 1), -GATE_TO_END)

    def right_end(last):
        return (("x", last), CONTACT_TO_END) if last in contacted else (("x", last - 1), GATE_TO_END)

    runs = strips(columns)
    boundary = ("L", margin)
    for first, last in runs:
        node, offset = left_end(first)
        system.add(boundary[0], node, boundary[1] - offset)
        between = first - 1
        if between >= 0 and columns[between].kind == "gap":
            system.add(previous_end[0], node, nm(rule("Act.b")) + previous_end[1] - offset)
        previous_end = right_end(last)
        after = last + 1
        if after < len(columns) and columns[after].kind == "tap":
            system.add(previous_end[0], ("t", after), margin + previous_end[1])
            boundary = (("t", after), margin)
        else:
            boundary = ("L", -10 ** 9)
    system.add(previous_end[0], "R", margin + previous_end[1])

    # tie points, where the cell has tap columns
    taps = [("t", index) for index, column in enumerate(columns) if column.kind == "tap"]
    if taps:
        ties = ["L"] + taps + ["R"]
        for a, b in zip(ties, ties[1:]):
            system.add(b, a, -TAP_REACH)

    # gates and diffusion contacts
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        for side, step in ((index - 1, -1), (index + 1, 1)):
            if side in contacted:
                if step < 0:
                    system.add(("x", side), ("x", index), GATE_TO_CONTACT)
                else:
                    system.add(("x", index), ("x", side), GATE_TO_CONTACT)
            elif step < 0 and index - 2 >= 0 and columns[index - 2].kind == "gate":
                system.add(("x", index - 2), ("x", index), GATE_TO_GATE)

    # poly pads: each contact within PAD_SHIFT of its member's line, poly of neighbouring groups Gat.b apart
    for group in routing.groups:
        system.add(("x", group.contact), ("c", group.contact), -PAD_SHIFT)
        system.add(("c", group.contact), ("x", group.contact), -PAD_SHIFT)
        system.add("L", ("c", group.contact), PAD_TO_EDGE)
        system.add(("c", group.contact), "R", PAD_TO_EDGE)
        # the strap through the channel may stand off its pads, joined to them by a jog in each pad row
        system.add(("c", group.contact), ("s", group.contact), -STRAP_JOG)
        system.add(("s", group.contact), ("c", group.contact), -STRAP_JOG)
        system.add("L", ("s", group.contact), STRAP_TO_EDGE)
        system.add(("s", group.contact), "R", STRAP_TO_EDGE)
    groups = sorted(routing.groups, key=lambda group: group.members[0])
    for left, right in zip(groups, groups[1:]):
        highs = [(("c", left.contact), PAD_HALF), (("x", left.members[-1]), GATE_HALF)]
        lows = [(("c", right.contact), -PAD_HALF), (("x", right.members[0]), -GATE_HALF)]
        for high_node, high_offset in highs:
            for low_node, low_offset in lows:
                system.add(high_node, low_node, POLY_SPACE + high_offset - low_offset)

    # Metal1 of different nets keeps M1.b wherever two pieces come within M1.b of each other in y
    found = pieces(stick, routing, landings)
    for a, b in itertools.combinations(sorted(found, key=lambda piece: (piece.first, piece.last)), 2):
        if not interact(a, b):
            continue
        if b.first <= a.last and a.first <= b.last:
            # pieces over the same columns can only be apart in y
            system.add("L", "L", 1)
            continue
        if b.last < a.first:
            a, b = b, a
        for right_node, right_offset in a.right:
            for left_node, left_offset in b.left:
                system.add(right_node, left_node, METAL1_SPACE + right_offset - left_offset)

    # a landing bump stays within reach of its strap
    for column, net, track, x in landings:
        strap = next(strap for strap in routing.straps if strap.column == column and strap.net == net)
        system.add("L", strap_key(strap), x - BUMP_REACH)
        system.add(strap_key(strap), "L", -x - BUMP_REACH)

    # Metal2 trunks on one track keep M2.b between their ends, and poly lane segments Gat.b
    by_track = {}
    for trunk in routing.trunks:
        if trunk.layer in ("Metal2", "GatPoly"):
            by_track.setdefault((trunk.layer, trunk.track), []).append(trunk)
    for (layer, _), trunks in by_track.items():
        trunks.sort(key=lambda trunk: trunk.first)
        gap = 2 * METAL2_REACH + METAL2_SPACE if layer == "Metal2" else 2 * PAD_HALF + POLY_SPACE
        for left, right in zip(trunks, trunks[1:]):
            system.add(stop_key(routing, left, left.last), stop_key(routing, right, right.first), gap)

    for key, value in fixed.items():
        system.fix(key, value)
    system.add("L", "R", SITE)
    if width is not None:
        system.fix("R", width)
    return system


def stop_key(routing, trunk, column):
    for strap in routing.straps:
        if strap.net == trunk.net and strap.column == column:
            return strap_key(strap)
    raise PlacementError(f"no strap of {trunk.net} at column {column}")


@dataclass(frozen=True)
class Piece:
    first: int
    last: int
    net: str
    kind: str
    bottom: float
    top: float
    left: tuple
    right: tuple


def interact(a, b):
    """Two pieces of different nets that come within M1.b of each other in y and must keep it in x."""
    if a.net == b.net or a.first - b.last > 3 or b.first - a.last > 3:
        return False
    # a contact stack moves off a pad or landing above or below it, so only the drawing separates those
    if "stack" in (a.kind, b.kind) and {a.kind, b.kind} & {"gate", "via", "bump"}:
        return False
    return max(a.bottom, b.bottom) - min(a.top, b.top) < rule("M1.b") - 1e-9


def centred(column, net, kind, key, bottom, top, half):
    return Piece(column, column, net, kind, bottom, top, ((key, -half),), ((key, half),))


def pieces(stick, routing, landings):
    """Every vertical piece of Metal1 that the placement must keep apart, with its y range in um."""
    t = routing.template
    endcap = rule("M1.c1")
    reach = rule("V1.a") / 2 + rule("V1.c1")
    low_n, high_n = t.contact_range("n")
    low_p, high_p = t.contact_range("p")
    npad = (t.npad.bottom + rule("Cnt.d"), t.npad.top - rule("Cnt.d"))
    ppad = (t.ppad.bottom + rule("Cnt.d"), t.ppad.top - rule("Cnt.d"))
    found = []

    for group in routing.groups:
        pad, strap = ("c", group.contact), ("s", group.contact)
        jog = (((pad, -STRAP // 2), (strap, -STRAP // 2)), ((pad, STRAP // 2), (strap, STRAP // 2)))
        for bottom, top in ((npad[0] - endcap, npad[1] + endcap), (ppad[0] - endcap, ppad[1] + endcap)):
            found.append(Piece(group.contact, group.contact, group.net, "gate", bottom, top, *jog))
        found.append(centred(group.contact, group.net, "gate", strap, npad[1] + endcap, ppad[0] - endcap, STRAP // 2))

    trunk_reach = {}
    for trunk in routing.trunks:
        extent = reach_of(trunk.layer)
        y = trunk_y(trunk.layer, trunk.track)
        low, high = trunk_reach.get(trunk.net, (y - extent, y + extent))
        trunk_reach[trunk.net] = (min(low, y - extent), max(high, y + extent))
    straps = {(strap.column, half) for strap in routing.straps for half in strap.reach if half in "np"}
    for strap in routing.straps:
        if strap.reach == "g":
            continue
        low, high = trunk_reach.get(strap.net, (high_n + endcap, low_p - endcap))
        bottom = low_n - endcap if "n" in strap.reach else low
        top = high_p + endcap if "p" in strap.reach else high
        found.append(centred(strap.column, strap.net, "strap", ("x", strap.column), bottom, top, STRAP // 2))
        for y in routing.via_heights(strap.net, strap.column):
            found.append(centred(strap.column, strap.net, "via", ("x", strap.column), y - reach, y + reach, LANDING // 2))
    for group in routing.groups:
        for y in routing.via_heights(group.net, group.contact):
            found.append(centred(group.contact, group.net, "via", ("s", group.contact), y - reach, y + reach, LANDING // 2))

    # contact stacks that stay in their half, rails down to the rail
    join_rows = {half: t.join_row(half) for half in "np"}
    for (index, half), role in routing.contacted.items():
        if (index, half) in straps:
            continue
        net = getattr(stick.columns[index], half)
        if half == "n":
            bottom, top = (0.0 if role.startswith("rail") else low_n - endcap), high_n + endcap
            if role == "rail_low":
                top = join_rows["n"].bottom - rule("M1.b")
        else:
            bottom, top = low_p - endcap, (t.vdd_rail.bottom if role.startswith("rail") else high_p + endcap)
            if role == "rail_low":
                bottom = join_rows["p"].top + rule("M1.b")
        found.append(centred(index, net, "stack", ("x", index), bottom, top, STRAP // 2))
        # a rail stack drops below a landing of another net only as far as its last contact
        if role == "rail":
            if half == "n":
                top = low_n + rule("Cnt.a") + endcap
            else:
                bottom = high_p - rule("Cnt.a") - endcap
            found.append(centred(index, net, "contact", ("x", index), bottom, top, STRAP // 2))
    for join in routing.joins:
        row = join_rows[join.half]
        half = nm(rule("Cnt.a") / 2 + endcap)
        found.append(Piece(join.first, join.last, join.net, "join", row.bottom, row.top, ((("x", join.first), -half),),
                           ((("x", join.last), half),)))

    # tap columns' rail straps, up to the spots beside the channel track
    for index, column in enumerate(stick.columns):
        if column.kind == "tap":
            channel = CHANNEL_TRACK * TRACK_PITCH
            found.append(centred(index, "VSS", "tap", ("t", index), 0.0, channel - rule("M1.a") / 2 - rule("M1.b"), STRAP // 2))
            found.append(centred(index, "VDD", "tap", ("t", index), channel + rule("M1.a") / 2 + rule("M1.b"), 5.04, STRAP // 2))

    # access landings as bumps on their straps, at a fixed grid point
    for column, net, track, x in landings:
        y = track * TRACK_PITCH
        strap = next(strap for strap in routing.straps if strap.column == column and strap.net == net)
        key = strap_key(strap)
        found.append(Piece(column, column, net, "bump", y - reach, y + reach, (("L", x - LANDING // 2), (key, -STRAP // 2)),
                           (("L", x + LANDING // 2), (key, STRAP // 2))))
    return found


def least_sites(stick, routing):
    """Whole sites that the placement needs before any pin is brought onto the grid."""
    least = build(stick, routing, [], {}).lower()
    if least is None:
        raise PlacementError(f"{stick.cell}: the placement constraints contradict each other")
    sites = sites_for(least["R"])
    if sites >= TAP_COLUMN_SITES and not any(column.kind == "tap" for column in stick.columns):
        raise TapsNeeded(f"{stick.cell}: {sites} sites need tap columns")
    return sites


def place(stick, routing, pins=()):
    """Positions of every column, pad and tap in nm, the width in whole sites, and an on-grid access point a pin."""
    sites = least_sites(stick, routing)
    for extra in range(ALIGN_SITES + 1):
        found = align(stick, routing, pins, sites + extra)
        if found:
            return found
    raise PlacementError(f"{stick.cell}: no access point of every pin comes onto the grid within "
                         f"{sites + ALIGN_SITES} sites")


def align(stick, routing, pins, sites):
    """Bring one access point of each pin onto a grid line, pins with the fewest choices first, and no two of them so
    close that router vias on them break M2.b. A pin that finds no choice sends the search back to the pin before it.
    The search first allows tight points (Routing.tight) only on pins that have no other, then on one pin more at a
    time, and all its rounds share ALIGN_TRIALS trial placements."""
    width = sites * SITE
    tight = {pin: {option for option in routing.candidates[pin] if routing.tight(*option)} for pin in pins}
    forced = sum(1 for pin in pins if tight[pin] == set(routing.candidates[pin]))
    order = pin_order({pin: routing.candidates[pin] for pin in pins})
    trials = Trials(ALIGN_TRIALS)

    def bumps(chosen):
        return [(column, pin, track, x) for pin, (column, track, x) in chosen.items()]

    def options(pin, chosen, allowed):
        placed = bumps(chosen)
        used = sum(1 for other, (column, track, _) in chosen.items() if (column, track) in tight[other])
        system = build(stick, routing, placed, {}, width)
        low, high = system.lower(), system.upper(width)
        if low is None or high is None:
            return
        for column, track in routing.candidates[pin]:
            if (column, track) in tight[pin] and used >= allowed:
                continue
            strap = next(strap for strap in routing.straps if strap.column == column and strap.net == pin)
            key = strap_key(strap)
            lines = [k * SITE for k in range(1, sites) if low[key] - BUMP_REACH <= k * SITE <= high[key] + BUMP_REACH]
            for x in sorted(lines, key=lambda x: (abs(x - low[key]), x)):
                if all(pads_apart((x - other) / NM, (track - level) * TRACK_PITCH) for _, _, level, other in placed):
                    yield column, track, x

    def fits(chosen, pin, point):
        column, track, x = point
        return build(stick, routing, bumps(chosen) + [(column, pin, track, x)], {}, width).lower() is not None

    access = None
    try:
        for allowed in range(forced, sum(1 for pin in pins if tight[pin]) + 1):
            access = backtrack(order, lambda pin, chosen: options(pin, chosen, allowed), fits, trials)
            if access is not None:
                break
    except TrialsUsedUp as error:
        raise TrialsUsedUp(f"{stick.cell}: {error} at {sites} sites before a choice was found or ruled out") from None
    if access is None:
        return None
    landings = bumps(access)
    positions = centre_straps(build(stick, routing, landings, {}, width), width)
    if positions is None:
        return None
    found = {kind: {key[1]: value for key, value in positions.items() if isinstance(key, tuple) and key[0] == kind}
             for kind in "xcst"}
    return Placement(sites, found["x"], found["c"], found["t"], landings, access, found["s"])


def pin_order(candidates):
    """Pins by their count of access choices, fewest first, equal counts by name."""
    return sorted(candidates, key=lambda pin: (len(candidates[pin]), pin))


class Trials:
    """A count of trial placements that one search may take."""

    def __init__(self, count):
        self.count, self.left = count, count

    def take(self):
        if self.left <= 0:
            raise TrialsUsedUp(f"the {self.count} trial placements of ALIGN_TRIALS ran out")
        self.left -= 1


def backtrack(order, options, fits, trials):
    """One option a pin, pins in order and each pin's options in the order options(pin, chosen) gives them, where
    fits(chosen, pin, option) holds. A pin none of whose options fits sends the search back to the pin before it.
    None where no such choice exists; each call of fits takes one of the Trials, and TrialsUsedUp is raised where
    they run out first."""

    def search(index, chosen):
        if index == len(order):
            return dict(chosen)
        pin = order[index]
        for option in options(pin, chosen):
            trials.take()
            if fits(chosen, pin, option):
                chosen[pin] = option
                found = search(index + 1, chosen)
                if found is not None:
                    return found
                del chosen[pin]
        return None

    return search(0, {})


def centre_straps(system, width):
    """Least positions, except that each gate strap then stands in the middle of the room its neighbours leave it,
    which keeps it off the straps beside it."""
    positions = system.lower()
    if positions is None:
        return None
    for key in sorted((key for key in positions if isinstance(key, tuple) and key[0] == "s"), key=lambda key: positions[key]):
        saved = list(system.edges)
        for other, value in positions.items():
            if other != key and other not in ("L", "R"):
                system.fix(other, value)
        high = system.upper(width)
        system.edges = saved
        if high is None:
            continue
        middle = (positions[key] + high[key]) // 2
        middle -= middle % nm(rule("grid"))
        positions[key] = middle
        system.fix(key, middle)
    return positions
