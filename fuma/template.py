import math
from dataclasses import dataclass

from fuma.rules import rule

# project choices, not deck values
SITE_WIDTH = 0.48
ROW_HEIGHT = 5.04
TRACK_PITCH = 0.42
RAIL_WIDTH = 0.44
NWELL_EDGE = 2.28
COLUMN_PITCH = 0.48
TAP_COLUMN_SITES = 17
TAP_COLUMN_SPACING = 14
# the Metal1 track that crosses a tap column between its two rail straps
CHANNEL_TRACK = 5


def snap(value):
    grid = rule("grid")
    return round(round(value / grid) * grid, 3)


def snap_up(value):
    grid = rule("grid")
    return round(math.ceil(round(value / grid, 6)) * grid, 3)


# half the long side of a via landing
LANDING_REACH = snap(rule("V1.a") / 2 + rule("V1.c1"))
# the Metal2 pad of a router's Via1, long and short side, as the kit's via definitions draw it
VIA_PAD = (snap(rule("V1.a") + 2 * rule("M2.c1")), snap(rule("V1.a") + 2 * rule("M2.c")))
# in-cell Metal2 trunks and their vias stand this far off their track (below it), so that a router via on the
# track above may lay its pad along the Metal2 direction and keep M2.b from the trunk
TRUNK_OFFSET = snap(TRACK_PITCH - VIA_PAD[0] / 2 - rule("M2.b") - VIA_PAD[1] / 2)
# the Metal2 pad of a router via at an access point, across and along the Metal2 direction: the wider of the kit's
# Via1_YY pad and its Via2_YX pad, which the kit's via definitions draw 0.21 um wide where Vn.c asks 0.20
ROUTER_PAD = (0.21, VIA_PAD[0])


def pads_apart(dx, dy):
    """Whether the Metal2 pads of two router vias dx and dy um apart, both laid along the Metal2 direction, keep M2.b.

    The router lays no pad across Metal2 at an access point, because in-cell Metal2 stands TRUNK_OFFSET below its
    track. Each pad is taken as ROUTER_PAD, which covers a Via2 stacked on the Via1. Pads whose projections overlap
    in neither x nor y must be M2.b apart in x or in y, which is stricter than the corner-to-corner distance that
    the deck measures."""
    for value in (dx, dy):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"a distance between router vias must be a number of um, not {value!r}")
    gap_x = abs(dx) - ROUTER_PAD[0]
    gap_y = abs(dy) - ROUTER_PAD[1]
    return max(gap_x, gap_y) >= rule("M2.b") - 1e-9


@dataclass(frozen=True)
class Band:
    bottom: float
    top: float

    @property
    def height(self):
        return round(self.top - self.bottom, 3)

    @property
    def middle(self):
        return round((self.top + self.bottom) / 2, 4)


class TemplateError(ValueError):
    pass


