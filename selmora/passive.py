"""Precision poly resistors and MIM capacitors, each brought down to met2 tracks like a MOS row."""

from dataclasses import dataclass, field

import klayout.db as kdb

from .mos import TRACK, Track, track_metal, whole_number
from .ring import _corners
from .rules import MCON, MCON_PITCH, VIA, VIA2, nm, rule_nm
from .schematic import (CAPACITOR, LEAST_CAPACITOR_SIDE, LEAST_RESISTOR_LENGTH, LEAST_RESISTOR_WIDTH,
                        RESISTORS)

MARKERS = {"high": "rpm", "xhigh": "urpm"}

# resistor
SLOT_WIDTH = rule_nm("licon.1b")
SLOT_LENGTH = rule_nm("licon.1c")
SLOT_BORDER = 80        # poly and li around each slot
SLOT_SPACE = 520        # Magic writes this spacing; 0.35 um is the least
# Magic reads the terminal as the poly outside POLYRES and asks 2.16 um of it past the body
# ("extend xpc/a xhrpoly,uhrpoly 2160"), which also holds one slot with its border at both ends.
# Magic also takes 80 nm of POLYRES at each end into the terminal, and its width rule for the
# body then fails every length under 0.51 um, as it does on the kit's own PCell at 0.5 um.
TERMINAL = SLOT_LENGTH + 2 * SLOT_BORDER
SEGMENT_GAP = 500
LONGEST_SEGMENT = 40000
# RPM reaches 0.3 um past the poly, not the 0.2 um that Magic writes, so that a tap ring drawn
# ring.CLEARANCE outside the core keeps its psdm 0.38 um (psdm.1) from ours.
MARKER_MARGIN = 300
NPC_MARGIN = 95
PSDM_MARGIN = 110
MCON_BORDER = 90
TRACK_GAP = 300         # marker or island edge to the track's edge

# capacitor
PLATE = rule_nm("capm.3")
CAP_GAP = 1000          # capm.2a asks 0.84 um
VIA3 = rule_nm("via3.1")
VIA3_PITCH = VIA3 + rule_nm("via3.2")
VIA3_INSET = rule_nm("capm.4")
TOP_VIA_OFFSETS = (-500, 0, 500)    # via3 and via2 of each plate's link, about its centre
CUT_BORDER = 100        # met3, met4 and met2 around the link's via2 and via3
# The island is met3 that is no bottom plate, so it must stay 1.2 um from the plate (capm.2b_a)
# and 1.34 um from the capm (Magic); with the plate 0.14 um past the capm, both are one limit.
ISLAND_GAP = rule_nm("capm.2b") + 100
CAPM_TO_VIA2 = 300      # Magic asks 0.1 um (capm.8 - via2.4)


@dataclass
class Element:
    kind: str           # "high", "xhigh" or "mim"
    model: str
    width: float        # um
    length: float       # um; the whole length of a folded resistor
    count: int          # capacitors in parallel, 1 for a resistor
    nets: tuple         # (first, second) of a resistor, (top, bottom) of a capacitor
    bodies: list = field(default_factory=list)  # POLYRES of each segment or capm of each capacitor, dbu


@dataclass
class Passive:
    """What draw_resistor and draw_capacitor leave for the placer: tracks, extent and element."""
    tracks: dict
    core: kdb.Box       # everything drawn, tracks, implants and markers included
    element: Element


class _Pen:
    """Draws into a cell and keeps the bounding box of what it drew."""

    def __init__(self, cell):
        self.cell = cell
        self.extent = kdb.Box()

    def box(self, layer, left, bottom, right, top):
        shape = self.cell.box(layer, left, bottom, right, top)
        self.extent += shape
        return shape

    def square(self, layer, x, y, size):
        half = size // 2
        return self.box(layer, x - half, y - half, x + half, y + half)


def _centres(start, end, size, pitch):
    """Centres of as many cuts of `size` as fit from start to end at `pitch`, the group centred."""
    count = (end - start - size) // pitch + 1
    if count < 1:
        raise ValueError(f"no room for a cut of {size} nm in {end - start} nm")
    used = size + (count - 1) * pitch
    first = start + (end - start - used) // 2 + size // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


