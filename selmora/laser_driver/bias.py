"""Bias: a threshold-referenced current with its start-up, and the block's bias lines."""

from ..place import Group, pattern, place, whole
from ..rules import KIT
from ..schematic import Schematic

PORTS = ["VDD", "VSS", "VSSA", "VBP", "VBPC", "VBN", "VBNC", "VCASC", "VCI"]


def bias(sizing):
    table = sizing.table("bias")
    cell = Schematic("bias", PORTS)

    def device(name, kind, drain, gate, source, key, body=None):
        size = table.device(key)
        body = body or ("VDD" if kind == "p" else "VSSA")
        cell.mos(name, kind, drain, gate, source, body, size.width, size.length, size.fingers)

    def resistor(name, kind, first, second, key):
        width, length = table.pair(key)
        cell.resistor(name, kind, first, second, "VSSA", width, length)

    # Reference: I = Vsg(MR1) / RREF, with the NMOS pair forcing equal currents. A
    # PMOS Vsg is used because it moves with the poly resistance over the corners
    # (slow PMOS with high resistance), and its density sits near the point where
    # the temperature drops out.
    resistor("RREF", "xhigh", "VDD", "RA", "reference_resistor")
    device("MR1", "p", "RD1", "RA", "VDD", "reference")
    # MR2 sits in an n-well of its own on RA: with its body on VDD it would need
    # 1.5 V of Vsg at ss_cold and leave MRN2 in triode.
    device("MR2", "p", "RN", "RD1", "RA", "reference_follower", body="RA")
    device("MRN1", "n", "RN", "RN", "VSSA", "reference_nmos")
    device("MRN2", "n", "RD1", "RN", "VSSA", "reference_nmos")

    # start-up: SU stays high until VBN rises, and while high it pulls RD1 down
    device("MSU1", "p", "SU", "VSSA", "VDD", "startup_pull_up")
    device("MSU2", "n", "SU", "VBN", "VSSA", "startup_sense")
    device("MSU3", "n", "RD1", "SU", "VSSA", "startup_kick")

    # The cascode lines come straight from the core, MBA copying MR1 and MBN2
    # copying MRN1, because lines that need each other's cascodes never start.
    device("MBA", "p", "VBNC", "RA", "VDD", "reference")
    device("MBN2", "n", "VBPC", "RN", "VSSA", "reference_nmos")

    # bias lines, each fed with one reference current through a cascode, so the
    # copies do not move with VDD
    device("MBN0", "n", "BX0", "RN", "VSSA", "reference_nmos")
    device("MBN0C", "n", "VBP", "VBNC", "BX0", "reference_nmos")
    device("MBP", "p", "BXP", "VBP", "VDD", "reference_pmos")
    device("MBPD", "p", "VBP", "VBPC", "BXP", "reference_pmos")
    for index, line in enumerate(("VBN", "VCASC", "VCI")):
        device(f"MBP{index}", "p", f"BX{index + 1}", "VBP", "VDD", "reference_pmos")
        device(f"MBP{index}C", "p", line, "VBPC", f"BX{index + 1}", "reference_pmos")
    device("MBN", "n", "VBN", "VBN", "VSSA", "nmos_unit")

    # Cascode gates come from diodes raised by a resistor, so each cascoded device keeps
    # about the resistor's drop across it at every corner.
    device("MBNC", "n", "VBNC", "VBNC", "RBNC", "nmos_unit")
    resistor("RBNC", "high", "RBNC", "VSSA", "cascode_resistor")
    device("MBPC", "p", "VBPC", "VBPC", "RBPC", "reference_pmos")
    resistor("RBPC", "high", "VDD", "RBPC", "cascode_resistor")
    device("MBCS", "n", "VCASC", "VCASC", "RCS", "summer_diode")
    resistor("RCS", "high", "RCS", "VSS", "summer_resistor")

    # The input cascodes get a line of their own at the same level: the summer
    # cascode's gate carries its source swing through Cgs, and on a shared line that
    # swing reached the leg input and closed a second loop.
    device("MBCI", "n", "VCI", "VCI", "RCI", "summer_diode")
    resistor("RCI", "high", "RCI", "VSS", "summer_resistor")

    # bypass: PMOS lines to VDD, NMOS lines to VSSA, the summer cascode's gate to VSS
    bypass = table.device("bypass")
    for name, line, rail in (("CBP", "VBP", "VDD"), ("CBPC", "VBPC", "VDD"), ("CBN", "VBN", "VSSA"), ("CBNC", "VBNC", "VSSA"),
                             ("CCS", "VCASC", "VSS"), ("CCI", "VCI", "VSS")):
        cell.capacitor(name, line, rail, bypass.width, bypass.length, bypass.fingers)
    return cell


def bias_layout(sizing, kit=KIT):
    """The reference pair MRN1, MRN2 ABBA, the NMOS copies beside it, the PMOS copies with
    each line's cascode next to its source, and MR2 in an n-well of its own on RA at the upper
    edge, next to the reference and outside the core's deep n-well."""
    schematic = bias(sizing)
    devices = schematic.device_table()
    groups = [
        Group("n", "VSSA", [
            pattern(devices, "ABBA", A="MRN1", B="MRN2") + whole(devices, "MBN2", "MBN0", "MBN0C"),
            whole(devices, "MSU2", "MSU3", "MBN", "MBNC"),
            whole(devices, "MBCS", "MBCI"),
        ], "bias nmos"),
        Group("p", "VDD", [
            whole(devices, "MR1", "MBA", "MBP", "MBPD", "MBP0", "MBP0C", "MBP1", "MBP1C", "MBP2", "MBP2C", "MBPC"),
            whole(devices, "MSU1"),
        ], "bias pmos"),
        Group("p", "RA", [whole(devices, "MR2")], "reference follower", outside="top"),
    ]
    return place(schematic, groups, kit=kit)
