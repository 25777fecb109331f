"""Linear transconductor: a degenerated NMOS pair whose difference current feeds the leg input."""

from ..schematic import Schematic
from .common import add, pmos_mirror
from ..place import Group, pattern, place, rows_of, whole
from ..rules import KIT

PORTS = ["INP", "INN", "X", "VBN", "VBP", "VBPC", "VDD", "VSSA"]


def linear_transconductor(sizing):
    table = sizing.table("linear")
    cell = Schematic("linear_transconductor", PORTS)

    # The pair sees the input through a delay, so that its IM3 reaches X as late as
    # the cube path's correction, which lags by its own nodes. Each gate has its R
    # from its own input and its C from the other input, so the difference sees
    # (1 - sRC) / (1 + sR(C + Cg)) with Cg the pair's gate. That is nearer an
    # all-pass than an RC to ground, and costs less bandwidth for the same delay.
    # The R is an always-on switch, not poly, so that it grows at the hot and slow
    # corners as the cube path's lag does.
    delay = table.device("delay_capacitor")
    for side, pin, other in (("P", "INP", "INN"), ("N", "INN", "INP")):
        add(cell, table, f"MDN{side}", "n", pin, "VDDF", f"G{side}", "delay_switch")
        add(cell, table, f"MDP{side}", "p", pin, "VSSA", f"G{side}", "delay_switch_p", body=pin)
        cell.capacitor(f"CG{side}", f"G{side}", other, delay.width, delay.length, delay.fingers)

    # The NMOS switches' gates come from VDD through a low-pass, because ripple on
    # them would move the delay and put sidebands on the tones. Each PMOS switch has
    # its own n-well on its input, which keeps it well on at ss_cold.
    width, length = table.pair("filter_resistor")
    cell.resistor("RF", "xhigh", "VDD", "VDDF", "VSSA", width, length)
    filter_capacitor = table.device("filter_capacitor")
    cell.capacitor("CF", "VDDF", "VSSA", filter_capacitor.width, filter_capacitor.length, filter_capacitor.fingers)

    # pair with a tail on each side and the degeneration between the sources
    add(cell, table, "ML1", "n", "D1", "GP", "S1", "pair")
    add(cell, table, "ML2", "n", "X", "GN", "S2", "pair")
    width, length = table.pair("degeneration")
    cell.resistor("RDEG", "high", "S1", "S2", "VSSA", width, length)
    add(cell, table, "MT1", "n", "S1", "VBN", "VSSA", "tail")
    add(cell, table, "MT2", "n", "S2", "VBN", "VSSA", "tail")

    # Side 1 is folded into X and side 2 draws from X directly, so X gets the
    # difference current and no DC; the leg's DC comes from the bias source. The
    # fold is a plain mirror at four times the bias sources' density. A cascode on its
    # diode, or on its output alone, moved the IM3 that the cube path has to match by
    # 20 to 90 degrees at the hot corners.
    pmos_mirror(cell, table, "MF", "D1", [("X", 1)], "fold")
    add(cell, table, "MB", "p", "MB_X", "VBP", "VDD", "bias_source")
    add(cell, table, "MBC", "p", "X", "VBPC", "MB_X", "bias_cascode")
    return cell


def linear_layout(sizing, kit=KIT):
    """The pair and the tails ABBA over BAAB, the fold interleaved, the bias source with its
    cascode, and at the lower edge the PMOS delay switches, each in the n-well of its input,
    which must stay outside the core's deep n-well."""
    schematic = linear_transconductor(sizing)
    devices = schematic.device_table()
    pair = pattern(devices, "ABBABAAB", A="ML1", B="ML2")
    tails = pattern(devices, "ABBABAAB", A="MT1", B="MT2")
    source = rows_of(whole(devices, "MB", "MBC"), devices)
    groups = [
        Group("n", "VSSA", [pair[:4], pair[4:], tails[:4], tails[4:], whole(devices, "MDNP", "MDNN")], "linear nmos"),
        Group("p", "VDD", [pattern(devices, "ABBAABBA", uneven=True, A="MFI", B="MFO0"), *source], "linear pmos"),
        Group("p", "INP", [whole(devices, "MDPP")], "delay switch INP", outside="bottom"),
        Group("p", "INN", [whole(devices, "MDPN")], "delay switch INN", outside="bottom"),
    ]
    return place(schematic, groups, kit=kit)
