import itertools
import math
from pathlib import Path

import klayout.db as db

from fuma.layers import LAYERS
from fuma.place import NM, PlacementError, TapsNeeded, TrialsUsedUp, least_sites, nm, pieces, place, strips
from fuma.route import METAL2_ORDERS, RoutingError, reach_of, route, trunk_y, variants
from fuma.rules import rule
from fuma.stick import RAILS, fold, read_netlist, sticks, tap_places, with_taps
from fuma.template import (CHANNEL_TRACK, LANDING_REACH, ROW_HEIGHT, SITE_WIDTH, TRACK_PITCH, Template, max_widths,
                           pads_apart, snap, tap_columns)
from fuma.views.lef import grid_access

DBU = 0.001
GATE_STRAP = 0.26
SIGNAL_STRAP = 0.21
RAIL_STRAP = 0.16


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.nets = {}
        self.nets2 = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top, net=None):
        if right - left < 1e-6 or top - bottom < 1e-6:
            raise ValueError(f"empty {name} box {left} {bottom} {right} {top}")
        shape = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.cell.shapes(self.layer(name)).insert(shape)
        if net and name == "Metal1":
            self.nets.setdefault(net, []).append(shape)
        if net and name == "Metal2":
            self.nets2.setdefault(net, []).append(shape)
        return shape

    def region(self, name):
        return db.Region(self.cell.shapes(self.layer(name)))

    def replace(self, name, region):
        shapes = self.cell.shapes(self.layer(name))
        shapes.clear()
        shapes.insert(region.merged())

    def label(self, net, x, y):
        self.cell.shapes(self.layer("Metal1.text")).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        for shape in self.nets.get(net, []):
            self.cell.shapes(self.layer("Metal1.pin")).insert(shape)

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def contact_stack(canvas, x, low, high, count=None, anchor="spread"):
    """Contacts of Cnt.a at pitch Cnt.a + Cnt.b between low and high (bottom of the first, top of the last)."""
    size, pitch = rule("Cnt.a"), rule("Cnt.a") + rule("Cnt.b")
    fits = int(math.floor((high - low - size) / pitch + 1e-6)) + 1
    if fits < 1:
        raise ValueError(f"no room for a contact between {low} and {high}")
    count = min(count or fits, fits)
    if count == 1:
        bottoms = [low if anchor == "low" else high - size]
    else:
        step = (high - low - size) / (count - 1)
        bottoms = [snap(low + k * step) for k in range(count)]
    for bottom in bottoms:
        canvas.box("Cont", x - size / 2, bottom, x + size / 2, bottom + size)
    return bottoms[0], bottoms[-1] + size


def draw_frame(canvas, template, sites, taps=None, tap_x=()):
    """Rails, both guard rings with their tap rows, wells, tap columns (by site, or by x in um) and the outline."""
    width = round(sites * SITE_WIDTH, 3)
    t = template
    side = rule("Act.a") / 2
    psd_side = t.edge_psd
    size = rule("Cnt.a")

    # rails
    canvas.box("Metal1", 0, t.vss_rail.bottom, width, t.vss_rail.top, "VSS")
    canvas.box("Metal1", 0, t.vdd_rail.bottom, width, t.vdd_rail.top, "VDD")

    # p+ ring and its pSD
    canvas.box("Activ", -side, t.ptap.bottom, width + side, t.ptap.top)
    canvas.box("Activ", -side, t.pring.bottom, width + side, t.pring.top)
    for x in (0, width):
        canvas.box("Activ", x - side, t.ptap.bottom, x + side, t.pring.top)
        canvas.box("pSD", x - psd_side, t.ptap_psd.bottom, x + psd_side, t.pring_psd.top)
    canvas.box("pSD", -psd_side, t.ptap_psd.bottom, width + psd_side, t.ptap_psd.top)
    canvas.box("pSD", -psd_side, t.pring_psd.bottom, width + psd_side, t.pring_psd.top)

    # n+ ring
    canvas.box("Activ", -side, t.ntap.bottom, width + side, t.ntap.top)
    canvas.box("Activ", -side, t.nring.bottom, width + side, t.nring.top)
    for x in (0, width):
        canvas.box("Activ", x - side, t.nring.bottom, x + side, t.ntap.top)

    # tap row contacts, one a site
    for site in range(sites):
        x = (site + 0.5) * SITE_WIDTH
        canvas.box("Cont", x - size / 2, -size / 2, x + size / 2, size / 2)
        canvas.box("Cont", x - size / 2, ROW_HEIGHT - size / 2, x + size / 2, ROW_HEIGHT + size / 2)

    # wells
    well = side + rule("NW.e")
    canvas.box("NWell", -well, t.nwell_bottom, width + well, t.nwell_top)

    # tap columns
    for site in (tap_columns(sites) if taps is None else taps):
        draw_tap_column(canvas, t, (site + 0.5) * SITE_WIDTH)
    for x in tap_x:
        draw_tap_column(canvas, t, x)

    # the deck relaxes Cnt.c inside DigiBnd, which every cell carries over its whole outline
    canvas.box("DigiBnd", 0, 0, width, ROW_HEIGHT)
    canvas.box("prBoundary", 0, 0, width, ROW_HEIGHT)
    return width


