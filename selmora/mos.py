"""Thick-oxide MOS rows: fingers, contacts, gate heads and the metal that joins them."""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import rules
from .cell import Cell, Device
from .rules import CONTACT, CONTACT_PITCH, LI_END, MCON, MCON_PITCH, VIA, VIA2, nm, rule_nm

DEVICES = {
    "n": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "implant": "nsdm", "tip": "hvntm", "body": "VSS"},
    "p": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "implant": "psdm", "tip": None, "body": "VDD"},
}

# contacted source or drain region, gate to gate: licon and licon.11 on both sides
# (0.28 um) with 30 nm to spare
REGION = 310
STUB = VIA + 2 * rule_nm("via.4a")      # met1 column
TRACK = VIA + 2 * rule_nm("m2.5")       # met2 track
TRACK_PITCH = 500
# poly licon above the diffusion edge: licon.14 asks 0.19 um, and Magic asks 0.235 um
# to p diffusion, so one value serves both devices
HEAD_LICON = 250
HEAD_TOP = 500        # poly head above the diffusion edge
CHANNEL_GAP = 300     # head top to the first track's edge


@dataclass
class Track:
    net: str
    side: str          # "top" or "bottom"
    y: int             # centre, dbu
    xs: list = field(default_factory=list)   # via centres

    def extent(self):
        half = VIA // 2 + rule_nm("m2.5")
        return min(self.xs) - half, max(self.xs) + half


@dataclass
class Row:
    """What draw_row leaves behind for the caller to finish: tracks and extents."""
    tracks: dict
    core: kdb.Box        # diffusion, poly, li and met1 of the row, without tracks
    finger_boxes: list
    regions: list
    pitch: int = TRACK_PITCH

    def reach(self, side):
        return channel_reach(sum(1 for (_, track_side) in self.tracks if track_side == side), self.pitch)


def channel_reach(tracks, pitch=TRACK_PITCH):
    """How far a channel of this many tracks extends past the diffusion edge, in dbu."""
    return HEAD_TOP + CHANNEL_GAP + max(tracks, 1) * pitch - (pitch - TRACK)


STRAP = 330           # met3 strap joining tracks of one net
STRAP_PITCH = 700
STRAP_MARGIN = 600    # row core to the first strap


def check_kit(kit):
    if kit != rules.KIT:
        raise ValueError(f"kit {kit!r} is not supported; selmora draws for {rules.KIT} ({rules.PDK}) only")


def whole_number(name, value, least, most=None):
    """Refuses anything but an int (a bool is not one) from least to most."""
    if type(value) is not int or value < least or (most is not None and value > most):
        span = f"of at least {least}" if most is None else f"from {least} to {most}"
        raise ValueError(f"{name} must be a whole number {span}, not {value!r}")
    return value


