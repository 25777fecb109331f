"""Cube path: the input times the square, formed inside a three-device squarer."""

from ..schematic import Schematic
from .common import add, inverter, pmos_mirror, pmos_source, transmission_gate
from ..place import Group, pattern, place, rows_of, whole
from ..rules import KIT

PORTS = ["INP", "INN", "SGN", "Y", "YR", "VCM", "VBN", "VBP", "VBPC", "VCI", "VDD", "VSSA"]


def cube_path(sizing):
    """The signal pair MC1, MC2 shares its tail with MC5 at the common mode, as in the
    squarer, so the pair carries I0 + k v^2 and its difference current is the input
    times that square. The cross pair MC3, MC4 on a fixed tail I0 takes out the linear
    term, and CC - CD is the cube.

    The sign swaps the inputs of both pairs, since the cube of -v is minus the cube.
    Then no switch sits in the current path, and the fold is that of the linear
    path: CC through one PMOS mirror into Y, CD drawn from Y directly.
    """
    table = sizing.table("cube")
    cell = Schematic("cube_path", PORTS)

    inverter(cell, sizing.table("logic"), "MI", "NSGN", "SGN")
    transmission_gate(cell, table, "MSA", "INP", "GP", "NSGN", "SGN")
    transmission_gate(cell, table, "MSB", "INN", "GN", "NSGN", "SGN")
    transmission_gate(cell, table, "MSC", "INN", "GP", "SGN", "NSGN")
    transmission_gate(cell, table, "MSD", "INP", "GN", "SGN", "NSGN")

    add(cell, table, "MC1", "n", "CC_X", "GP", "C1S", "pair")
    add(cell, table, "MC2", "n", "Y", "GN", "C1S", "pair")
    add(cell, table, "MC5", "n", "VDD", "VCM", "C1S", "pair", factor=2)
    add(cell, table, "MT1", "n", "C1S", "VBN", "VSSA", "signal_tail")
    add(cell, table, "MC3", "n", "Y", "GP", "C2S", "pair")
    add(cell, table, "MC4", "n", "CC_X", "GN", "C2S", "pair")
    add(cell, table, "MT2", "n", "C2S", "VBN", "VSSA", "cross_tail")

    # CC's diode sits a volt above Y, so a cascode takes most of that volt off the
    # CC-side drains (CC_X sits about 0.35 V above Y at tt) and the halves differ
    # less at zero input
    add(cell, table, "MCC", "n", "CC", "VCI", "CC_X", "cascode")
    pmos_mirror(cell, table, "MPC", "CC", [("Y", 1)], "mirror")

    # Offset that keeps the DAC input on, and its copy for the DAC's balancing array.
    # The copy is a little wider, because the mirror above hands Y a little more than
    # the path's difference at zero input.
    pmos_source(cell, table, "MO", "Y", "offset")
    pmos_source(cell, table, "MOR", "YR", "balance_offset")
    return cell


def cube_layout(sizing, kit=KIT):
    """The signal pair and its common-mode device in common centroid, the cross pair ABBA,
    the tails, cascode and sign switches, and the PMOS mirror and offsets in their n-well."""
    schematic = cube_path(sizing)
    devices = schematic.device_table()
    groups = [
        Group("n", "VSSA", [
            pattern(devices, "CABCCBAC", A="MC1", B="MC2", C="MC5"),
            pattern(devices, "ABBA", A="MC3", B="MC4") + whole(devices, "MCC"),
            pattern(devices, "ABA", A="MT1", B="MT2"),
            pattern(devices, "ADBC", A="MSAN", D="MSDN", B="MSBN", C="MSCN"),
            whole(devices, "MIN"),
        ], "cube nmos"),
        Group("p", "VDD", [
            pattern(devices, "ABBA", A="MPCI", B="MPCO0") + whole(devices, "MO", "MOC"),
            whole(devices, "MOR", "MORC"),
            *rows_of(pattern(devices, "ADBC", A="MSAP", D="MSDP", B="MSBP", C="MSCP"), devices),
            whole(devices, "MIP"),
        ], "cube pmos"),
    ]
    return place(schematic, groups, kit=kit)