def draw_tap_column(canvas, t, x):
    """Narrow ties from each tap row to its inner ring segment, each with one contact spot next to the channel.

    The spots sit so that their rail straps keep M1.b from a Metal1 trunk on the channel track, which is
    the only Metal1 track that crosses a tap column."""
    size, enclosure = rule("Cnt.a"), rule("Cnt.c.digibnd")
    endcap, space = rule("M1.c1"), rule("M1.b")
    side, psd = rule("Act.a") / 2, t.edge_psd
    spot = size / 2 + enclosure
    trunk = rule("M1.a") / 2
    channel = t.track_y(CHANNEL_TRACK)

    # p+ tie and its spot below the inner p+ segment
    canvas.box("Activ", x - side, t.ptap.bottom, x + side, t.pring.top)
    canvas.box("pSD", x - psd, t.ptap_psd.bottom, x + psd, t.pring_psd.top)
    top = snap(channel - trunk - space - endcap)
    if top + enclosure > t.pring.bottom + 1e-6:
        raise DrawError(f"{canvas.cell.name}: the p+ tap spot at x = {x} um does not fit under the inner ring")
    canvas.box("Activ", x - spot, top - size - enclosure, x + spot, t.pring.bottom)
    grow = max(rule("pSD.a") / 2, size / 2 + rule("Cnt.g2"), spot + rule("pSD.c1"))
    canvas.box("pSD", x - grow, top - size - max(rule("Cnt.g2"), enclosure + rule("pSD.c1")), x + grow, t.pring_psd.top)
    canvas.box("Cont", x - size / 2, top - size, x + size / 2, top)
    canvas.box("Metal1", x - size / 2, 0, x + size / 2, top + endcap, "VSS")

    # n+ tie and its spot on the inner n+ segment
    canvas.box("Activ", x - side, t.nring.bottom, x + side, t.ntap.top)
    bottom = snap(t.nring.bottom + enclosure)
    if bottom - endcap < channel + trunk + space - 1e-6:
        raise DrawError(f"{canvas.cell.name}: the n+ tap spot at x = {x} um comes within M1.b of the channel track")
    canvas.box("Activ", x - spot, t.nring.bottom, x + spot, bottom + size + enclosure)
    canvas.box("Cont", x - size / 2, bottom, x + size / 2, bottom + size)
    canvas.box("Metal1", x - size / 2, bottom - endcap, x + size / 2, ROW_HEIGHT, "VDD")


def fill_psd(canvas):
    """Close pSD gaps narrower than pSD.b where the fill keeps clear of n+ diffusion."""
    psd = canvas.region("pSD").merged()
    distance = int(round(rule("pSD.b") / 2 / DBU)) - 1
    fill = psd.sized(distance).sized(-distance) - psd
    nplus = canvas.region("Activ") - psd
    nwell = canvas.region("NWell")
    keepout = (nplus - nwell).sized(int(round(rule("pSD.d") / DBU)) - 1) + \
        (nplus & nwell).sized(int(round(rule("pSD.d1") / DBU)) - 1)
    keep = fill - keepout
    canvas.replace("pSD", psd + keep)


class DrawError(ValueError):
    pass


MIN_AREA = {"Metal1": "M1.d", "Metal2": "M2.d"}


def check_areas(canvas):
    """Refuse a drawing with a metal island smaller than its layer's minimum area."""
    for layer, name in MIN_AREA.items():
        least = rule(name)
        for polygon in canvas.region(layer).merged().each():
            area = polygon.area() * DBU ** 2
            if area < least - 1e-9:
                box = polygon.bbox().to_dtype(DBU)
                raise DrawError(f"{canvas.cell.name}: a {layer} island of {area:.4f} um2 at {box} is under {name} ({least} um2)")


