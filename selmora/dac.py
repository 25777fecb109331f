"""Binary-weighted current array with steered drains, in its own p-tap ring."""

from .cell import Cell
from .mos import (HEAD_TOP, REGION, STUB, add_devices, channel_reach, check_size, draw_row, finish_cell,
                  join_tracks, whole_number, _tag)
from .ring import tap_strips
from .rules import KIT, nm

ROW_GAP = 1200        # room for a p-tap strip between rows
JUMP_GAP = 400        # unit row diffusion to the switch row's first track
SPARE = "spare"


def bit_counts(bits):
    """Units per weight: one spare unit, always dumped, and 2**b units for bit b."""
    whole_number("bits", bits, 1, 8)
    return {SPARE: 1, **{bit: 2 ** bit for bit in range(bits)}}


def placement(bits, rows):
    """Weight of every element, row by row, as a list of rows.

    An element is half a unit (two fingers on one drain), so every weight has an even
    number of elements. Elements are placed in pairs that are point-symmetric about
    the middle of the array, so every weight's centroid falls on that middle. The
    pairs are handed out along the ruler sequence (the trailing zeros of 1, 2, 3 ...),
    which spreads every weight evenly over the array: the MSB takes every other pair,
    the next bit every fourth, and so on.
    """
    counts = bit_counts(bits)
    elements = 2 * sum(counts.values())
    if whole_number("rows", rows, 1) and elements % rows:
        raise ValueError(f"rows must be a whole number that divides {elements} elements, not {rows!r}")
    columns = elements // rows
    if rows % 2 and columns % 2:
        raise ValueError(f"{rows} rows of {columns} elements leave a middle element with no partner")

    positions = [(row, column) for row in range(rows) for column in range(columns)]
    pairs = [(row, column) for row, column in positions if (row, column) < (rows - 1 - row, columns - 1 - column)]
    grid = [[None] * columns for _ in range(rows)]
    for index, (row, column) in enumerate(pairs):
        zeros = ((index + 1) & -(index + 1)).bit_length() - 1
        weight = SPARE if zeros == bits else bits - 1 - zeros
        grid[row][column] = weight
        grid[rows - 1 - row][columns - 1 - column] = weight
    return grid


def drain_net(weight):
    return "DUMP" if weight == SPARE else f"X{weight}"


