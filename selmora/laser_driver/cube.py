"""Cube path: the input times the square, formed inside a three-device squarer."""

from ..schematic import Schematic
from .common import add, inverter, pmos_source, sign_fold

PORTS = ["INP", "INN", "SGN", "Y", "YR", "VCM", "VBN", "VBP", "VBPC", "VDD", "VSSA"]


def cube_path(sizing):
    """The signal pair MC1, MC2 shares its tail with MC5 at the common mode, as in the
    squarer, so the pair carries I0 + k v^2 and its difference current is the input
    times that square. The cross pair MC3, MC4 on a fixed tail I0 takes out the linear
    term, and CC - CD is the cube.
    """
    table = sizing.table("cube")
    cell = Schematic("cube_path", PORTS)

    add(cell, table, "MC1", "n", "CC", "INP", "C1S", "pair")
    add(cell, table, "MC2", "n", "CD", "INN", "C1S", "pair")
    add(cell, table, "MC5", "n", "VDD", "VCM", "C1S", "pair", factor=2)
    add(cell, table, "MT1", "n", "C1S", "VBN", "VSSA", "signal_tail")
    add(cell, table, "MC3", "n", "CD", "INP", "C2S", "pair")
    add(cell, table, "MC4", "n", "CC", "INN", "C2S", "pair")
    add(cell, table, "MT2", "n", "C2S", "VBN", "VSSA", "cross_tail")

    inverter(cell, sizing.table("logic"), "MI", "NSGN", "SGN")
    sign_fold(cell, table, "MS", "CC", "CD", "Y", "SGN", "NSGN")

    pmos_source(cell, table, "MO", "Y", "offset")
    pmos_source(cell, table, "MOR", "YR", "offset")
    return cell
