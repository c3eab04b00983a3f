import math
from pathlib import Path

import klayout.db as db

from fuma.layers import LAYERS
from fuma.route import HALF_STRAP_TRACK, HIGH_ACCESS, RoutingError, column_x, reaches_high, route
from fuma.rules import rule
from fuma.stick import RAILS, OrderingError, fold, read_netlist, sticks
from fuma.template import (LANDING_REACH, PAD_SIDE_MARGIN, ROW_HEIGHT, SITE_WIDTH, TRACK_PITCH, Template, max_widths, snap,
                           tap_columns)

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


def draw_frame(canvas, template, sites, taps=None):
    """Rails, both guard rings with their tap rows, wells, tap columns and the outline."""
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

    canvas.box("prBoundary", 0, 0, width, ROW_HEIGHT)
    return width


def draw_tap_column(canvas, t, x):
    """A p+ tie from the VSS tap row to the inner p+ segment and an n+ tie from the VDD tap row to the inner n+ one."""
    size, enclosure, space = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.b")
    half = size / 2 + enclosure
    endcap = rule("M1.c1")

    # the straps stop M1.b short of the channel lanes, so a lane can pass the column
    wire = rule("M1.a") / 2
    lowest_lane = min(t.middle_channel()) * TRACK_PITCH - wire
    highest_lane = max(t.middle_channel()) * TRACK_PITCH + wire

    canvas.box("Activ", x - half, t.ptap.bottom, x + half, t.pring.top)
    canvas.box("pSD", x - half - rule("pSD.c1"), t.ptap_psd.bottom, x + half + rule("pSD.c1"), t.pring_psd.top)
    high = min(t.pring.top - enclosure, lowest_lane - rule("M1.b") - endcap)
    _, top = contact_stack(canvas, x, size / 2 + space, high)
    canvas.box("Metal1", x - size / 2, 0, x + size / 2, top + endcap, "VSS")

    canvas.box("Activ", x - half, t.nring.bottom, x + half, t.ntap.top)
    low = max(t.nring.bottom + enclosure, highest_lane + rule("M1.b") + endcap)
    bottom, _ = contact_stack(canvas, x, low, ROW_HEIGHT - size / 2 - space)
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


def choose(netlist, limit=None):
    """The best routed ordering: fewest breaks, then lanes and Metal2 crossings, then width."""
    pins = [port for port in netlist.ports if port not in RAILS.values()]
    candidates = sticks(netlist) if limit is None else sticks(netlist, limit)
    best, failures = None, []
    for stick in candidates:
        try:
            routing = route(stick, pins)
        except RoutingError as error:
            failures.append(str(error))
            continue
        key = (stick.breaks, *routing.cost(), len(stick.columns))
        if best is None or key < best[0]:
            best = (key, stick, routing)
    if best is None:
        raise DrawError(f"{netlist.cell}: none of {len(candidates)} orderings routes; first reason: {failures[0]}")
    return best[1], best[2]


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
    stick, routing = choose(netlist)
    wn = max(device.width for device in netlist.of_kind("n"))
    wp = max(device.width for device in netlist.of_kind("p"))
    template = Template(wn, wp)
    canvas = Canvas(netlist.cell)
    sites = len(stick.columns) + 1
    width = draw_frame(canvas, template, sites, taps=[])
    if tap_columns(sites):
        raise DrawError(f"{netlist.cell}: {sites} sites need tap columns, which the ordering does not place yet")
    draw_devices(canvas, template, stick, routing, width)
    fill_psd(canvas)
    for net, (column, track) in routing.access.items():
        canvas.label(net, column_x(column), round(track * TRACK_PITCH, 3))
    canvas.label("VSS", width / 2, 0)
    canvas.label("VDD", width / 2, ROW_HEIGHT)
    check_areas(canvas)
    if out:
        canvas.save(out)
    return canvas, stick, routing


