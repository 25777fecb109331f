import klayout.db as kdb
import pytest

from selmora.dac import SPARE, binary_array, bit_counts, placement
from selmora.rules import DBU, GRID

BITS = 6
UNITS = {"S": 1, **{str(bit): 2 ** bit for bit in range(BITS)}}    # device tag -> units
PORTS = ["OUT", "DUMP", "VG", *[f"B{bit}" for bit in range(BITS)], *[f"NB{bit}" for bit in range(BITS)], "VSS"]


def elements(cell, tag):
    """Element numbers of one weight, from its unit devices in the netlist."""
    return sorted(int(name.split("_")[1]) for name in cell.devices if name.startswith(f"MU{tag}_"))


def centroid(recorded, prefix):
    boxes = [box for name, group in recorded.items() if name.startswith(prefix) for box in group]
    area = sum(box.area() for box in boxes)
    x = sum((box.left + box.right) / 2 * box.area() for box in boxes) / area
    y = sum((box.bottom + box.top) / 2 * box.area() for box in boxes) / area
    return x, y


def middle_strip(box):
    """The gate's centre line over the whole finger width, as wide as an li1 column."""
    x = (box.left + box.right) // 2
    return kdb.Region(kdb.Box(x - 85, box.bottom, x + 85, box.top))


def between(boxes):
    """Centre of the region between two fingers."""
    left, right = sorted(boxes, key=lambda box: box.left)
    return kdb.Point((left.right + right.left) // 2, (left.bottom + left.top) // 2)


# common centroid
@pytest.mark.parametrize("options", [{}, {"rows": 2}, {"rows": 8}], ids=["rows4", "rows2", "rows8"])
def test_every_weight_centred(written, options):
    cell = written(binary_array(**options))
    recorded = cell.recorded_gates()
    assert set().union(*recorded.values()) == cell.gate_boxes()
    assert sum(len(device.gate_boxes) for device in cell.drawn.devices) == len(cell.gate_boxes())

    grid = GRID / DBU
    array_x, array_y = centroid(recorded, "MU")
    for tag in UNITS:
        x, y = centroid(recorded, f"MU{tag}_")
        assert abs(x - array_x) < grid, f"MU{tag} is off centre in x"
        assert abs(y - array_y) < grid, f"MU{tag} is off centre in y"


# netlist
def test_units_per_weight(written):
    cell = written(binary_array())
    devices = cell.devices
    units = {name: device for name, device in devices.items() if name.startswith("MU")}

    assert len({(device["W"], device["L"]) for device in units.values()}) == 1
    for tag, count in UNITS.items():
        numbers = elements(cell, tag)
        assert numbers == list(range(2 * count))
        assert sum(int(devices[f"MU{tag}_{number}"]["m"]) for number in numbers) == 4 * count
        for number in numbers:
            drain = devices[f"MU{tag}_{number}"]["nodes"][0]
            for switch in (f"MON{tag}_{number}", f"MOFF{tag}_{number}"):
                assert devices[switch]["m"] == "1"
                assert devices[switch]["nodes"][2] == drain, f"{switch} is not on the drain of MU{tag}_{number}"


def test_x_nets_private(written):
    cell = written(binary_array())
    users = {}
    for name, device in cell.devices.items():
        for net in set(device["nodes"]):
            if net.startswith("X"):
                users.setdefault(net, set()).add(name)

    expected = {}
    for tag in UNITS:
        if tag != "S":
            for number in elements(cell, tag):
                expected[f"X{tag}_{number}"] = {f"MU{tag}_{number}", f"MON{tag}_{number}", f"MOFF{tag}_{number}"}
    assert len(expected) == 2 * (2 ** BITS - 1)
    assert users == expected


def test_ports_labelled(written):
    cell = written(binary_array())
    assert cell.ports == PORTS

    labelled = set()
    for metal in ("met1", "met2"):
        region = cell.region(metal)
        for text, point in cell.texts(f"{metal}_label"):
            assert any(polygon.inside(point) for polygon in region.each()), f"label {text} is off {metal}"
            labelled.add(text)
    assert set(PORTS) <= labelled


# placement
@pytest.mark.parametrize("rows", [1, 2, 4, 8])
def test_placement_counts_and_symmetry(rows):
    grid = placement(BITS, rows)
    columns = len(grid[0])
    weights = [weight for row in grid for weight in row]

    assert len(grid) == rows
    assert columns % 2 == 0
    assert all(len(row) == columns for row in grid)
    assert weights.count(SPARE) == 2
    for bit in range(BITS):
        assert weights.count(bit) == 2 * 2 ** bit
    for row in range(rows):
        for column in range(columns):
            assert grid[row][column] == grid[rows - 1 - row][columns - 1 - column]


def test_one_row_builds(written):
    cell = written(binary_array(rows=1))
    assert sum(int(device["m"]) for name, device in cell.devices.items() if name.startswith("MU")) == 4 * 2 ** BITS


@pytest.mark.parametrize("bits", [0, 9, 2.0, "6", True])
def test_bad_bits_named(bits):
    with pytest.raises(ValueError, match="bits"):
        bit_counts(bits)


@pytest.mark.parametrize("rows", [3, 5, 0])
def test_rows_must_divide_elements(rows):
    with pytest.raises(ValueError, match="rows"):
        placement(BITS, rows)


def test_layout_with_five_rows_fails():
    with pytest.raises(ValueError, match="rows"):
        binary_array(rows=5)


# shielding
def test_switch_fingers_shielded(written):
    cell = written(binary_array())
    met1, li = cell.region("met1"), cell.region("li")

    # met1 can only cover a column down the gate, because the source and drain stubs
    # sit next to it, so the shield is checked over the finger's whole width
    for name, boxes in cell.recorded_gates().items():
        for box in boxes:
            strip = middle_strip(box)
            if name.startswith(("MON", "MOFF")):
                assert (strip - met1).is_empty(), f"{name} has no met1 shield"
                assert (strip - li).is_empty(), f"{name} has no li1 shield"
            elif name.startswith("MU"):
                assert (strip & met1).is_empty(), f"{name} has met1 over its gate"


# X jumpers
@pytest.mark.parametrize("width", [2.0, 3.0, 0.5, 0.42])
def test_x_jumpers_join_unit_and_switches(written, width):
    cell = written(binary_array(width=width))
    recorded = cell.recorded_gates()
    met1 = list(cell.region("met1").each())

    for name, boxes in recorded.items():
        if not name.startswith("MU"):
            continue
        element = name[2:]
        unit = between(boxes)
        switches = between(recorded[f"MON{element}"] | recorded[f"MOFF{element}"])
        shapes = [polygon for polygon in met1 if polygon.inside(unit)]
        assert len(shapes) == 1 and shapes[0].inside(switches), f"X of {name} does not reach its switches"