def check_contact_space(cell, contact, gates):
    """Refuse a diffusion contact at x = contact closer than Cnt.f to a gate at one of the x positions gates."""
    for gate in gates:
        space = abs(contact - gate) - rule("Gat.a") / 2 - rule("Cnt.a") / 2
        if space < rule("Cnt.f") - 1e-6:
            raise DrawError(f"{cell}: a diffusion contact at x = {contact} um is {space:.3f} um from the gate at {gate} um, "
                            f"under Cnt.f ({rule('Cnt.f')} um)")


def span(placement):
    """Distance from the first column to the last in nm; among placements of one ordering equal on all else, the
    least span has the least diffusion beside its contacts."""
    return max(placement.x.values()) - min(placement.x.values())


def choose(netlist, limit=None):
    """Routed and placed orderings, best first: fewest breaks, then sites, then Metal2 trunks and their span, then
    the ordering's rank, and among the placements of one ordering the least span of the placed columns."""
    pins = [port for port in netlist.ports if port not in RAILS.values()]
    candidates = sticks(netlist) if limit is None else sticks(netlist, limit)
    failures, routed = [], []

    # orderings ranked by their first routing, and only the best of them placed
    for number, stick in enumerate(candidates):
        try:
            routing = route(stick, pins)
        except RoutingError as error:
            failures.append(str(error))
            continue
        routed.append(((stick.breaks, *routing.cost(), number), stick))
    routed.sort(key=lambda entry: entry[0])
    ranked = []
    for (*_, number), stick in routed[:SHORTLIST]:
        for tapped, routing, sites in routings(stick, pins, failures):
            ranked.append(((stick.breaks, sites, *routing.cost(), number), tapped, routing))
    ranked.sort(key=lambda entry: entry[0])

    # pins brought onto the grid, best first, until the least width left exceeds the best placed
    found = []
    for key, stick, routing in ranked:
        if len(found) >= PLACED or found and key[1] > min(entry[0][1] for entry in found):
            break
        try:
            placement = place(stick, routing, pins)
        except TrialsUsedUp:
            raise
        except PlacementError as error:
            failures.append(str(error))
            continue
        found.append(((stick.breaks, placement.sites, *routing.cost(), key[-1], span(placement)), stick, routing, placement))
    if not found:
        raise DrawError(f"{netlist.cell}: none of {len(candidates)} orderings routes; first reason: {failures[0]}")
    found.sort(key=lambda entry: entry[0])
    return [entry[1:] for entry in found]


# orderings placed, best routed first, and placements aligned
SHORTLIST = 48
PLACED = 24


def routings(stick, pins, failures):
    """Routings of a stick over its contact choices and track orders, with their least sites, and with one tap column
    at each place that can hold one where the stick is too wide."""
    found, wide = [], False
    for contacts, order in itertools.product(variants(stick), range(len(METAL2_ORDERS))):
        try:
            routing = route(stick, pins, contacts, order)
            found.append((stick, routing, least_sites(stick, routing)))
        except TapsNeeded as error:
            failures.append(str(error))
            wide = True
        except (RoutingError, PlacementError) as error:
            failures.append(str(error))
    if wide and not any(column.kind == "tap" for column in stick.columns):
        for index in tap_places(stick):
            found += routings(with_taps(stick, {index}), pins, failures)
    return found


# cells with no devices, by width in sites
FILLERS = {"FILL1": 1, "FILL4": 4}


def draw_filler(netlist, sites, out=None):
    if netlist.devices:
        raise DrawError(f"{netlist.cell} is listed as a filler but has devices")
    canvas = Canvas(netlist.cell)
    width = draw_frame(canvas, Template(), sites)
    fill_psd(canvas)
    canvas.label("VSS", width / 2, 0)
    canvas.label("VDD", width / 2, ROW_HEIGHT)
    check_areas(canvas)
    if out:
        canvas.save(out)
    return canvas