def binary_array(bits=6, width=2.0, length=1.0, rows=4, dummies=1, name=None, kit=KIT):
    """Current array of 2**bits - 1 units plus a spare, each element with its own switches.

    An element is half a unit: two fingers on the common gate line VG with their
    drain X between them. Right under it, in a switch row of the same pitch, sit its
    two switches with X between them: MON (gate B<b>) to OUT and MOFF (gate NB<b>) to
    DUMP. A short met1 jumper joins the two X regions. Every element therefore has
    the same small X node whatever its bit, so the pole at X, and the phase of the
    output, do not move with the code, and the gate line carries the same load at
    every code. The spare element drains to DUMP and its switch slot holds an off
    device to OUT, so it loads the rails as the others do.
    """
    check_size("n", width, length, kit)
    whole_number("dummies", dummies, 1)
    grid = placement(bits, rows)
    if name is None:
        name = f"binary_array_b{bits}_w{_tag(width)}_l{_tag(length)}"
    cell = Cell(name)
    body = "VSS"
    w = nm(width)

    # heights: unit row, jumper gap, switch row, tap strip gap
    unit_top = ["VG", body]
    switch_top = [f"B{bit}" for bit in range(bits - 1, -1, -1)]
    switch_bottom = ["OUT", "DUMP", *[f"NB{bit}" for bit in range(bits - 1, -1, -1)], body]
    switch_drop = JUMP_GAP + channel_reach(len(switch_top)) + w
    pitch = channel_reach(len(unit_top)) + w + switch_drop + channel_reach(len(switch_bottom)) + ROW_GAP

    sides = {"VG": ("top",), body: ("bottom",), "OUT": ("bottom",), "DUMP": ("bottom",)}
    sides.update({f"B{bit}": ("top",) for bit in range(bits)})
    sides.update({f"NB{bit}": ("bottom",) for bit in range(bits)})
    unit_sides = {**sides, body: ("top",)}
    devices = {"MD": (body, body, body), "MDS": ("OUT", body, "OUT"), "MDSD": ("DUMP", body, "DUMP")}
    serial = {}
    units, switches = [], []
    for index, weights in enumerate(grid):
        y_unit = -index * pitch
        unit_gates = [("MD", body)] * dummies
        unit_regions = [body] * dummies + [body]
        switch_gates, switch_regions = [], []
        for column, weight in enumerate(weights):
            number = serial[weight] = serial.get(weight, -1) + 1
            tag = "S" if weight == SPARE else str(weight)
            unit, on, off = f"MU{tag}_{number}", f"MON{tag}_{number}", f"MOFF{tag}_{number}"
            middle = "DUMP" if weight == SPARE else f"X{weight}_{number}"
            unit_gates += [(unit, "VG"), (unit, "VG")]
            unit_regions += [middle, body]
            devices[unit] = (middle, "VG", body)

            # switch slot, mirrored on every other column so neighbours share OUT or DUMP
            if weight == SPARE:
                on_gate, off_gate = (on, body), (off, body)
                devices[on] = ("OUT", body, "DUMP")
                devices[off] = ("DUMP", body, "DUMP")
            else:
                on_gate, off_gate = (on, f"B{weight}"), (off, f"NB{weight}")
                devices[on] = ("OUT", f"B{weight}", middle)
                devices[off] = ("DUMP", f"NB{weight}", middle)
            if column % 2 == 0:
                switch_gates += [on_gate, off_gate]
                switch_regions += (["OUT"] if column == 0 else []) + [middle, "DUMP"]
            else:
                switch_gates += [off_gate, on_gate]
                switch_regions += [middle, "OUT"]
        unit_gates += [("MD", body)] * dummies
        unit_regions += [body] * dummies
        left, right = switch_regions[0], switch_regions[-1]
        switch_gates = [("MDS", body)] * dummies + switch_gates + [("MDS" if right == "OUT" else "MDSD", body)] * dummies
        switch_regions = [left] * dummies + switch_regions + [right] * dummies

        units.append(draw_row(cell, "n", width, length, unit_gates, unit_regions, unit_sides,
                              {"top": unit_top}, y0=y_unit))
        present = {net for gate in switch_gates for net in gate[1:]} | set(switch_regions)
        order = {"top": [net for net in switch_top if net in present],
                 "bottom": [net for net in switch_bottom if net in present]}
        # The switch gates screen X from OUT and DUMP: the coupling of an off element's X
        # to OUT otherwise leaks into the output and turns its phase at low codes.
        switches.append(draw_row(cell, "n", width, length, switch_gates, switch_regions, sides, order,
                                 y0=y_unit - switch_drop, shielded=set(sides) - {"VG", "OUT", "DUMP"}))

        # X jumpers, region by region
        unit_row, switch_row = units[-1], switches[-1]
        for position, net in enumerate(unit_regions):
            if net == body:
                continue
            x = position * (nm(length) + REGION) + REGION // 2
            # from the middle of one diffusion to the middle of the other, so that the
            # jumper lands on both contact columns whatever the width
            cell.box("met1", x - STUB // 2, switch_row.core.top - HEAD_TOP - w // 2,
                     x + STUB // 2, unit_row.core.bottom + HEAD_TOP + w // 2)

    add_devices(cell, "n", width, length, [*units, *switches], devices, body)
    rows_drawn = [row for pair in zip(units, switches) for row in pair]
    join_tracks(cell, rows_drawn, skip=(body,))

    ports = ["OUT", "DUMP", "VG", *[f"B{bit}" for bit in range(bits)], *[f"NB{bit}" for bit in range(bits)]]
    ring = finish_cell(cell, "n", rows_drawn, body, ports)
    gaps = [(upper.core.bottom + HEAD_TOP - upper.reach("bottom") + lower.core.top - HEAD_TOP + lower.reach("top")) // 2
            for upper, lower in zip(switches, units[1:])]
    tap_strips(cell, ring, gaps)
    return cell
