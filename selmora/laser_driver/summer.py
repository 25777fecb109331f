"""Current summer: the linear leg, the summing node and the summer cascode."""

from ..place import Group, place, rows_of, whole
from ..power import draw_legs
from ..rules import KIT
from ..schematic import Schematic
from .common import add

PORTS = ["X", "SUM", "OUT", "VCASC", "VCI", "VBN", "VBP", "VDD", "VSS"]


def current_summer(sizing):
    """The leg's input X is the source of the input cascode, a low-impedance node.

    The input cascode MGIC carries only the small current of MHX, and the loop
    through the follower MF sets the gate line G so that MGI takes everything that
    enters X. The follower, not the input, charges the legs' gates, which keeps the
    leg linear at 200 MHz.
    """
    table = sizing.table("summer")
    ratio = table.whole("ratio")
    cell = Schematic("current_summer", PORTS)

    add(cell, table, "MGI", "n", "X", "G", "VSS", "leg", body="VSS")
    add(cell, table, "MGIC", "n", "XH", "VCI", "X", "input_cascode", body="VSS")
    add(cell, table, "MHX", "p", "XH", "VBP", "VDD", "helper_source")
    add(cell, table, "MF", "n", "VDD", "XH", "G", "follower", body="G")
    add(cell, table, "MFS", "n", "G", "VBN", "VSS", "follower_sink", body="VSS")
    bypass = table.device("compensation")
    cell.capacitor("CC", "XZ", "VSS", bypass.width, bypass.length, bypass.fingers)
    width, length = table.pair("compensation_resistor")
    cell.resistor("RZ", "high", "XH", "XZ", "VSS", width, length)
    add(cell, table, "MLEG", "n", "SUM", "G", "VSS", "leg", body="VSS", factor=ratio)
    add(cell, table, "MSC", "n", "OUT", "VCASC", "SUM", "cascode", body="VSS")
    return cell


LEG_ROWS = 6


def summer_layout(sizing, kit=KIT):
    """The legs and the summer cascode in row pairs at the top, in a double p-tap ring on VSS;
    the input cascode and the follower's sink beside them, the follower on an isolated p-well
    of its own (its body is G), and the helper source in its n-well."""
    schematic = current_summer(sizing)
    devices = schematic.device_table()

    def legs(cell, table, y_top):
        return draw_legs(cell, table, LEG_ROWS, y_top)

    groups = [
        Group("n", "VSS", [whole(devices, "MGIC"), *rows_of(whole(devices, "MFS"), devices)], "summer nmos"),
        Group("n", "G", [whole(devices, "MF")], "follower", ring="isolated"),
        Group("p", "VDD", [whole(devices, "MHX")], "helper source"),
    ]
    return place(schematic, groups, first=(("MSC", "MLEG", "MGI"), legs), kit=kit)
