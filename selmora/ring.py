"""Guard rings of tap, contacted along their whole length."""

from dataclasses import dataclass

import klayout.db as kdb

from .cell import RingLabel
from .rules import CONTACT, CONTACT_PITCH, MCON, MCON_PITCH, TAP_ENCLOSURE, rule_nm

TAP_WIDTH = CONTACT + 2 * TAP_ENCLOSURE
CLEARANCE = 400       # from everything inside to the ring's tap


@dataclass
class Ring:
    inner: kdb.Box
    outer: kdb.Box
    width: int
    net: str


def _spread(start, end, size, pitch):
    """Contacts of `size` from start to end, evenly spread, at least `pitch` apart."""
    span = end - start
    count = (span - size) // pitch + 1
    if count < 1:
        return []
    if count == 1:
        return [start + span // 2]
    step = (span - size) // (count - 1)
    step -= step % 5
    used = size + (count - 1) * step
    first = start + (span - used) // 2 + size // 2
    first -= first % 5
    return [first + i * step for i in range(count)]


def _sides(inner, width):
    outer = inner.enlarged(width, width)
    return outer, [
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.Box(outer.left, inner.top, outer.right, outer.top),
        kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


KINDS = {
    "ptap": {"implant": "psdm"},
    "ntap": {"implant": "nsdm"},
}


def tap_ring(cell, kind, net, guards=None, inner=None, clearance=CLEARANCE):
    """A closed tap ring around `inner` (default: everything drawn so far).

    The ring carries tap, its implant, licon and mcon along its whole length, li1
    and met1 over it, a port label for its net and a ring label naming the net and
    the group it guards.
    """
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is not one of {sorted(KINDS)}")
    if not net:
        raise ValueError("a guard ring needs a net")
    if inner is None:
        drawn = cell.bbox()
        if drawn.empty():
            raise ValueError("nothing to guard: the cell is empty and no region was given")
        inner = drawn.enlarged(clearance, clearance)
    inner = kdb.Box(*(value - value % 5 for value in (inner.left, inner.bottom, inner.right, inner.top)))
    outer, sides = _sides(inner, TAP_WIDTH)
    for side in sides:
        for layer in ("tap", "li", "met1"):
            cell.box(layer, side.left, side.bottom, side.right, side.top)

    # implant
    enclose = rule_nm("nsd.5a")
    _, implant = _sides(inner.enlarged(-enclose, -enclose), TAP_WIDTH + 2 * enclose)
    for side in implant:
        cell.box(KINDS[kind]["implant"], side.left, side.bottom, side.right, side.top)

    # contacts: licon along the whole ring, mcon over them
    middle = TAP_WIDTH // 2
    for layer, size, pitch in (("licon", CONTACT, CONTACT_PITCH), ("mcon", MCON, MCON_PITCH)):
        xs = _spread(outer.left + TAP_ENCLOSURE, outer.right - TAP_ENCLOSURE, size, pitch)
        for x in xs:
            for y in (outer.bottom + middle, outer.top - middle):
                cell.square(layer, x, y, size)
        corner = TAP_ENCLOSURE + pitch
        ys = _spread(outer.bottom + corner, outer.top - corner, size, pitch)
        for y in ys:
            for x in (outer.left + middle, outer.right - middle):
                cell.square(layer, x, y, size)

    # labels
    pin = kdb.Box(outer.left, inner.bottom + (inner.height() // 2) - 200, inner.left, inner.bottom + inner.height() // 2 + 200)
    pin = kdb.Box(pin.left, pin.bottom - pin.bottom % 5, pin.right, pin.top - pin.top % 5)
    cell.pin(net, "met1", pin)
    cell.add_ring_label(RingLabel(kind, net, guards or cell.name, outer))
    return Ring(inner, outer, TAP_WIDTH, net)


def ptap_ring(cell, net="VSS", guards=None, inner=None):
    """A p-tap ring in the substrate, with the thick-oxide marker over it and all it holds."""
    ring = tap_ring(cell, "ptap", net, guards, inner)
    hvi = rule_nm("hvdifftap.22")
    cell.box("hvi", *_corners(ring.outer.enlarged(hvi, hvi)))
    return ring


def nwell_ring(cell, net="VDD", guards=None, inner=None, filled=True):
    """An n-tap ring in n-well.

    With filled set the n-well covers everything inside the ring, as a PMOS group
    needs; otherwise the well lies under the ring only, as around a deep n-well.
    The thick-oxide marker covers the well.
    """
    well = rule_nm("hvdifftap.19")
    # An open well reaches inward past the ring, so what it guards must clear it by
    # the n+ diff and p+ tap spacings to hv n-well.
    clearance = CLEARANCE if filled else well + max(rule_nm("hvdifftap.18"), rule_nm("hvdifftap.20"))
    ring = tap_ring(cell, "ntap", net, guards, inner, clearance)
    outer = ring.outer.enlarged(well, well)
    if filled:
        cell.box("nwell", *_corners(outer))
    else:
        inside = ring.inner.enlarged(-well, -well)
        for side in _sides(inside, (outer.right - inside.right))[1]:
            cell.box("nwell", *_corners(side))
    cell.box("hvi", *_corners(outer))
    return ring


def _corners(box):
    return box.left, box.bottom, box.right, box.top


def tap_strips(cell, ring, ys, kind="ptap"):
    """Tap strips across the inside of a ring at the given heights, joined to it.

    A wide group needs them to keep every n diffusion within LU.2 of a p-tap.
    """
    half = TAP_WIDTH // 2
    enclose = rule_nm("nsd.5a")
    left, right = ring.inner.left, ring.inner.right
    for y in ys:
        y -= y % 5
        for layer in ("tap", "li", "met1"):
            cell.box(layer, left, y - half, right, y + half)
        cell.box(KINDS[kind]["implant"], left - enclose, y - half - enclose, right + enclose, y + half + enclose)
        for layer, size, pitch in (("licon", CONTACT, CONTACT_PITCH), ("mcon", MCON, MCON_PITCH)):
            for x in _spread(left + size + TAP_ENCLOSURE, right - size - TAP_ENCLOSURE, size, pitch):
                cell.square(layer, x, y, size)