def _check_number(name, value, least, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise TypeError(f"{name} must be a number in um, not {value!r}")
    if value < least - 1e-9:
        raise ValueError(f"{what} {name} of {value} um is under the least, {least} um")
    nm(value)


def _check_nets(*nets):
    for net in nets:
        if not isinstance(net, str) or not net:
            raise ValueError(f"net {net!r} must be a non-empty name")
    if len(set(nets)) != len(nets):
        raise ValueError(f"the two terminals must be on different nets, not both on {nets[0]}")


def check_resistor(kind, width, length):
    if kind not in RESISTORS:
        raise ValueError(f"resistor kind {kind!r} is not one of {sorted(RESISTORS)}")
    _check_number("width", width, LEAST_RESISTOR_WIDTH, "resistor")
    _check_number("length", length, LEAST_RESISTOR_LENGTH, "resistor")


def check_capacitor(width, length, count):
    _check_number("width", width, LEAST_CAPACITOR_SIDE, "capacitor")
    _check_number("length", length, LEAST_CAPACITOR_SIDE, "capacitor")
    whole_number("capacitor count", count, 1)


def segment_lengths(length):
    """POLYRES lengths in dbu of the fewest straight segments, an odd number, that add up to length."""
    total = nm(length)
    count = 1
    while total > count * LONGEST_SEGMENT:
        count += 2
    steps, extra = divmod(total // 5, count)
    return [(steps + (index < extra)) * 5 for index in range(count)]


def _link(pen, terminal, track_y, side):
    """mcon over a terminal's li, met1 from it to the track, vias on the track; returns the via centres."""
    for x in _centres(terminal.left + MCON_BORDER, terminal.right - MCON_BORDER, MCON, MCON_PITCH):
        for y in _centres(terminal.bottom + MCON_BORDER, terminal.top - MCON_BORDER, MCON, MCON_PITCH):
            pen.square("mcon", x, y, MCON)
    reach = VIA // 2 + rule_nm("via.5a")
    if side == "top":
        pen.box("met1", terminal.left, terminal.bottom, terminal.right, track_y + reach)
    else:
        pen.box("met1", terminal.left, track_y - reach, terminal.right, terminal.top)
    xs = _centres(terminal.left + rule_nm("via.5a"), terminal.right - rule_nm("via.5a"), VIA, VIA + rule_nm("via.2"))
    for x in xs:
        pen.square("via", x, track_y, VIA)
    return xs


def _track(pen, net, side, y, xs):
    return track_metal(pen, Track(net, side, y, list(xs)))


def draw_resistor(cell, kind, width, length, first, second, x0=0, y0=0):
    """A p+ poly resistor with `first` on a track above it and `second` on one below.

    A resistor longer than 40 um is folded into an odd number of straight segments joined
    by li1 at alternate ends. x0, y0 is the lower-left corner of the core, in dbu.
    """
    check_resistor(kind, width, length)
    _check_nets(first, second)
    pen = _Pen(cell)
    w = nm(width)
    lengths = segment_lengths(length)
    count = len(lengths)
    span = count * w + (count - 1) * SEGMENT_GAP
    narrow = rule_nm(f"{MARKERS[kind]}.1a") - span
    margin = max(MARKER_MARGIN, (narrow + 9) // 10 * 5)
    left = x0 + margin
    poly_bottom = y0 + TRACK + TRACK_GAP + MARKER_MARGIN
    body_bottom = poly_bottom + TERMINAL
    poly_top = body_bottom + max(lengths) + TERMINAL

    # segments and their slotted terminals
    bottoms, tops, bodies = [], [], []
    for index, segment in enumerate(lengths):
        x = left + index * (w + SEGMENT_GAP)
        body = kdb.Box(x, body_bottom, x + w, body_bottom + segment)
        pen.box("poly", x, poly_bottom, x + w, body.top + TERMINAL)
        pen.box("polyres", body.left, body.bottom, body.right, body.top)
        bodies.append(body)
        bottoms.append(kdb.Box(x, poly_bottom, x + w, body_bottom))
        tops.append(kdb.Box(x, body.top, x + w, body.top + TERMINAL))
    for terminal in bottoms + tops:
        pen.box("li", terminal.left, terminal.bottom, terminal.right, terminal.top)
        for x in _centres(terminal.left + SLOT_BORDER, terminal.right - SLOT_BORDER, SLOT_WIDTH,
                          SLOT_WIDTH + SLOT_SPACE):
            pen.box("licon", x - SLOT_WIDTH // 2, terminal.bottom + SLOT_BORDER, x + SLOT_WIDTH // 2,
                    terminal.top - SLOT_BORDER)

    # folds: li1 across the gap, at the bottom after an even segment and at the top after an odd one
    for index in range(count - 1):
        ends = bottoms if index % 2 == 0 else tops
        joined = ends[index] + ends[index + 1]
        pen.box("li", joined.left, joined.bottom, joined.right, joined.top)

    # implants and markers
    outline = kdb.Box(left, poly_bottom, left + span, poly_top)
    for layer, grow in (("npc", NPC_MARGIN), ("psdm", PSDM_MARGIN)):
        pen.box(layer, *_corners(outline.enlarged(grow, grow)))
    pen.box(MARKERS[kind], *_corners(outline.enlarged(margin, MARKER_MARGIN)))

    # tracks
    top_y = poly_top + MARKER_MARGIN + TRACK_GAP + TRACK // 2
    bottom_y = y0 + TRACK // 2
    tracks = {
        (first, "top"): _track(pen, first, "top", top_y, _link(pen, tops[0], top_y, "top")),
        (second, "bottom"): _track(pen, second, "bottom", bottom_y, _link(pen, bottoms[-1], bottom_y, "bottom")),
    }

    element = Element(kind, RESISTORS[kind], float(width), float(length), 1, (first, second), bodies)
    return Passive(tracks, pen.extent, element)


def draw_capacitor(cell, width, length, count, top, bottom, x0=0, y0=0):
    """`count` MIM capacitors in parallel in one row, the top plate on a track above and the bottom below.

    Each top plate (met4 over the capm's via3 array) reaches up to a met3 island that carries
    it down to the top track; the shared met3 bottom plate reaches down to the bottom track.
    x0, y0 is the lower-left corner of the core, in dbu.
    """
    check_capacitor(width, length, count)
    _check_nets(top, bottom)
    pen = _Pen(cell)
    w, l = nm(width), nm(length)
    # Track.extent() leaves only 60 nm of met2 beside a via2, so each via2 row sits off its
    # track on met2 that reaches 85 nm past it (via2.4a).
    lift = VIA2 // 2 + rule_nm("via2.4a")

    # bottom plate and its via2 row
    bottom_y = y0 + TRACK // 2
    low_via_y = y0 + TRACK + TRACK_GAP + VIA2 // 2
    capm_bottom = low_via_y + VIA2 // 2 + CAPM_TO_VIA2
    capm_top = capm_bottom + l
    right = x0 + 2 * PLATE + count * w + (count - 1) * CAP_GAP
    pen.box("met3", x0, low_via_y - VIA2 // 2 - CUT_BORDER, right, capm_top + PLATE)

    # the island that brings the top plates down
    island_bottom = capm_top + PLATE + ISLAND_GAP
    via3_y = island_bottom + CUT_BORDER + VIA3 // 2
    high_via_y = via3_y + VIA3 + 2 * CUT_BORDER
    island_top = high_via_y + VIA2 // 2 + CUT_BORDER
    top_y = island_top + TRACK_GAP + TRACK // 2

    # capacitors, each with its via3 array and met4 top plate
    bodies, link_xs = [], []
    for index in range(count):
        left = x0 + PLATE + index * (w + CAP_GAP)
        body = kdb.Box(left, capm_bottom, left + w, capm_top)
        pen.box("capm", *_corners(body))
        bodies.append(body)
        xs = _centres(body.left + VIA3_INSET, body.right - VIA3_INSET, VIA3, VIA3_PITCH)
        ys = _centres(body.bottom + VIA3_INSET, body.top - VIA3_INSET, VIA3, VIA3_PITCH)
        for x in xs:
            for y in ys:
                pen.square("via3", x, y, VIA3)
        half = VIA3 // 2 + CUT_BORDER
        pen.box("met4", xs[0] - half, ys[0] - half, xs[-1] + half, via3_y + half)
        centre = body.center().x
        centre -= centre % 5
        link_xs += [centre + offset for offset in TOP_VIA_OFFSETS]

    for x in link_xs:
        pen.square("via3", x, via3_y, VIA3)
        pen.square("via2", x, high_via_y, VIA2)
        pen.square("via2", x, low_via_y, VIA2)
    pen.box("met3", link_xs[0] - VIA2 // 2 - CUT_BORDER, island_bottom, link_xs[-1] + VIA2 // 2 + CUT_BORDER,
            island_top)

    # tracks, each joined to its via2 row within the track's own extent
    tracks = {
        (top, "top"): _track(pen, top, "top", top_y, link_xs),
        (bottom, "bottom"): _track(pen, bottom, "bottom", bottom_y, link_xs),
    }
    start, end = tracks[(top, "top")].extent()
    pen.box("met2", start, high_via_y - lift, end, top_y)
    pen.box("met2", start, bottom_y, end, low_via_y + lift)

    element = Element("mim", CAPACITOR, float(width), float(length), count, (top, bottom), bodies)
    return Passive(tracks, pen.extent, element)
