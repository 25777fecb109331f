"""The predistorting laser-driver output stage, assembled from its cells."""

from ..rules import KIT
from ..schematic import Schematic
from .bias import bias, bias_layout
from .cube import cube_layout, cube_path
from .linear import linear_layout, linear_transconductor
from .sizing import load
from .square import square_layout, square_path
from .summer import current_summer, summer_layout
from .weight_dac import BITS, weight_dac, weight_dac_layout

CODE_BITS = BITS + 1
PORTS = ["VDD", "VSS", "VSSA", "INP", "INN", "OUT",
         *[f"W2[{bit}]" for bit in range(CODE_BITS)], *[f"W3[{bit}]" for bit in range(CODE_BITS)]]


def cells(sizing=None):
    """Every cell of the block by name, the block last."""
    sizing = sizing or load()
    parts = {
        "bias": bias(sizing),
        "linear_transconductor": linear_transconductor(sizing),
        "current_summer": current_summer(sizing),
        "square_path": square_path(sizing),
        "cube_path": cube_path(sizing),
        "square_dac": weight_dac(sizing, "square_dac"),
        "cube_dac": weight_dac(sizing, "cube_dac"),
    }
    top = Schematic("laser_driver", PORTS)
    rails = {"VDD": "VDD", "VSSA": "VSSA"}
    lines = {"VBP": "VBP", "VBPC": "VBPC", "VBN": "VBN", "VBNC": "VBNC"}
    top.instance("BIAS", parts["bias"], VSS="VSS", VCASC="VCASC", VCI="VCI", **rails, **lines)
    top.instance("LIN", parts["linear_transconductor"], INP="INP", INN="INN", X="X", VBN="VBN", VBP="VBP",
                 VBPC="VBPC", **rails)
    top.instance("SUMMER", parts["current_summer"], X="X", SUM="SUM", OUT="OUT", VCASC="VCASC", VCI="VCI", VBN="VBN",
                 VBP="VBP",
                 VDD="VDD", VSS="VSS")
    top.instance("SQ", parts["square_path"], INP="INP", INN="INN", SGN="W2[6]", Y="Y2", YR="YR2", VCM="VCM",
                 VBN="VBN", VBP="VBP", VBPC="VBPC", VCI="VCI", **rails)
    top.instance("CU", parts["cube_path"], INP="INP", INN="INN", SGN="W3[6]", Y="Y3", YR="YR3", VCM="VCM",
                 VBN="VBN", VBP="VBP", VBPC="VBPC", VCI="VCI", **rails)
    for label, name, y, weight in (("DAC2", "square_dac", "Y2", "W2"), ("DAC3", "cube_dac", "Y3", "W3")):
        bits = {f"W{bit}": f"{weight}[{bit}]" for bit in range(BITS)}
        top.instance(label, parts[name], Y=y, YR=f"YR{y[1]}", X="X", VCI="VCI", VDD="VDD", VSSA="VSSA", **bits)
    parts["laser_driver"] = top
    return parts


def layouts(sizing=None, kit=KIT):
    """Every cell of the block that has a layout, by name, drawn from the same device lists."""
    sizing = sizing or load()
    return {
        "bias": bias_layout(sizing, kit),
        "linear_transconductor": linear_layout(sizing, kit),
        "current_summer": summer_layout(sizing, kit),
        "square_path": square_layout(sizing, kit),
        "cube_path": cube_layout(sizing, kit),
        "square_dac": weight_dac_layout(sizing, "square_dac", kit),
        "cube_dac": weight_dac_layout(sizing, "cube_dac", kit),
    }
