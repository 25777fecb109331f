"""Square-law path: the three-device squarer, its fold with the sign switches, and the DAC offset."""

from ..schematic import Schematic
from .common import add, inverter, pmos_mirror, pmos_source, sign_fold

PORTS = ["INP", "INN", "SGN", "Y", "YR", "TA", "TB", "VBN", "VBP", "VBPC", "VDD", "VSSA"]


def square_path(sizing):
    table = sizing.table("square")
    cell = Schematic("square_path", PORTS)

    # input common mode, the average of the two inputs
    width, length = table.pair("common_mode_resistor")
    cell.resistor("RCM1", "high", "INP", "VCM", "VSSA", width, length)
    cell.resistor("RCM2", "high", "INN", "VCM", "VSSA", width, length)

    # squarer: QA - QB is k v^2, and QA + QB is the tail
    add(cell, table, "MQ1", "n", "QA", "INP", "QS", "pair")
    add(cell, table, "MQ2", "n", "QA", "INN", "QS", "pair")
    add(cell, table, "MQ3", "n", "QB", "VCM", "QS", "pair", factor=2)
    add(cell, table, "MQT", "n", "QS", "VBN", "VSSA", "tail")

    # each half mirrored to the fold and to the cube path's tails
    pmos_mirror(cell, table, "MPA", "QA", [("SQA", 1), ("TA", 1)], "mirror")
    pmos_mirror(cell, table, "MPB", "QB", [("SQB", 1), ("TB", 1)], "mirror")

    inverter(cell, sizing.table("logic"), "MI", "NSGN", "SGN")
    sign_fold(cell, table, "MS", "SQA", "SQB", "Y", "Z", "SGN", "NSGN")

    # offset that keeps the DAC input on, and its copy for the DAC's balancing array
    pmos_source(cell, table, "MO", "Y", "offset")
    pmos_source(cell, table, "MOR", "YR", "offset")
    return cell