def draw_cell(spice, out=None):
    netlist = read_netlist(spice)
    if netlist.cell in FILLERS:
        return draw_filler(netlist, FILLERS[netlist.cell], out), None, None
    wn, wp = max_widths()
    netlist = fold(netlist, {"n": wn, "p": wp})
    problems = []
    for stick, routing, placement in choose(netlist)[:DRAW_TRIES]:
        canvas = Canvas(netlist.cell)
        try:
            draw_layout(canvas, stick, routing, placement)
            check_areas(canvas)
            check_spacing(canvas)
            check_access(canvas, [port for port in netlist.ports if port not in RAILS.values()])
        except DrawError as error:
            problems.append(str(error))
            continue
        if out:
            canvas.save(out)
        return canvas, stick, routing
    raise DrawError(f"{netlist.cell}: none of the best {DRAW_TRIES} placements draws cleanly; first reason: {problems[0]}")


# placements drawn, best first, until one passes the drawing's own checks
DRAW_TRIES = 8


def draw_layout(canvas, stick, routing, placement):
    template = routing.template
    width = draw_frame(canvas, template, placement.sites, taps=[], tap_x=[x / NM for x in placement.taps.values()])
    draw_devices(canvas, stick, routing, placement)
    close_notches(canvas)
    fill_psd(canvas)
    for net, (column, track, x) in placement.access.items():
        canvas.label(net, x / NM, round(track * TRACK_PITCH, 3))
    canvas.label("VSS", width / 2, 0)
    canvas.label("VDD", width / 2, ROW_HEIGHT)


