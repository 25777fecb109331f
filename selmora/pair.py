"""Common-centroid differential pair with dummies, in its own p-tap ring."""

from .cell import Cell
from . import rules
from .mos import (DEVICES, HEAD_TOP, add_devices, channel_reach, check_size, draw_row, finish_cell, join_tracks,
                  whole_number, _tag)
from .rules import KIT

PORTS = ("DA", "DB", "GA", "GB", "S")
ROW_GAP = 500         # between the facing tracks of two rows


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


def pair(kind="n", width=6.0, length=3.0, pattern="ABBA", fingers_per_unit=4, dummies=1, rows=1, name=None, body=None, kit=KIT):
    """Pair of devices MA (gate GA, drain DA) and MB (gate GB, drain DB) on a shared source S.

    A gates and drains leave at the top of each row, B gates and drains at the
    bottom, and the source leaves on both sides, so each device sees the mirror
    image of the other's wiring. With two rows the second row holds the pattern with
    A and B swapped (ABBA over BAAB), and met3 straps at both ends join each net's
    tracks.
    """
    check_size(kind, width, length, kit)
    body = body or DEVICES[kind]["body"]
    centroid_pattern(pattern)
    if whole_number("fingers_per_unit", fingers_per_unit, 2) % 2:
        raise ValueError(f"fingers_per_unit must be even, not {fingers_per_unit}")
    whole_number("dummies", dummies, 1)
    whole_number("rows", rows, 1, 2)
    if body in PORTS:
        raise ValueError(f"body net {body} is also a signal net of the pair")
    if name is None:
        name = f"pair_{kind}_w{_tag(width)}_l{_tag(length)}_{pattern.lower()}{fingers_per_unit}" + ("_2row" if rows == 2 else "")
    cell = Cell(name)

    drawn = draw_pair(cell, kind, width, length, pattern, fingers_per_unit, dummies, rows, body)

    finish_cell(cell, kind, drawn, body, PORTS)
    return cell


def draw_pair(cell, kind, width, length, pattern, fingers_per_unit, dummies, rows, body, x0=0, y0=0):
    """The pair's rows, devices and straps, with no ring; returns the rows."""
    sides = {"GA": ("top",), "DA": ("top",), "GB": ("bottom",), "DB": ("bottom",), "S": ("top", "bottom"), body: ("top",)}
    order = {"top": ["S", "DA", "GA", body], "bottom": ["S", "DB", "GB"]}
    swapped = pattern.translate(str.maketrans("AB", "BA"))
    drawn = []
    for row_pattern in [pattern, swapped][:rows]:
        gates, regions = _row_nets(row_pattern, fingers_per_unit, dummies, body)
        if drawn:
            facing = drawn[-1].core.bottom + HEAD_TOP - drawn[-1].reach("bottom") - ROW_GAP
            y0 = facing - channel_reach(len(order["top"])) - rules.nm(width)
        drawn.append(draw_row(cell, kind, width, length, gates, regions, sides, order, x0=x0, y0=y0))
    devices = {"MA": ("DA", "GA", "S"), "MB": ("DB", "GB", "S"), "MD": ("S", body, "S")}
    add_devices(cell, kind, width, length, drawn, devices, body)
    if rows > 1:
        join_tracks(cell, drawn, skip=(body,))
    return drawn


def _row_nets(pattern, fingers_per_unit, dummies, body):
    gates = [("MD", body)] * dummies
    regions = ["S"] * dummies + ["S"]
    for unit in pattern:
        for finger in range(fingers_per_unit):
            gates.append((f"M{unit}", f"G{unit}"))
            regions.append(f"D{unit}" if finger % 2 == 0 else "S")
    gates += [("MD", body)] * dummies
    regions += ["S"] * dummies
    return gates, regions
