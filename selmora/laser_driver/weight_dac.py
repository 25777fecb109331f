"""Weight DAC: a 6-bit binary array of always-biased mirror legs steered to SUM or the dump."""

from ..schematic import Schematic
from .common import add, inverter

BITS = 6


def ports():
    return ["Y", "YR", "SUM", *[f"W{bit}" for bit in range(BITS)], "VCASC", "VDD", "VSS"]


def weight_dac(sizing, name):
    """The DAC of table [name]: name is square_dac or cube_dac.

    The main array carries offset plus signal. The balancing array, fed with the
    offset alone at YR, is steered the other way, so SUM always gets 63 units of
    offset whatever the code and the laser's DC does not move with the weight.
    """
    table = sizing.table(name)
    cell = Schematic(name, ports())

    def switch(label, drain, gate, node, factor):
        add(cell, table, label, "n", drain, gate, node, "switch", body="VSS", factor=factor)

    for prefix, node in (("M", "Y"), ("R", "YR")):
        add(cell, table, f"{prefix}I", "n", f"{prefix}_XI", node, "VSS", "input", body="VSS")
        add(cell, table, f"{prefix}IC", "n", node, "VCASC", f"{prefix}_XI", "input", body="VSS")

        # the spare unit is always dumped, so every array has 64 units to load its input
        add(cell, table, f"{prefix}US", "n", f"{prefix}_XS", node, "VSS", "unit", body="VSS")
        switch(f"{prefix}ONS", "SUM", "VSS", f"{prefix}_XS", 1)
        switch(f"{prefix}OFFS", "DUMP", "VDD", f"{prefix}_XS", 1)

        for bit in range(BITS):
            on, off = (f"W{bit}", f"NW{bit}") if prefix == "M" else (f"NW{bit}", f"W{bit}")
            add(cell, table, f"{prefix}U{bit}", "n", f"{prefix}_X{bit}", node, "VSS", "unit", body="VSS",
                factor=2 ** bit)
            switch(f"{prefix}ON{bit}", "SUM", on, f"{prefix}_X{bit}", 2 ** bit)
            switch(f"{prefix}OFF{bit}", "DUMP", off, f"{prefix}_X{bit}", 2 ** bit)

    logic = sizing.table("logic")
    for bit in range(BITS):
        inverter(cell, logic, f"MI{bit}", f"NW{bit}", f"W{bit}", rail="VSS")

    # the dump sits at the summing node's level
    add(cell, table, "MDC", "n", "VDD", "VCASC", "DUMP", "dump_cascode", body="VSS")
    return cell
