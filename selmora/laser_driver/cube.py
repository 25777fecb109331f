"""Cube path: the input times the square, from a signal pair on a copy of the square current."""

from ..schematic import Schematic
from .common import add, inverter, pmos_mirror, pmos_source, sign_fold

PORTS = ["INP", "INN", "SGN", "Y", "YR", "TA", "TB", "VBP", "VBPC", "VDD", "VSSA"]


def cube_path(sizing):
    table = sizing.table("cube")
    cell = Schematic("cube_path", PORTS)

    # Tails: the signal pair's tail copies QA (I0 + k v^2 / 4), the cross pair's copies
    # QB (I0 - k v^2 / 4), so the linear terms cancel and the cube remains.
    for name, node, tail, output in (("MTA", "TA", "C1S", "signal_tail"), ("MTB", "TB", "C2S", "cross_tail")):
        add(cell, table, f"{name}I", "n", node, node, "VSSA", "tail_mirror")
        add(cell, table, f"{name}O", "n", tail, node, "VSSA", output)

    add(cell, table, "MC1", "n", "CC", "INP", "C1S", "pair")
    add(cell, table, "MC2", "n", "CD", "INN", "C1S", "pair")
    add(cell, table, "MC3", "n", "CD", "INP", "C2S", "pair")
    add(cell, table, "MC4", "n", "CC", "INN", "C2S", "pair")

    pmos_mirror(cell, table, "MPC", "CC", [("SCC", 1)], "mirror")
    pmos_mirror(cell, table, "MPD", "CD", [("SCD", 1)], "mirror")

    inverter(cell, sizing.table("logic"), "MI", "NSGN", "SGN")
    sign_fold(cell, table, "MS", "SCC", "SCD", "Y", "Z", "SGN", "NSGN")

    pmos_source(cell, table, "MO", "Y", "offset")
    pmos_source(cell, table, "MOR", "YR", "offset")
    return cell
