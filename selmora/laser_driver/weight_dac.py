"""Weight DAC: a 6-bit binary array of always-biased unit mirrors, each steered to X or the dump."""

from ..schematic import Schematic
from ..place import Group, pattern, place, whole
from ..rules import KIT
from .common import add, inverter

BITS = 6


def check_code_width():
    if type(BITS) is not int or not 2 <= BITS <= 8:
        raise ValueError(f"code width {BITS!r} is out of range: the array is drawn for 2 to 8 magnitude bits")


def ports():
    return ["Y", "YR", "X", *[f"W{bit}" for bit in range(BITS)], "VCI", "VDD", "VSSA"]


def weight_dac(sizing, name):
    """The DAC of table [name]: name is square_dac or cube_dac.

    Units copy the input Y, and a unit that is on drains into X, the
    leg's input, so the correction goes through the same leg as the linear signal.
    The balancing array, fed with the offset alone at YR, is steered the other way,
    so X always gets 63 units of offset whatever the code and the laser's DC does
    not move with the weight.
    """
    check_code_width()
    table = sizing.table(name)
    cell = Schematic(name, ports())
    rail = "VSSA"

    def switch(label, drain, gate, node, factor):
        add(cell, table, label, "n", drain, gate, node, "switch", body=rail, factor=factor)

    for prefix, node in (("M", "Y"), ("R", "YR")):
        gate = node
        add(cell, table, f"{prefix}I", "n", node, node, rail, "input", body=rail)

        # the spare unit is always dumped, so every array has 64 units on its input
        add(cell, table, f"{prefix}US", "n", f"{prefix}_XS", gate, rail, "unit", body=rail)
        switch(f"{prefix}ONS", "X", rail, f"{prefix}_XS", 1)
        switch(f"{prefix}OFFS", "DUMP", "VDD", f"{prefix}_XS", 1)

        for bit in range(BITS):
            on, off = (f"W{bit}", f"NW{bit}") if prefix == "M" else (f"NW{bit}", f"W{bit}")
            add(cell, table, f"{prefix}U{bit}", "n", f"{prefix}_X{bit}", gate, rail, "unit", body=rail,
                factor=2 ** bit)
            switch(f"{prefix}ON{bit}", "X", on, f"{prefix}_X{bit}", 2 ** bit)
            switch(f"{prefix}OFF{bit}", "DUMP", off, f"{prefix}_X{bit}", 2 ** bit)

    logic = sizing.table("logic")
    for bit in range(BITS):
        inverter(cell, logic, f"MI{bit}", f"NW{bit}", f"W{bit}", rail=rail)

    # the dump sits at the level of X
    add(cell, table, "MDC", "n", "VDD", "VCI", "DUMP", "dump_cascode", body=rail)
    return cell


def unit_row(devices, prefix):
    """The array's units in common centroid between the two halves of its input device.

    Every bit from 2 up is made of two-finger elements in pairs placed point-symmetric about
    the middle, handed out along the ruler sequence so that each bit spreads evenly. Bit 1
    and the pair of bit 0 with the spare take the two middle places.
    """
    check_code_width()
    unit = devices[f"{prefix}U0"].fingers
    if devices[f"{prefix}US"].fingers != unit:
        raise ValueError(f"the spare of {prefix} must have the unit's {unit} fingers")
    pairs = 2 ** (BITS - 2) - 1
    slots = [None] * (2 * pairs + 2)
    for index in range(pairs):
        zeros = ((index + 1) & -(index + 1)).bit_length() - 1
        bit = BITS - 1 - zeros
        slots[index] = slots[-1 - index] = [(f"{prefix}U{bit}", 2 * unit)]
    slots[pairs] = [(f"{prefix}U1", 2 * unit)]
    slots[pairs + 1] = [(f"{prefix}U0", unit), (f"{prefix}US", unit)]
    input_name = "MI" if prefix == "M" else "RI"
    if devices[input_name].fingers % 2:
        raise ValueError(f"{input_name}'s {devices[input_name].fingers} fingers do not split evenly over the "
                         "two ends of the array, so the input would lose the units' centroid")
    half = devices[input_name].fingers // 2
    chunks = [(input_name, half)] + [chunk for slot in slots for chunk in slot]
    return chunks + [(input_name, devices[input_name].fingers - half)]


def switch_row(devices, prefix):
    """Each element's on and off switches side by side on its own drain."""
    chunks = pattern(devices, "AB", A=f"{prefix}ONS", B=f"{prefix}OFFS")
    for bit in range(BITS):
        letters = "AB" if bit == 0 else "ABBA" * 2 ** (bit - 1)
        chunks += pattern(devices, letters, A=f"{prefix}ON{bit}", B=f"{prefix}OFF{bit}")
    return chunks


def weight_dac_layout(sizing, name, kit=KIT):
    schematic = weight_dac(sizing, name)
    devices = schematic.device_table()
    groups = [
        Group("n", "VSSA", [
            unit_row(devices, "M"), unit_row(devices, "R"),
            switch_row(devices, "M"), switch_row(devices, "R"),
            whole(devices, *[f"MI{bit}N" for bit in range(BITS)]),
            whole(devices, "MDC"),
        ], "dac nmos", shields=True),
        Group("p", "VDD", [whole(devices, *[f"MI{bit}P" for bit in range(BITS)])], "dac pmos"),
    ]
    return place(schematic, groups, kit=kit)
