"""Deep n-well isolation: an isolated p-well with its own taps, ringed by n-well."""

import klayout.db as kdb

from .cell import Cell
from .mos import REGION, TRACK, draw_mos, finish_tracks, pin_track
from .pair import PORTS as PAIR_PORTS, draw_pair
from .ring import CLEARANCE, TAP_WIDTH, _corners, _sides, ptap_ring, tap_ring
from .rules import KIT, nm, rule_nm

OVERLAP_OUTSIDE = 400   # n-well past the deep n-well edge
OVERLAP_INSIDE = 1030   # n-well inside the deep n-well edge
SUBSTRATE_GAP = 2000    # substrate p-tap ring to the isolation's n-well


def deep_nwell(cell, well_net="VSSA", net="VDD", guards=None, inner=None):
    """Isolates everything drawn so far (or `inner`) in a p-well over deep n-well.

    The p-well gets a p-tap ring on `well_net`. The deep n-well reaches past that ring
    far enough that the n-well band over its edge (0.4 um outside, 1.03 um inside)
    clears the p-tap by hvdifftap.20, and an n-tap ring on `net` sits in that band.
    Returns the p-tap ring, the n-tap ring and the n-well's outer box.
    """
    if not well_net or not net or well_net == net:
        raise ValueError(f"the isolated p-well and the n-well need two nets, not {well_net!r} and {net!r}")
    guards = guards or cell.name
    pwell_ring = tap_ring(cell, "ptap", well_net, guards, inner)

    # deep n-well and the n-well band over its edge
    band_inner = pwell_ring.outer.enlarged(rule_nm("hvdifftap.20"), rule_nm("hvdifftap.20"))
    dnwell = band_inner.enlarged(OVERLAP_INSIDE, OVERLAP_INSIDE)
    band_outer = dnwell.enlarged(OVERLAP_OUTSIDE, OVERLAP_OUTSIDE)
    cell.box("dnwell", *_corners(dnwell))
    for side in _sides(band_inner, band_outer.right - band_inner.right)[1]:
        cell.box("nwell", *_corners(side))

    # n-tap ring in the middle of the band
    band = band_outer.right - band_inner.right
    margin = (band - TAP_WIDTH) // 2
    margin -= margin % 5
    if margin < rule_nm("hvdifftap.19"):
        raise ValueError("the n-well band is too narrow for its n-tap")
    nwell_ring = tap_ring(cell, "ntap", net, guards, band_inner.enlarged(margin, margin))

    cell.box("hvi", *_corners(band_outer))
    return pwell_ring, nwell_ring, band_outer


def isolated_pair(name="dnw_pair", width=6.0, length=3.0, pattern="ABBA", fingers_per_unit=2,
                  substrate_width=2.0, substrate_length=0.5, substrate_fingers=4, kit=KIT):
    """An NMOS pair on an isolated p-well (VSSA) beside an nfet in the substrate (VSS).

    Ports DA DB GA GB S of the pair, VSSA, VDD of the n-well, and DS GS of the
    substrate nfet, whose source and body are VSS.
    """
    from .mos import check_size

    check_size("n", width, length, kit)
    check_size("n", substrate_width, substrate_length, kit)
    cell = Cell(name)

    # isolated pair
    rows = draw_pair(cell, "n", width, length, pattern, fingers_per_unit, 1, 1, "VSSA")
    pwell_ring, nwell_ring, isolation = deep_nwell(cell, "VSSA", "VDD", guards="pair")
    finish_tracks(cell, rows, pwell_ring, "VSSA")

    # substrate nfet to the left, in its own ring
    pitch = nm(substrate_length) + REGION
    core = (substrate_fingers + 2) * pitch + REGION
    x0 = isolation.left - SUBSTRATE_GAP - TAP_WIDTH - CLEARANCE - rule_nm("hvntm.3") - core
    x0 -= x0 % 5
    y0 = (isolation.bottom + isolation.top) // 2 - nm(substrate_width) // 2
    y0 -= y0 % 5
    row = draw_mos(cell, "n", substrate_width, substrate_length, substrate_fingers, 1, "VSS",
                   nets=("DS", "GS", "VSS"), device="MS", x0=x0, y0=y0)
    ring = ptap_ring(cell, "VSS", guards="substrate nfet", inner=_row_box(row).enlarged(CLEARANCE, CLEARANCE))
    finish_tracks(cell, [row], ring, "VSS")

    for net in PAIR_PORTS:
        pin_track(cell, rows, net)
    for net in ("DS", "GS"):
        pin_track(cell, [row], net)
    cell.ports = [*PAIR_PORTS, "VSSA", "VDD", "DS", "GS", "VSS"]
    return cell


def _row_box(row):
    """The row with its implants and tracks."""
    tip = rule_nm("hvntm.3")
    box = row.core.enlarged(tip, tip)
    for track in row.tracks.values():
        start, end = track.extent()
        box += kdb.Box(start, track.y - TRACK // 2, end, track.y + TRACK // 2)
    return box
