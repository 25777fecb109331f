"""Weight DAC: a 6-bit binary array of always-biased unit mirrors, each steered to X or the dump."""

from ..schematic import Schematic
from .common import add, inverter

BITS = 6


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
