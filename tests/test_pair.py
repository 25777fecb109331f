import pytest

from selmora.pair import centroid_pattern, pair
from selmora.rules import DBU, GRID

MODEL = "sky130_fd_pr__nfet_g5v0d10v5"


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    x = sum((box.left + box.right) / 2 * box.area() for box in boxes) / area
    y = sum((box.bottom + box.top) / 2 * box.area() for box in boxes) / area
    return x, y


# common centroid
@pytest.mark.parametrize("pattern, fingers_per_unit", [("ABBA", 4), ("ABBA", 2), ("BAAB", 4)])
def test_gates_as_recorded_and_centroids_coincide(written, pattern, fingers_per_unit):
    cell = written(pair(pattern=pattern, fingers_per_unit=fingers_per_unit))
    recorded = {device.name: set(device.gate_boxes) for device in cell.drawn.devices}

    assert sum(map(len, recorded.values())) == len(set().union(*recorded.values()))
    assert set().union(*recorded.values()) == cell.gate_boxes()

    grid = GRID / DBU
    a_x, a_y = centroid(recorded["MA"])
    b_x, b_y = centroid(recorded["MB"])
    assert abs(a_x - b_x) < grid
    assert abs(a_y - b_y) < grid


@pytest.mark.parametrize("pattern", ["ABBA", "BAAB", "ABBAABBA"])
def test_symmetric_patterns_accepted(pattern):
    assert centroid_pattern(pattern) == pattern


@pytest.mark.parametrize("pattern, message", [
    ("AABB", "not symmetric"),
    ("ABBC", "A and B units"),
    ("", "A and B units"),
    (None, "A and B units"),
    ("AAB", "unequal"),
])
def test_bad_patterns_rejected(pattern, message):
    with pytest.raises(ValueError, match=message):
        centroid_pattern(pattern)


# netlist
def test_default_pair_netlist(written):
    cell = written(pair())

    assert cell.ports == ["DA", "DB", "GA", "GB", "S", "VSS"]
    assert sum(line.startswith("X") for line in cell.netlist.splitlines()) == 3
    assert sorted(cell.devices) == ["MA", "MB", "MD"]
    assert {device["model"] for device in cell.devices.values()} == {MODEL}
    for name, drain, gate in (("MA", "DA", "GA"), ("MB", "DB", "GB")):
        device = cell.devices[name]
        assert device["nodes"] == [drain, gate, "S", "VSS"]
        assert (float(device["L"]), float(device["W"]), int(device["nf"])) == (3, 48, 8)

    dummy = cell.devices["MD"]
    assert int(dummy["nf"]) == 2
    assert dummy["nodes"][0] == dummy["nodes"][2]


# argument checks
@pytest.mark.parametrize("arguments", [{"fingers_per_unit": 3}, {"dummies": 0}])
def test_bad_pair_arguments(arguments):
    with pytest.raises(ValueError):
        pair(**arguments)