def draw_devices(canvas, t, stick, routing, width):
    columns = stick.columns
    size = rule("Cnt.a")
    endcap = rule("M1.c1")
    margin = t.strip_margin
    contact_reach = size / 2 + rule("Cnt.c")

    def contact_x(index):
        x = column_x(index)
        return min(max(x, margin + contact_reach), width - margin - contact_reach)

    def device_width(index, half):
        widths = [getattr(column.devices[0 if half == "n" else 1], "width")
                  for column in (columns[index - 1] if index > 0 else None, columns[index + 1] if index + 1 < len(columns) else None)
                  if column is not None and column.kind == "gate"]
        return min(widths)

    # diffusion and poly
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        x = column_x(index)
        left = max(column_x(index - 1) - contact_reach, margin)
        right = min(column_x(index + 1) + contact_reach, width - margin)
        n, p = column.devices
        canvas.box("Activ", left, t.nmos.bottom, right, t.nmos.bottom + n.width)
        canvas.box("Activ", left, t.pmos.bottom, right, t.pmos.bottom + p.width)
        gate = rule("Gat.a") / 2
        canvas.box("GatPoly", x - gate, t.npoly.bottom, x + gate, t.npad.bottom)
        canvas.box("GatPoly", x - gate, t.ppad.top, x + gate, snap(t.pmos.bottom + p.width + rule("Gat.c")))
        pad = size / 2 + rule("Cnt.d")
        canvas.box("GatPoly", x - pad, t.npad.bottom, x + pad, t.npad.top)
        canvas.box("GatPoly", x - pad, t.ppad.bottom, x + pad, t.ppad.top)
        canvas.box("Cont", x - size / 2, t.npad.bottom + rule("Cnt.d"), x + size / 2, t.npad.top - rule("Cnt.d"))
        canvas.box("Cont", x - size / 2, t.ppad.bottom + rule("Cnt.d"), x + size / 2, t.ppad.top - rule("Cnt.d"))

    # pSD over each PMOS strip
    strips = strip_runs(columns)
    for first, last in strips:
        left = max(column_x(first) - contact_reach, margin) - rule("pSD.c")
        right = min(column_x(last) + contact_reach, width - margin) + rule("pSD.c")
        canvas.box("pSD", left, t.pmos_psd.bottom, right, t.pmos_psd.top)

    # diffusion contacts and their metal
    lane_y = {}
    for lane in routing.lanes:
        for stop in lane.stops:
            lane_y.setdefault((lane.net, stop), []).append(lane)
    spans = {}
    for (index, half), role in sorted(routing.contacted.items()):
        column = columns[index]
        net = getattr(column, half)
        x, cx = column_x(index), contact_x(index)
        check_contact_space(stick.cell, cx, [column_x(side) for side in (index - 1, index + 1)
                                             if 0 <= side < len(columns) and columns[side].kind == "gate"])
        low, high = t.contact_range(half)
        band = t.nmos if half == "n" else t.pmos
        top_margin = PAD_SIDE_MARGIN if half == "n" else rule("Cnt.c")
        high = min(high, snap(band.bottom + device_width(index, half) - top_margin))
        join_row = t.join_row(half)
        if role == "rail_low":
            if half == "n":
                high = snap(join_row.bottom - rule("M1.b") - endcap)
            else:
                low = snap(join_row.top + rule("M1.b") + endcap)
        # a lone contact sits on the rail side for a rail, and on the pad side otherwise
        anchor = "low" if (half == "n") == role.startswith("rail") else "high"
        try:
            bottom, top = contact_stack(canvas, cx, low, high, anchor=anchor)
        except ValueError:
            raise DrawError(f"{stick.cell}: no room for a contact on {net} at column {index}, where the "
                            f"{'NMOS' if half == 'n' else 'PMOS'} diffusion is {device_width(index, half)} um wide "
                            f"({role} contacts between {low} and {high} um)") from None
        if role.startswith("rail"):
            if half == "n":
                canvas.box("Metal1", cx - RAIL_STRAP / 2, 0, cx + RAIL_STRAP / 2, top + endcap, net)
            else:
                canvas.box("Metal1", cx - RAIL_STRAP / 2, bottom - endcap, cx + RAIL_STRAP / 2, ROW_HEIGHT, net)
            continue
        spans[(index, half)] = (bottom, top)
        if role == "join":
            canvas.box("Metal1", x - SIGNAL_STRAP / 2, bottom - endcap if half == "n" else bottom,
                       x + SIGNAL_STRAP / 2, top if half == "n" else top + endcap, net)

    # in-half joins on the contact row next to the pad row
    for join in routing.joins:
        row = t.join_row(join.half)
        reach = size / 2 + endcap
        canvas.box("Metal1", column_x(join.first) - reach, row.bottom, column_x(join.last) + reach, row.top, join.net)

    # straps into the channel
    for strap in routing.straps:
        x = column_x(strap.column)
        lanes = lane_y.get((strap.net, strap.column), [])
        lane_top = max((lane_edge(lane, +1) for lane in lanes), default=None)
        lane_bottom = min((lane_edge(lane, -1) for lane in lanes), default=None)
        if strap.reach == "g":
            bottom = t.npad.bottom + rule("Cnt.d")
            top = t.ppad.top - rule("Cnt.d")
            if reaches_high(routing, strap):
                top = max(top, snap(t.track_y(HIGH_ACCESS) + LANDING_REACH))
            canvas.box("Metal1", x - GATE_STRAP / 2, bottom, x + GATE_STRAP / 2, top, strap.net)
            continue
        if strap.reach == "np":
            bottom = spans[(strap.column, "n")][0] - endcap
            top = spans[(strap.column, "p")][1] + endcap
        elif strap.reach == "n":
            bottom = spans[(strap.column, "n")][0] - endcap
            top = max(lane_top or 0, t.track_y(HALF_STRAP_TRACK["n"]) + LANDING_REACH)
        else:
            top = spans[(strap.column, "p")][1] + endcap
            bottom = min(lane_bottom or ROW_HEIGHT, t.track_y(HALF_STRAP_TRACK["p"]) - LANDING_REACH)
        canvas.box("Metal1", x - SIGNAL_STRAP / 2, bottom, x + SIGNAL_STRAP / 2, top, strap.net)

    # lanes
    for lane in routing.lanes:
        y = t.track_y(lane.track)
        if lane.layer == "Metal1":
            half = rule("M1.a") / 2
            reach = SIGNAL_STRAP / 2
            canvas.box("Metal1", column_x(lane.first) - reach, y - half, column_x(lane.last) + reach, y + half, lane.net)
            continue
        via = rule("V1.a") / 2
        half = via + rule("M2.c")
        reach = via + rule("M2.c1")
        canvas.box("Metal2", column_x(lane.first) - reach, y - half, column_x(lane.last) + reach, y + half)
        for stop in lane.stops:
            x = column_x(stop)
            canvas.box("Via1", x - via, y - via, x + via, y + via)


def lane_edge(lane, sense):
    y = lane.track * TRACK_PITCH
    if lane.layer == "Metal1":
        return round(y + sense * rule("M1.a") / 2, 3)
    return round(y + sense * LANDING_REACH, 3)


def strip_runs(columns):
    runs, start = [], None
    for index, column in enumerate(columns + [None]):
        if column is not None and column.kind in ("diff", "gate"):
            start = index if start is None else start
        elif start is not None:
            runs.append((start, index - 1))
            start = None
    return runs


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m fuma.draw", description="draw cells from their schematics")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--spice", default="spice", help="folder of CELL.spice")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            _, stick, routing = draw_cell(Path(args.spice) / f"{cell}.spice", Path(args.out) / f"{cell}.gds")
        except (OSError, ValueError) as error:
            raise SystemExit(f"draw: {error}")
        if stick is None:
            print(f"{cell}: {FILLERS[cell]} sites, no devices")
            continue
        lanes = ", ".join(f"{lane.net} on {lane.layer} track {lane.track}" for lane in routing.lanes) or "none"
        print(f"{cell}: {len(stick.columns) + 1} sites, gates {' '.join(stick.order)}, lanes {lanes}")


if __name__ == "__main__":
    main()