def check_size(kind, width, length, kit=rules.KIT):
    check_kit(kit)
    if kind not in DEVICES:
        raise ValueError(f"device kind {kind!r} is not one of {sorted(DEVICES)}")
    for name, value in (("width", width), ("length", length)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise TypeError(f"{name} must be a number in um, not {value!r}")
    nm(width)
    nm(length)
    if length < rules.rule("hvpoly.13") - 1e-9:
        raise ValueError(f"gate length {length} um is under {rules.rule('hvpoly.13')} um (hvpoly.13)")
    if width < rules.rule("nhv_model.wmin") - 1e-9:
        raise ValueError(
            f"finger width {width} um is under {rules.rule('nhv_model.wmin')} um, "
            "the least width binned in the g5v0d10v5 models (nhv_model.wmin)"
        )


def _licon_column(count_span, size, pitch, margin):
    """Centres of contacts spread over a span, at least `pitch` apart."""
    count = (count_span - 2 * margin - size) // pitch + 1
    if count < 1:
        raise ValueError("no room for a contact")
    used = size + (count - 1) * pitch
    start = (count_span - used) // 2
    start -= start % 5
    return [start + size // 2 + i * pitch for i in range(count)]


class ContactColumn:
    """The licon, li1 and mcon over one source or drain region of a finger `width` dbu wide.

    Heights are from the diffusion's lower edge; metal_low and metal_high bound the met1 that
    lands on the mcon.
    """

    def __init__(self, width):
        half = CONTACT // 2
        self.licon_ys = _licon_column(width, CONTACT, CONTACT_PITCH, rule_nm("licon.5c"))
        self.li_low = self.licon_ys[0] - half - LI_END
        self.li_high = self.licon_ys[-1] + half + LI_END
        self.mcon_ys = [self.li_low + y for y in _licon_column(self.li_high - self.li_low, MCON, MCON_PITCH, 0)]
        self.metal_low = self.mcon_ys[0] - MCON // 2 - rule_nm("m1.5")
        self.metal_high = self.mcon_ys[-1] + MCON // 2 + rule_nm("m1.5")

    def draw(self, cell, x, y0):
        half = CONTACT // 2
        for y in self.licon_ys:
            cell.square("licon", x, y0 + y, CONTACT)
        cell.box("li", x - half, y0 + self.li_low, x + half, y0 + self.li_high)
        for y in self.mcon_ys:
            cell.square("mcon", x, y0 + y, MCON)


def gate_head(cell, left, length, y0, width, side):
    """A finger's poly with its contacted head on `side` of the diffusion; returns the licon's y."""
    half = CONTACT // 2
    x = left + length // 2
    if side == "top":
        cell.box("poly", left, y0 - rule_nm("poly.8"), left + length, y0 + width + HEAD_TOP)
        licon_y = y0 + width + HEAD_LICON + half
    else:
        cell.box("poly", left, y0 - HEAD_TOP, left + length, y0 + width + rule_nm("poly.8"))
        licon_y = y0 - HEAD_LICON - half
    cell.square("licon", x, licon_y, CONTACT)
    cell.square("npc", x, licon_y, CONTACT + 2 * rule_nm("licon.15"))
    cell.box("li", x - half, licon_y - half - LI_END, x + half, licon_y + half + LI_END)
    cell.square("mcon", x, licon_y, MCON)
    return licon_y


def track_metal(cell, track):
    start, end = track.extent()
    cell.box("met2", start, track.y - TRACK // 2, end, track.y + TRACK // 2)
    return track


def draw_row(cell, kind, width, length, gates, regions, sides, track_order, x0=0, y0=0, shielded=(),
             track_pitch=TRACK_PITCH):
    """Draws one row of fingers.

    gates: per finger, (device name, gate net), or None for a break in the diffusion;
    regions: per source/drain region, its net (one more than the fingers); sides:
    net -> sides ("top", "bottom") whose tracks it reaches, and for a gate net the side
    of its heads; track_order: per side, the nets from the row outward; shielded: gate
    nets whose li1 and met1 run on over the whole finger, to screen each source/drain
    region from the next; track_pitch: of the tracks in both channels.
    """
    check_size(kind, width, length)
    if len(regions) != len(gates) + 1:
        raise ValueError("a row needs exactly one more source/drain region than fingers")
    spec = DEVICES[kind]
    w, l = nm(width), nm(length)
    pitch = l + REGION
    fingers = len(gates)
    right = x0 + fingers * pitch + REGION

    # diffusion, split at breaks, implant, tip implant
    start = x0
    for index, gate in enumerate(gates):
        if gate is None:
            if index == 0 or index == fingers - 1 or gates[index - 1] is None:
                raise ValueError("a break must sit between two fingers, and breaks must not touch")
            end = x0 + index * pitch + REGION
            cell.box("diff", start, y0, end, y0 + w)
            start = end + l
    cell.box("diff", start, y0, right, y0 + w)
    enclose = rule_nm("nsd.5a")
    cell.box(spec["implant"], x0 - enclose, y0 - enclose, right + enclose, y0 + w + enclose)
    if spec["tip"]:
        tip = rule_nm("hvntm.3")
        cell.box(spec["tip"], x0 - tip, y0 - tip, right + tip, y0 + w + tip)

    # tracks
    tracks = {}
    for side in ("top", "bottom"):
        for index, net in enumerate(track_order.get(side, [])):
            offset = HEAD_TOP + CHANNEL_GAP + TRACK // 2 + index * track_pitch
            y = y0 + w + offset if side == "top" else y0 - offset
            tracks[(net, side)] = Track(net, side, y)

    def stub(x, y_from, net, reach):
        """met1 column from y_from to every track of `net` on the given sides, with vias."""
        low, high = y_from
        for side in reach:
            track = tracks.get((net, side))
            if track is None:
                raise ValueError(f"net {net} has no {side} track")
            track.xs.append(x)
            if side == "top":
                high = max(high, track.y + VIA // 2 + rule_nm("via.5a"))
            else:
                low = min(low, track.y - VIA // 2 - rule_nm("via.5a"))
            cell.square("via", x, track.y, VIA)
        cell.box("met1", x - STUB // 2, low, x + STUB // 2, high)

    # source and drain regions
    column = ContactColumn(w)
    for index, net in enumerate(regions):
        x = x0 + index * pitch + REGION // 2
        column.draw(cell, x, y0)
        reach = [side for side in ("top", "bottom") if (net, side) in tracks]
        stub(x, (y0 + column.metal_low, y0 + column.metal_high), net, reach)

    # gates
    finger_boxes = []
    for index, gate in enumerate(gates):
        if gate is None:
            continue
        device, net = gate
        left = x0 + index * pitch + REGION
        x = left + l // 2
        side = sides[net][0]
        licon_y = gate_head(cell, left, l, y0, w, side)
        low, high = licon_y - MCON // 2 - rule_nm("m1.5"), licon_y + MCON // 2 + rule_nm("m1.5")
        if net in shielded:
            low, high = (y0, high) if side == "top" else (low, y0 + w)
            cell.box("li", x - CONTACT // 2, low, x + CONTACT // 2, high)
        stub(x, (low, high), net, (side,))
        finger_boxes.append((device, kdb.Box(left, y0, left + l, y0 + w), index))

    # track metal
    for track in tracks.values():
        if not track.xs:
            raise ValueError(f"track {track.net} ({track.side}) has nothing on it")
        track_metal(cell, track)

    core = kdb.Box(x0, y0 - HEAD_TOP, right, y0 + w + HEAD_TOP)
    return Row(tracks, core, finger_boxes, list(regions), track_pitch)


def add_devices(cell, kind, width, length, rows, devices, body):
    """Turns drawn fingers into netlist devices and checks that each finger agrees.

    devices: name -> (drain net, gate net, source net); a dummy has drain equal to source.
    """
    model = DEVICES[kind]["model"]
    found = {}
    for row in rows:
        for name, box, index in row.finger_boxes:
            drain, gate, source = devices[name]
            sides = {row.regions[index], row.regions[index + 1]}
            if sides != {drain, source}:
                raise ValueError(f"finger {index} of {name} sits between {sorted(sides)}, not {drain} and {source}")
            found.setdefault(name, []).append(box)
    for name, boxes in found.items():
        drain, gate, source = devices[name]
        cell.devices.append(Device(
            name=name, model=model, drain=drain, gate=gate, source=source, body=body,
            width=width, length=length, fingers=len(boxes), gate_boxes=boxes,
        ))


def join_tracks(cell, rows, skip=()):
    """Joins the tracks of each net that has more than one with met3 straps at both ends."""
    tracks = {}
    for row in rows:
        for (net, _), track in row.tracks.items():
            if net not in skip:
                tracks.setdefault(net, []).append(track)
    left = min(row.core.left for row in rows)
    right = max(row.core.right for row in rows)
    joined = [net for net, group in tracks.items() if len(group) > 1]
    for index, net in enumerate(joined):
        xs = (left - STRAP_MARGIN - index * STRAP_PITCH, right + STRAP_MARGIN + index * STRAP_PITCH)
        ys = [track.y for track in tracks[net]]
        via = VIA2 // 2
        for x in xs:
            cell.box("met3", x - STRAP // 2, min(ys) - via - rule_nm("m3.4"), x + STRAP // 2, max(ys) + via + rule_nm("m3.4"))
            for y in ys:
                cell.square("via2", x, y, VIA2)
        for y in ys:
            reach = via + rule_nm("via2.4a")
            cell.box("met2", xs[0] - reach, y - TRACK // 2, xs[1] + reach, y + TRACK // 2)
    return joined


def mos(kind="n", width=2.0, length=0.5, fingers=2, dummies=0, name=None, body=None, kit=rules.KIT):
    """One transistor of `fingers` fingers inside its own guard ring.

    An nfet sits in a p-tap ring and a pfet in an n-well with its n-tap ring. Ports
    D G S and the body; dummy fingers at each end have their gate on the body and
    both sides on S.
    """
    check_size(kind, width, length, kit)
    body = body or DEVICES[kind]["body"]
    if name is None:
        name = f"{kind}fet_w{_tag(width)}_l{_tag(length)}_nf{fingers}" + (f"_d{dummies}" if dummies else "")
    if body in ("D", "G", "S"):
        raise ValueError(f"body net {body} is also a signal net of the device")
    cell = Cell(name)
    row = draw_mos(cell, kind, width, length, fingers, dummies, body)
    finish_cell(cell, kind, [row], body, ("D", "G", "S"))
    return cell


def draw_mos(cell, kind, width, length, fingers, dummies, body, nets=("D", "G", "S"), device="M1", x0=0, y0=0):
    """One device as a row with its tracks and netlist entries, but no ring.

    The source may be the body net, as for a device whose source sits on its
    guard ring's rail.
    """
    whole_number("fingers", fingers, 1)
    whole_number("dummies", dummies, 0)
    drain, gate, source = nets
    if body in (drain, gate):
        raise ValueError(f"body net {body} is also a signal net of the device")

    # With an odd finger count the row ends on a drain, so the right-hand dummies sit on it.
    end = source if fingers % 2 == 0 else drain
    dummy = "MD" if device == "M1" else f"{device}D"
    left_dummy, right_dummy = dummy, dummy if end == source else f"{dummy}D"
    gates = [(left_dummy, body)] * dummies + [(device, gate)] * fingers + [(right_dummy, body)] * dummies
    regions = [source] * dummies + [(source if i % 2 == 0 else drain) for i in range(fingers + 1)] + [end] * dummies
    sides = {gate: ("top",), drain: ("top",), source: ("bottom",)}
    sides.setdefault(body, ("top",))
    top = [drain, gate] + ([body] if dummies and body != source else [])
    row = draw_row(cell, kind, width, length, gates, regions, sides, {"top": top, "bottom": [source]}, x0, y0)
    devices = {device: (drain, gate, source), left_dummy: (source, body, source), right_dummy: (end, body, end)}
    add_devices(cell, kind, width, length, [row], devices, body)
    return row


def guard_ring(cell, kind, net, guards):
    from .ring import nwell_ring, ptap_ring

    if kind == "n":
        return ptap_ring(cell, net=net, guards=guards)
    return nwell_ring(cell, net=net, guards=guards, filled=True)


def finish_cell(cell, kind, rows, body, ports):
    """Guard ring, the body's tracks run out to it, a pin for every port; returns the ring."""
    ring = guard_ring(cell, kind, body, cell.name)
    finish_tracks(cell, rows, ring, body)
    for net in ports:
        pin_track(cell, rows, net)
    cell.ports = [*ports, body]
    return ring


def finish_tracks(cell, rows, ring, body):
    """Runs the body's tracks out to the ring and drops vias onto its met1."""
    for row in rows:
        for (net, side), track in row.tracks.items():
            if net != body:
                continue
            half = TRACK // 2
            left_x = ring.inner.left - ring.width // 2
            right_x = ring.inner.right + ring.width // 2
            reach = VIA // 2 + rule_nm("m2.5")
            cell.box("met2", left_x - reach, track.y - half, right_x + reach, track.y + half)
            for x in (left_x, right_x):
                cell.square("via", x, track.y, VIA)


def pin_track(cell, rows, net):
    track = next(t for row in rows for (n, _), t in row.tracks.items() if n == net)
    start, end = track.extent()
    x = (start + end) // 2
    x -= x % 5
    cell.pin(net, "met2", kdb.Box(x - 80, track.y - 80, x + 80, track.y + 80))


def _tag(value):
    return f"{value:g}".replace(".", "p")