class Template:
    """Vertical plan of one row for NMOS width wn and PMOS width wp (um)."""

    def __init__(self, wn=0.74, wp=1.12):
        for name, width in (("Wn", wn), ("Wp", wp)):
            if isinstance(width, bool) or not isinstance(width, (int, float)):
                raise TemplateError(f"{name} must be a number of um, not {width!r}")
            if abs(width / rule("grid") - round(width / rule("grid"))) > 1e-6:
                raise TemplateError(f"{name} {width} um is off the {rule('grid')} um grid")
        self.wn, self.wp = wn, wp
        contact = rule("Cnt.a")
        pad = contact + 2 * rule("Cnt.d")
        tie = contact + 2 * rule("Cnt.c")

        # rails and tap rows
        self.vss_rail = Band(snap(-RAIL_WIDTH / 2), snap(RAIL_WIDTH / 2))
        self.vdd_rail = Band(snap(ROW_HEIGHT - RAIL_WIDTH / 2), snap(ROW_HEIGHT + RAIL_WIDTH / 2))
        self.ptap = Band(snap(-tie / 2), snap(tie / 2))
        self.ptap_psd = Band(snap(self.ptap.bottom - rule("pSD.c1")), snap(self.ptap.top + rule("pSD.c1")))
        self.ntap = Band(snap(ROW_HEIGHT - tie / 2), snap(ROW_HEIGHT + tie / 2))

        # nmos half
        nmos_bottom = max(self.ptap_psd.top + rule("pSD.j"),
                          self.ptap.top + rule("Act.b"),
                          self.ptap.top + rule("Gat.d") + rule("Gat.c"))
        self.nmos = Band(snap_up(nmos_bottom), snap_up(nmos_bottom + wn))
        pad_bottom = max(self.nmos.top + rule("Gat.d"), self.nmos.top + rule("Cnt.e") - rule("Cnt.d"))
        self.npad = Band(snap_up(pad_bottom), snap_up(pad_bottom + pad))

        # rings and well edge
        self.nwell_bottom = NWELL_EDGE
        self.pring = Band(snap(NWELL_EDGE - rule("NW.f") - rule("Act.a")), snap(NWELL_EDGE - rule("NW.f")))
        psd_grow = (rule("pSD.a") - rule("Act.a")) / 2
        self.pring_psd = Band(snap(self.pring.bottom - psd_grow), snap(self.pring.top + psd_grow))
        self.nring = Band(snap(NWELL_EDGE + rule("NW.e")), snap(NWELL_EDGE + rule("NW.e") + rule("Act.a")))
        self.nwell_top = snap(self.ntap.top + rule("NW.e"))

        # pmos half
        self.ppad = Band(snap(self.nring.top + rule("Gat.d")), snap(self.nring.top + rule("Gat.d") + pad))
        pmos_bottom = max(self.ppad.top + rule("Gat.d"), self.ppad.top - rule("Cnt.d") + rule("Cnt.e"))
        self.pmos = Band(snap_up(pmos_bottom), snap_up(pmos_bottom + wp))
        self.pmos_psd = Band(snap(self.pmos.bottom - rule("pSD.i")), snap(self.pmos.top + rule("pSD.i")))

        # the poly lane between the rings, a pad high, clear of both rings and of the p+ ring's pSD
        middle = (self.pring.top + self.nring.bottom) / 2
        self.lane = Band(snap(middle - pad / 2), snap(middle + pad / 2))

        # poly reach beyond the strips
        self.npoly = Band(snap(self.nmos.bottom - rule("Gat.c")), self.npad.top)
        self.ppoly = Band(self.ppad.bottom, snap(self.pmos.top + rule("Gat.c")))

        self.check()

    def check(self):
        problems = []
        if self.npad.top + rule("Gat.d") > self.pring.bottom + 1e-6:
            problems.append(f"NMOS pad row reaches within Gat.d of the p+ ring (Wn {self.wn} um)")
        if self.nmos.top + rule("NW.d") > self.nwell_bottom + 1e-6:
            problems.append("NMOS diffusion within NW.d of the NWell")
        if self.nmos.top + rule("pSD.j") > self.pring_psd.bottom + 1e-6:
            problems.append("NMOS gate within pSD.j of the ring pSD")
        if self.pmos_psd.bottom < self.nring.top + rule("pSD.d1") - 1e-6:
            problems.append("PMOS pSD within pSD.d1 of the n+ ring")
        if self.pmos_psd.top + rule("pSD.d1") > self.ntap.bottom + 1e-6:
            problems.append(f"PMOS pSD reaches within pSD.d1 of the n+ tap row (Wp {self.wp} um)")
        if self.ppoly.top + rule("Gat.d") > self.ntap.bottom + 1e-6:
            problems.append("PMOS poly end within Gat.d of the n+ tap row")
        if self.lane.bottom < max(self.pring.top + rule("Gat.d"), self.pring_psd.top) - 1e-6 or \
                self.lane.top + rule("Gat.d") > self.nring.bottom + 1e-6:
            problems.append("the poly lane does not fit between the inner rings")
        if min(self.wn, self.wp) < rule("Act.a") - 1e-9:
            problems.append("a device narrower than Act.a")
        if problems:
            raise TemplateError("; ".join(problems))

    # horizontal plan
    @property
    def edge_psd(self):
        """Half-width of the pSD strip over a p+ side segment."""
        return snap(rule("pSD.a") / 2)

    @property
    def strip_margin(self):
        """Least distance from a cell edge to device diffusion."""
        nmos = self.edge_psd + rule("pSD.d")
        pmos = max(rule("Act.a") / 2 + rule("Act.b"), self.edge_psd + rule("pSD.c"))
        return snap_up(max(nmos, pmos))

    @property
    def pad_side_margin(self):
        """Diffusion edge to the nearest contact on the pad side, so that a join row keeps M1.b from a pad's endcap."""
        contact_gap = self.npad.bottom + rule("Cnt.d") - self.nmos.top
        return snap(rule("M1.b") + rule("M1.c1") - contact_gap)

    def contact_range(self, half):
        """y range for the diffusion contacts of a column, keeping the pad side margin from the pad side."""
        band = self.nmos if half == "n" else self.pmos
        enclosure, pad_side = rule("Cnt.c"), self.pad_side_margin
        if half == "n":
            low, high = band.bottom + enclosure, band.top - pad_side
        else:
            low, high = band.bottom + pad_side, band.top - enclosure
        return snap(low), snap(high)

    def join_row(self, half):
        """The in-half join row: the contact row next to the pad row."""
        low, high = self.contact_range(half)
        size = rule("Cnt.a")
        return Band(snap(high - size), high) if half == "n" else Band(low, snap(low + size))

    def track_y(self, index):
        return round(index * TRACK_PITCH, 3)

    def usable_tracks(self):
        """Metal1 tracks 2 to 10 that run clear of pad rows, diffusion contacts and the rails."""
        half = rule("M1.a") / 2
        space = rule("M1.b")
        blocked = [
            Band(self.vss_rail.bottom, self.vss_rail.top + rule("M1.e") - space),
            Band(self.vdd_rail.bottom - rule("M1.e") + space, self.vdd_rail.top),
            Band(self.contact_range("n")[0] - rule("M1.c1"), self.contact_range("n")[1]),
            Band(self.npad.bottom + rule("Cnt.d") - rule("M1.c1"), self.npad.top - rule("Cnt.d")),
            Band(self.ppad.bottom + rule("Cnt.d"), self.ppad.top - rule("Cnt.d") + rule("M1.c1")),
            Band(self.contact_range("p")[0], self.contact_range("p")[1] + rule("M1.c1")),
        ]
        usable = []
        for index in range(2, 11):
            y = self.track_y(index)
            wire = Band(y - half, y + half)
            if all(wire.bottom >= band.top + space - 1e-6 or wire.top <= band.bottom - space + 1e-6 for band in blocked):
                usable.append(index)
        return usable

    def middle_channel(self):
        """Tracks between the two pad rows that keep M1.b from both pad contacts."""
        half = rule("M1.a") / 2
        space = rule("M1.b")
        low = self.npad.top - rule("Cnt.d") + space + half
        high = self.ppad.bottom + rule("Cnt.d") - space - half
        return [index for index in range(2, 11) if low - 1e-6 <= self.track_y(index) <= high + 1e-6]

    def rows(self):
        """The table of the architecture's row template, as (feature, bottom, top)."""
        return {
            "VSS rail": (self.vss_rail.bottom, self.vss_rail.top),
            "p+ tap row": (self.ptap.bottom, self.ptap.top),
            "pSD over the tap row": (self.ptap_psd.bottom, self.ptap_psd.top),
            "NMOS Activ": (self.nmos.bottom, self.nmos.top),
            "NMOS gate contact row": (self.npad.bottom, self.npad.top),
            "p+ inner ring segment": (self.pring.bottom, self.pring.top),
            "pSD over the inner p+ segment": (self.pring_psd.bottom, self.pring_psd.top),
            "NWell lower edge": (self.nwell_bottom, None),
            "n+ inner ring segment": (self.nring.bottom, self.nring.top),
            "PMOS gate contact row": (self.ppad.bottom, self.ppad.top),
            "PMOS Activ": (self.pmos.bottom, self.pmos.top),
            "pSD over the PMOS": (self.pmos_psd.bottom, self.pmos_psd.top),
            "n+ tap row": (self.ntap.bottom, self.ntap.top),
            "VDD rail": (self.vdd_rail.bottom, self.vdd_rail.top),
            "NWell upper edge": (self.nwell_top, None),
        }


def tap_columns(sites):
    """Site indices of tap columns: none below 17 sites, else one within every 14 sites."""
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise ValueError(f"a cell is a whole number of sites, not {sites!r}")
    if sites < TAP_COLUMN_SITES:
        return []
    count = math.ceil(sites / TAP_COLUMN_SPACING) - 1
    return [round(sites * (k + 1) / (count + 1)) for k in range(count)]


def max_widths():
    """Largest one-finger Wn and Wp that the template accepts, on the 5 nm grid."""
    def largest(make):
        low, high = 150, 3000
        while low < high:
            middle = (low + high + 1) // 2
            try:
                make(middle * 5 / 1000)
                low = middle
            except TemplateError:
                high = middle - 1
        return low * 5 / 1000
    return largest(lambda w: Template(wn=w, wp=0.3)), largest(lambda w: Template(wn=0.3, wp=w))