def draw_devices(canvas, stick, routing, placement):
    t = routing.template
    columns = stick.columns
    size = rule("Cnt.a")
    endcap = rule("M1.c1")
    reach = LANDING_REACH
    contacted = {index for index, _ in routing.contacted}

    def at(index):
        return placement.x[index] / NM

    def device_width(index, half):
        widths = [column.devices["np".index(half)].width
                  for column in (columns[index - 1] if index > 0 else None, columns[index + 1] if index + 1 < len(columns) else None)
                  if column is not None and column.kind == "gate"]
        return min(widths)

    # diffusion and gate lines
    gate_half = rule("Gat.a") / 2
    end = size / 2 + rule("Cnt.c.digibnd")
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        x = at(index)
        n, p = column.devices
        for k, (device, band) in enumerate(((n, t.nmos), (p, t.pmos))):
            edges = []
            for side, sense in ((index - 1, -1), (index + 1, 1)):
                beyond = side + sense
                neighbour = columns[beyond] if 0 <= beyond < len(columns) and columns[beyond].kind == "gate" else None
                if side in contacted:
                    edge = at(side) + sense * end
                    # a diffusion wider than the gate beyond the contact steps down Gat.d short of that gate
                    if neighbour is not None and neighbour.devices[k].width < device.width:
                        edge = at(beyond) - sense * (gate_half + rule("Gat.d"))
                    edges.append(edge)
                elif neighbour is not None:
                    edges.append((x + at(beyond)) / 2)
                else:
                    edges.append(x + sense * (gate_half + rule("Act.c")))
            canvas.box("Activ", edges[0], band.bottom, edges[1], band.bottom + device.width)
        canvas.box("GatPoly", x - gate_half, t.npoly.bottom, x + gate_half, t.npad.bottom)
        canvas.box("GatPoly", x - gate_half, t.ppad.top, x + gate_half, snap(t.pmos.bottom + p.width + rule("Gat.c")))

    # pSD over each PMOS strip
    for first, last in strips(columns):
        left = at(first) - end if first in contacted else at(first + 1) - gate_half - rule("Act.c")
        right = at(last) + end if last in contacted else at(last - 1) + gate_half + rule("Act.c")
        canvas.box("pSD", left - rule("pSD.c"), t.pmos_psd.bottom, right + rule("pSD.c"), t.pmos_psd.top)

    # poly pads, one contact a group in each pad row, and the gate strap between them
    pad = size / 2 + rule("Cnt.d")
    npad_contact = (t.npad.bottom + rule("Cnt.d"), t.npad.top - rule("Cnt.d"))
    ppad_contact = (t.ppad.bottom + rule("Cnt.d"), t.ppad.top - rule("Cnt.d"))
    styles = pad_styles(stick, routing, placement)
    for group in routing.groups:
        c = placement.pads[group.contact] / NM
        s = placement.straps[group.contact] / NM
        low = min(at(group.members[0]) - gate_half, c - pad)
        high = max(at(group.members[-1]) + gate_half, c + pad)
        for band, contact in ((t.npad, npad_contact), (t.ppad, ppad_contact)):
            canvas.box("GatPoly", low, band.bottom, high, band.top)
            canvas.box("Cont", c - size / 2, contact[0], c + size / 2, contact[1])
            if styles[group.contact] == "h":
                canvas.box("Metal1", c - size / 2 - endcap, contact[0], c + size / 2 + endcap, contact[1], group.net)
            else:
                canvas.box("Metal1", c - size / 2, contact[0] - endcap, c + size / 2, contact[1] + endcap, group.net)
            # the jog to the strap, in the contact's own height
            canvas.box("Metal1", min(c, s) - size / 2, contact[0], max(c, s) + size / 2, contact[1], group.net)
        canvas.box("Metal1", s - size / 2, npad_contact[0], s + size / 2, ppad_contact[1], group.net)

    # trunks, with a landing on every strap a Metal2 trunk stops at
    strap_x = {(strap.column, strap.net): (placement.straps[strap.column] if strap.reach == "g" else placement.x[strap.column]) / NM
               for strap in routing.straps}
    via = rule("V1.a") / 2
    for trunk in routing.trunks:
        y = trunk_y(trunk.layer, trunk.track)
        xs = [strap_x[(column, trunk.net)] for column in trunk.stops]
        if trunk.layer == "Metal1":
            half = rule("M1.a") / 2
            canvas.box("Metal1", min(xs) - size / 2, y - half, max(xs) + size / 2, y + half, trunk.net)
            continue
        if trunk.layer == "GatPoly":
            canvas.box("GatPoly", min(xs) - pad, t.lane.bottom, max(xs) + pad, t.lane.top)
            for x in xs:
                canvas.box("Cont", x - size / 2, t.lane.bottom + rule("Cnt.d"), x + size / 2, t.lane.top - rule("Cnt.d"))
                canvas.box("Metal1", x - size / 2, t.lane.bottom + rule("Cnt.d") - endcap, x + size / 2,
                           t.lane.top - rule("Cnt.d") + endcap, trunk.net)
            continue
        canvas.box("Metal2", min(xs) - via - rule("M2.c1"), y - via - rule("M2.c"), max(xs) + via + rule("M2.c1"),
                   y + via + rule("M2.c"), trunk.net)
        for x in xs:
            canvas.box("Via1", x - via, y - via, x + via, y + via)
            canvas.box("Metal1", x - via - rule("V1.c"), y - reach, x + via + rule("V1.c"), y + reach, trunk.net)

    # access landings on the grid, joined to their straps
    landing = via + rule("V1.c")
    for net, (column, track, x) in placement.access.items():
        y, x = t.track_y(track), x / NM
        centre = strap_x[(column, net)]
        canvas.box("Metal1", x - landing, y - reach, x + landing, y + reach, net)
        canvas.box("Metal1", min(x - landing, centre - size / 2), y - rule("M1.a") / 2, max(x + landing, centre + size / 2),
                   y + rule("M1.a") / 2, net)

    # gate straps reach every landing drawn on them
    for strap in routing.straps:
        if strap.reach != "g":
            continue
        x = strap_x[(strap.column, strap.net)]
        ys = list(routing.via_heights(strap.net, strap.column))
        ys += [t.track_y(track) for net, (column, track, _) in placement.access.items() if net == strap.net and column == strap.column]
        if ys:
            canvas.box("Metal1", x - size / 2, min(min(ys) - reach, npad_contact[0]), x + size / 2,
                       max(max(ys) + reach, ppad_contact[1]), strap.net)

    # diffusion contacts and their metal, each stack kept clear of the other nets' metal drawn above
    drawn = {net: [shape for shape in shapes] for net, shapes in canvas.nets.items()}
    spans = {}
    join_rows = {half: t.join_row(half) for half in "np"}
    for (index, half), role in sorted(routing.contacted.items()):
        net = getattr(columns[index], half)
        x = at(index)
        check_contact_space(stick.cell, x, [at(side) for side in (index - 1, index + 1)
                                            if 0 <= side < len(columns) and columns[side].kind == "gate"])
        low, high = t.contact_range(half)
        band = t.nmos if half == "n" else t.pmos
        if half == "n":
            high = min(high, snap(band.bottom + device_width(index, half) - t.pad_side_margin))
        else:
            high = min(high, snap(band.bottom + device_width(index, half) - rule("Cnt.c")))
        if role == "rail_low":
            if half == "n":
                high = snap(join_rows["n"].bottom - rule("M1.b") - endcap)
            else:
                low = snap(join_rows["p"].top + rule("M1.b") + endcap)
        elif role != "join" and not routing.strap_at(index, half):
            if half == "n":
                high = min(high, clear_below(drawn, net, x, low) - endcap)
            else:
                low = max(low, clear_above(drawn, net, x, high) + endcap)
        anchor = "low" if (half == "n") == role.startswith("rail") else "high"
        try:
            bottom, top = contact_stack(canvas, x, low, high, anchor=anchor)
        except ValueError:
            raise DrawError(f"{stick.cell}: no room for a contact on {net} at column {index}, where the "
                            f"{'NMOS' if half == 'n' else 'PMOS'} diffusion is {device_width(index, half)} um wide "
                            f"({role} contacts between {low} and {high} um)") from None
        spans[(index, half)] = (bottom, top)
        if role.startswith("rail"):
            if half == "n":
                canvas.box("Metal1", x - size / 2, 0, x + size / 2, top + endcap, net)
            else:
                canvas.box("Metal1", x - size / 2, bottom - endcap, x + size / 2, ROW_HEIGHT, net)
        elif role == "join":
            canvas.box("Metal1", x - size / 2, bottom - endcap if half == "n" else bottom,
                       x + size / 2, top if half == "n" else top + endcap, net)

    # in-half joins on the contact row next to the pad row
    for join in routing.joins:
        row = join_rows[join.half]
        canvas.box("Metal1", at(join.first) - size / 2 - endcap, row.bottom, at(join.last) + size / 2 + endcap, row.top, join.net)

    # diffusion straps into the channel
    trunk_reach = {}
    for trunk in routing.trunks:
        extent = reach_of(trunk.layer)
        y = trunk_y(trunk.layer, trunk.track)
        low, high = trunk_reach.get(trunk.net, (y - extent, y + extent))
        trunk_reach[trunk.net] = (min(low, y - extent), max(high, y + extent))
    for strap in routing.straps:
        if strap.reach == "g":
            continue
        x = at(strap.column)
        low, high = trunk_reach.get(strap.net, (None, None))
        bottom = spans[(strap.column, "n")][0] - endcap if "n" in strap.reach else low
        top = spans[(strap.column, "p")][1] + endcap if "p" in strap.reach else high
        if bottom is None:
            bottom = spans[(strap.column, "p")][0] - endcap
        if top is None:
            top = spans[(strap.column, "n")][1] + endcap
        canvas.box("Metal1", x - size / 2, bottom, x + size / 2, top, strap.net)


