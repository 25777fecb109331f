"""SPICE netlist of a cell, written from the same device list that drew it."""


def _number(value):
    # Sizes sit on the 5 nm grid, so six decimals keep every one exactly.
    return format(round(value, 6), ".12g")


def device_line(device):
    # One instance per finger width, multiplied by m: the kit's models are binned on
    # the instance width, so W=total with nf would pick another bin than the fingers
    # that extraction finds. mult gives the mismatch term its averaging over fingers.
    return (
        f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
        f"{device.model} L={_number(device.length)} W={_number(device.width)} "
        f"m={device.fingers} mult={device.fingers}"
    )


def write_spice(cell):
    if not cell.ports:
        raise ValueError(f"cell {cell.name} has no ports")
    if not cell.devices:
        raise ValueError(f"cell {cell.name} has no devices")
    lines = [
        f"* {cell.name}: written by selmora from the cell's device list",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    lines += [device_line(device) for device in cell.devices]
    lines += [".ends", ""]
    return "\n".join(lines)
