"""Square-law path: the three-device squarer, its fold with the sign switches, and the DAC offset."""

from ..schematic import Schematic
from .common import add, inverter, pmos_source, sign_fold
from ..place import Group, pattern, place, whole
from ..rules import KIT

PORTS = ["INP", "INN", "SGN", "Y", "YR", "VCM", "VBN", "VBP", "VBPC", "VCI", "VDD", "VSSA"]


def square_path(sizing):
    table = sizing.table("square")
    cell = Schematic("square_path", PORTS)

    # input common mode, the average of the two inputs, also used by the cube path
    width, length = table.pair("common_mode_resistor")
    cell.resistor("RCM1", "high", "INP", "VCM", "VSSA", width, length)
    cell.resistor("RCM2", "high", "INN", "VCM", "VSSA", width, length)

    # squarer: QA - QB is k v^2, and QA + QB is the tail
    add(cell, table, "MQ1", "n", "QA_X", "INP", "QS", "pair")
    add(cell, table, "MQ2", "n", "QA_X", "INN", "QS", "pair")
    add(cell, table, "MQ3", "n", "QB_X", "VCM", "QS", "pair", factor=2)
    add(cell, table, "MQT", "n", "QS", "VBN", "VSSA", "tail")

    # One half drains into the fold's diode and the other into Y, a volt lower. The
    # cascodes take most of that volt off the pair's drains, which shrinks the halves'
    # difference at zero input and so the laser DC that the code moves. The one on
    # the Y side runs in triode, so some difference is left.
    add(cell, table, "MQAC", "n", "QA", "VCI", "QA_X", "cascode")
    add(cell, table, "MQBC", "n", "QB", "VCI", "QB_X", "cascode")

    inverter(cell, sizing.table("logic"), "MI", "NSGN", "SGN")
    sign_fold(cell, table, "MS", "QA", "QB", "Y", "SGN", "NSGN")

    # Offset that keeps the DAC input on, and its copy for the DAC's balancing array.
    # The copy is a little wider, because the mirror above hands Y a little more than
    # the path's difference at zero input.
    pmos_source(cell, table, "MO", "Y", "offset")
    pmos_source(cell, table, "MOR", "YR", "balance_offset")
    return cell


def square_layout(sizing, kit=KIT):
    """The squarer in common centroid (MQ3 outside, MQ1 and MQ2 mirrored inside), the
    cascodes ABBA, the tail and the switches, and the PMOS fold and offsets in their n-well."""
    schematic = square_path(sizing)
    devices = schematic.device_table()
    switches = pattern(devices, "ADBC", A="MSAN", D="MSDN", B="MSBN", C="MSCN")
    groups = [
        Group("n", "VSSA", [
            pattern(devices, "CABCCBAC", A="MQ1", B="MQ2", C="MQ3"),
            pattern(devices, "ABBA", A="MQAC", B="MQBC"),
            whole(devices, "MQT"),
            switches,
            whole(devices, "MIN"),
        ], "square nmos"),
        Group("p", "VDD", [
            pattern(devices, "ABBA", A="MSMI", B="MSMO0") + whole(devices, "MO", "MOC"),
            whole(devices, "MOR", "MORC"),
            pattern(devices, "ADBC", A="MSAP", D="MSDP", B="MSBP", C="MSCP"),
            whole(devices, "MIP"),
        ], "square pmos"),
    ]
    return place(schematic, groups, kit=kit)