def pad_styles(stick, routing, placement):
    """'h' (endcaps to the sides) where the wider pad metal keeps M1.b from every crossing, else 'v'."""
    found = pieces(stick, routing, placement.landings)
    wide = nm(rule("Cnt.a") / 2 + rule("M1.c1"))
    styles = {}
    for group in routing.groups:
        c = placement.pads[group.contact]
        style = "h"
        for piece in found:
            if piece.net == group.net or piece.kind not in ("strap", "bump", "via"):
                continue
            for node, offset in piece.left + piece.right:
                table = {"x": placement.x, "c": placement.pads, "s": placement.straps, "t": placement.taps}
                x = (0 if node == "L" else table[node[0]][node[1]]) + offset
                if abs(x - c) < wide + nm(rule("M1.b")):
                    style = "v"
        styles[group.contact] = style
    return styles


def clear_below(drawn, net, x, floor):
    """Highest metal top of a contact stack at x that keeps M1.b (Euclidean) from other nets' metal above floor."""
    space, half = rule("M1.b"), rule("Cnt.a") / 2
    limit = 10.0
    for other, shapes in drawn.items():
        if other == net:
            continue
        for shape in shapes:
            box = shape.bbox() if hasattr(shape, "bbox") else shape
            if box.bottom <= floor:
                continue
            gap = max(0.0, box.left - (x + half), (x - half) - box.right)
            if gap < space:
                limit = min(limit, box.bottom - math.sqrt(space ** 2 - gap ** 2))
    return math.floor(round(limit / rule("grid"), 6)) * rule("grid")


