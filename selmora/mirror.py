"""Cascode current mirror with interdigitated units, in its own guard ring."""

from .cell import Cell
from .mos import DEVICES, add_devices, check_size, draw_row, finish_cell, whole_number, _tag
from .rules import KIT

PORTS = ("IN", "OUT", "VB")


def unit_counts(ratio):
    """Input and output unit counts for a ratio; an odd ratio doubles both to keep a common centroid."""
    whole_number("mirror ratio", ratio, 1)
    inputs = 1 if ratio % 2 == 0 else 2
    return inputs, inputs * ratio


def unit_order(ratio):
    """Unit sequence along the row, "I" for input and "O" for output, symmetric about the middle."""
    inputs, outputs = unit_counts(ratio)
    total = inputs + outputs
    middle = [total // 2] if inputs == 1 else [total // 2 - 1, total // 2]
    return "".join("I" if index in middle else "O" for index in range(total))


def mirror(kind="n", ratio=20, width=4.0, length=1.0, dummies=1, name=None, body=None, kit=KIT):
    """Low-voltage cascode mirror: OUT carries `ratio` times the current into IN.

    Every unit is one diffusion stack of four fingers, mirror, cascode, cascode and
    mirror, with the source on the body rail at both ends and the drain in the middle.
    The mirror gates sit on IN and the cascode gates on VB, which must hold the
    mirror devices' drains above their saturation voltage.
    """
    check_size(kind, width, length, kit)
    body = body or DEVICES[kind]["body"]
    if body in PORTS or body in ("XI", "XO"):
        raise ValueError(f"body net {body} is also a signal net of the mirror")
    whole_number("dummies", dummies, 1)
    order = unit_order(ratio)
    if name is None:
        name = f"mirror_{kind}_r{ratio}_w{_tag(width)}_l{_tag(length)}"
    cell = Cell(name)

    gates = [("MD", body)] * dummies
    regions = [body] * dummies + [body]
    for unit in order:
        mirror_device, cascode_device = ("M1", "M3") if unit == "I" else ("M2", "M4")
        middle, drain = ("XI", "IN") if unit == "I" else ("XO", "OUT")
        gates += [(mirror_device, "IN"), (cascode_device, "VB"), (cascode_device, "VB"), (mirror_device, "IN")]
        regions += [middle, drain, middle, body]
    gates += [("MD", body)] * dummies
    regions += [body] * dummies

    sides = {"IN": ("top",), "OUT": ("top",), "VB": ("bottom",), "XI": ("bottom",), "XO": ("bottom",), body: ("bottom",)}
    tracks = {"top": ["IN", "OUT"], "bottom": ["XO", "XI", "VB", body]}
    row = draw_row(cell, kind, width, length, gates, regions, sides, tracks)
    devices = {
        "M1": ("XI", "IN", body), "M2": ("XO", "IN", body),
        "M3": ("IN", "VB", "XI"), "M4": ("OUT", "VB", "XO"),
        "MD": (body, body, body),
    }
    add_devices(cell, kind, width, length, [row], devices, body)

    finish_cell(cell, kind, [row], body, PORTS)
    return cell
