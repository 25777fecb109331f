"""The predistorting laser-driver output stage, assembled from its cells."""

from ..schematic import Schematic
from .bias import bias
from .cube import cube_path
from .linear import linear_transconductor
from .sizing import load
from .square import square_path
from .summer import current_summer
from .weight_dac import BITS, weight_dac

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
