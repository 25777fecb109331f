"""Wiring helpers shared by the block's cells."""


def add(cell, table, name, kind, drain, gate, source, key, body=None, factor=1):
    size = table.device(key).times(factor) if factor != 1 else table.device(key)
    body = body or ("VDD" if kind == "p" else "VSSA")
    return cell.mos(name, kind, drain, gate, source, body, size.width, size.length, size.fingers)


def pmos_mirror(cell, table, prefix, node, outputs, key, cascode_key=None, cascode_line="VBPC"):
    """PMOS mirror with its input at `node`: outputs are (net, ratio).

    With a cascode key it is a low-voltage cascode mirror on cascode_line; without one it is
    a plain mirror, which is faster in the signal paths.
    """
    if cascode_key:
        add(cell, table, f"{prefix}I", "p", f"{prefix}_XI", node, "VDD", key)
        add(cell, table, f"{prefix}IC", "p", node, cascode_line, f"{prefix}_XI", cascode_key)
    else:
        add(cell, table, f"{prefix}I", "p", node, node, "VDD", key)
    for index, (net, ratio) in enumerate(outputs):
        if cascode_key:
            add(cell, table, f"{prefix}O{index}", "p", f"{prefix}_XO{index}", node, "VDD", key, factor=ratio)
            add(cell, table, f"{prefix}OC{index}", "p", net, cascode_line, f"{prefix}_XO{index}", cascode_key,
                factor=ratio)
        else:
            add(cell, table, f"{prefix}O{index}", "p", net, node, "VDD", key, factor=ratio)


def nmos_mirror(cell, table, prefix, node, outputs, key, rail="VSSA"):
    """Plain NMOS mirror with its input at `node`."""
    add(cell, table, f"{prefix}I", "n", node, node, rail, key, body=rail)
    for index, (net, ratio) in enumerate(outputs):
        add(cell, table, f"{prefix}O{index}", "n", net, node, rail, key, body=rail, factor=ratio)


def pmos_source(cell, table, prefix, net, key):
    """Cascoded PMOS current source from VBP, in units of the reference PMOS."""
    add(cell, table, prefix, "p", f"{prefix}_X", "VBP", "VDD", key)
    add(cell, table, f"{prefix}C", "p", net, "VBPC", f"{prefix}_X", key)


def inverter(cell, logic, name, output, node, rail="VSSA"):
    size = logic.device("pmos")
    cell.mos(f"{name}P", "p", output, node, "VDD", "VDD", size.width, size.length, size.fingers)
    size = logic.device("nmos")
    cell.mos(f"{name}N", "n", output, node, rail, rail, size.width, size.length, size.fingers)


def transmission_gate(cell, table, name, first, second, gate, inverse):
    add(cell, table, f"{name}N", "n", first, gate, second, "switch")
    add(cell, table, f"{name}P", "p", first, inverse, second, "switch_p")


def sign_fold(cell, table, prefix, plus, minus, output, sign, inverse):
    """Folds the two halves of a path into `output`: sign low gives plus - minus, high the reverse.

    The half that is added goes to the diode of one PMOS mirror, whose copy feeds the
    output; the half that is subtracted draws from the output directly. Only one
    mirror is in the path, so both signs see the same delay.
    """
    transmission_gate(cell, table, f"{prefix}A", plus, f"{prefix}_P", inverse, sign)
    transmission_gate(cell, table, f"{prefix}B", minus, output, inverse, sign)
    transmission_gate(cell, table, f"{prefix}C", minus, f"{prefix}_P", sign, inverse)
    transmission_gate(cell, table, f"{prefix}D", plus, output, sign, inverse)
    pmos_mirror(cell, table, f"{prefix}M", f"{prefix}_P", [(output, 1)], "mirror")
