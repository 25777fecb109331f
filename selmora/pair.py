"""Common-centroid differential pair with dummies, in its own p-tap ring."""

from .cell import Cell
from .mos import add_devices, check_size, draw_row, finish_tracks, pin_track, _tag
from .ring import ptap_ring
from .rules import KIT

PORTS = ("DA", "DB", "GA", "GB", "S")


def centroid_pattern(pattern):
    """Checks a unit pattern such as ABBA and returns it.

    Every unit is a pair of fingers with the drain between them, so neighbouring
    units share a source. A one-row pattern must be a palindrome with A and B in
    equal numbers, which puts both centroids at the row's middle; ABBA is also the
    first row of an ABBA over BAAB stack.
    """
    if not isinstance(pattern, str) or not pattern or set(pattern) - {"A", "B"}:
        raise ValueError(f"pattern {pattern!r} must be a string of A and B units")
    if pattern.count("A") != pattern.count("B"):
        raise ValueError(f"pattern {pattern} has unequal numbers of A and B units")
    if pattern != pattern[::-1]:
        raise ValueError(f"pattern {pattern} is not symmetric, so the centroids of A and B differ")
    return pattern


def pair(kind="n", width=6.0, length=3.0, pattern="ABBA", fingers_per_unit=4, dummies=1, name=None, body="VSS", kit=KIT):
    """Pair of devices MA (gate GA, drain DA) and MB (gate GB, drain DB) on a shared source S.

    A gates and drains leave at the top, B gates and drains at the bottom, and the
    source leaves on both sides, so each device sees the mirror image of the other's
    wiring.
    """
    check_size(kind, width, length, kit)
    centroid_pattern(pattern)
    if not isinstance(fingers_per_unit, int) or isinstance(fingers_per_unit, bool) or fingers_per_unit < 2 or fingers_per_unit % 2:
        raise ValueError(f"fingers_per_unit must be an even whole number of at least 2, not {fingers_per_unit!r}")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise ValueError(f"a matched pair needs at least one dummy at each end, not {dummies!r}")
    if body in PORTS:
        raise ValueError(f"body net {body} is also a signal net of the pair")
    if name is None:
        name = f"pair_{kind}_w{_tag(width)}_l{_tag(length)}_{pattern.lower()}{fingers_per_unit}"
    cell = Cell(name)

    gates = [("MD", body)] * dummies
    regions = ["S"] * dummies + ["S"]
    for unit in pattern:
        for finger in range(fingers_per_unit):
            gates.append((f"M{unit}", f"G{unit}"))
            regions.append(f"D{unit}" if finger % 2 == 0 else "S")
    gates += [("MD", body)] * dummies
    regions += ["S"] * dummies

    sides = {"GA": ("top",), "DA": ("top",), "GB": ("bottom",), "DB": ("bottom",), "S": ("top", "bottom"), body: ("top",)}
    order = {"top": ["S", "DA", "GA", body], "bottom": ["S", "DB", "GB"]}
    row = draw_row(cell, kind, width, length, gates, regions, sides, order)
    devices = {"MA": ("DA", "GA", "S"), "MB": ("DB", "GB", "S"), "MD": ("S", body, "S")}
    add_devices(cell, kind, width, length, row.finger_boxes, regions, devices, body)

    ring = ptap_ring(cell, net=body, guards=name)
    finish_tracks(cell, row, ring, body)
    for net in PORTS:
        pin_track(cell, row, net)
    cell.ports = [*PORTS, body]
    return cell