def clear_above(drawn, net, x, ceiling):
    space, half = rule("M1.b"), rule("Cnt.a") / 2
    limit = -10.0
    for other, shapes in drawn.items():
        if other == net:
            continue
        for shape in shapes:
            box = shape.bbox() if hasattr(shape, "bbox") else shape
            if box.top >= ceiling:
                continue
            gap = max(0.0, box.left - (x + half), (x - half) - box.right)
            if gap < space:
                limit = max(limit, box.top + math.sqrt(space ** 2 - gap ** 2))
    return math.ceil(round(limit / rule("grid"), 6)) * rule("grid")


def close_notches(canvas):
    """Fill the notches and gaps under M1.b inside each net's own Metal1, as one net's straps, pads and landings leave them."""
    distance = int(round(rule("M1.b") / 2 / DBU)) - 1
    layer = canvas.layer("Metal1")
    for net, shapes in canvas.nets.items():
        region = db.Region([shape.to_itype(DBU) for shape in shapes]).merged()
        closed = region.sized(distance).sized(-distance).merged()
        added = closed - region
        if added.is_empty():
            continue
        canvas.cell.shapes(layer).insert(added)
        shapes.extend(polygon.to_dtype(DBU) for polygon in added.each())


def check_spacing(canvas):
    """Refuse a drawing where Metal1 or Metal2 of two nets come closer than M1.b or M2.b."""
    for layer, nets, name in (("Metal1", canvas.nets, "M1.b"), ("Metal2", canvas.nets2, "M2.b")):
        space = int(round(rule(name) / DBU))
        regions = {net: db.Region([shape.to_itype(DBU) for shape in shapes]).merged() for net, shapes in nets.items()}
        for first, second in itertools.combinations(sorted(regions), 2):
            near = regions[first].separation_check(regions[second], space)
            touching = regions[first] & regions[second]
            if not near.is_empty() or not touching.is_empty():
                raise DrawError(f"{canvas.cell.name}: {layer} of {first} and {second} come closer than {name}")
        for net, region in regions.items():
            if not region.notch_check(space).is_empty():
                raise DrawError(f"{canvas.cell.name}: {layer} of {net} has a notch under {name}")


def check_access(canvas, pins):
    """Refuse a drawing whose pin labels do not each stand on an access point of their pin, or stand so close that
    router vias on them break M2.b."""
    width = canvas.region("prBoundary").bbox().width()
    regions = {pin: db.Region([shape.to_itype(DBU) for shape in canvas.nets.get(pin, [])]) for pin in pins}
    points = grid_access(width, round(ROW_HEIGHT / DBU), regions, canvas.region("Metal2"))
    bare = [pin for pin, found in points.items() if not found]
    if bare:
        raise DrawError(f"{canvas.cell.name}: no access point on {', '.join(bare)}")
    labels = {}
    for shape in canvas.cell.shapes(canvas.layer("Metal1.text")).each():
        if shape.is_text() and shape.text_string in points:
            labels.setdefault(shape.text_string, []).append((round(shape.text_dpos.x, 3), round(shape.text_dpos.y, 3)))
    for pin in pins:
        found = labels.get(pin, [])
        if len(found) != 1:
            raise DrawError(f"{canvas.cell.name}: pin {pin} has {len(found)} labels, where it needs one")
        if found[0] not in points[pin]:
            raise DrawError(f"{canvas.cell.name}: the label of {pin} at ({found[0][0]:.3f}, {found[0][1]:.3f}) is no "
                            f"access point")
    for first, second in itertools.combinations(pins, 2):
        (x1, y1), (x2, y2) = labels[first][0], labels[second][0]
        if not pads_apart(x1 - x2, y1 - y2):
            raise DrawError(f"{canvas.cell.name}: the labels of {first} and {second} stand too close for two router vias")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m fuma.draw", description="draw cells from their schematics")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--spice", default="spice", help="folder of CELL.spice")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            canvas, stick, routing = draw_cell(Path(args.spice) / f"{cell}.spice", Path(args.out) / f"{cell}.gds")
        except (OSError, ValueError) as error:
            raise SystemExit(f"draw: {error}")
        if stick is None:
            print(f"{cell}: {FILLERS[cell]} sites, no devices")
            continue
        sites = round(canvas.region("prBoundary").bbox().width() * DBU / SITE_WIDTH)
        trunks = ", ".join(f"{trunk.net} on {trunk.layer}" + (f" track {trunk.track}" if trunk.layer != "GatPoly" else "")
                           for trunk in routing.trunks) or "none"
        print(f"{cell}: {sites} sites, gates {' '.join(stick.order)}, trunks {trunks}")


if __name__ == "__main__":
    main()
