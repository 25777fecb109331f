import klayout.db as kdb
import pytest

from selmora import Cell
from selmora.mos import Row, Track, join_tracks
from selmora.pair import centroid_pattern, pair
from selmora.rules import DBU, GRID

MODEL = "sky130_fd_pr__nfet_g5v0d10v5"


# common centroid
@pytest.mark.parametrize("pattern, fingers_per_unit, rows", [
    ("ABBA", 4, 1), ("ABBA", 2, 1), ("BAAB", 4, 1), ("ABBA", 4, 2), ("ABBA", 2, 2),
])
def test_gates_as_recorded_and_centroids_coincide(written, pattern, fingers_per_unit, rows):
    cell = written(pair(pattern=pattern, fingers_per_unit=fingers_per_unit, rows=rows))
    recorded = cell.recorded_gates()

    assert sum(map(len, recorded.values())) == len(set().union(*recorded.values()))
    assert set().union(*recorded.values()) == cell.gate_boxes()

    grid = GRID / DBU
    a_x, a_y = cell.centroid("MA")
    b_x, b_y = cell.centroid("MB")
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
        assert (float(device["L"]), float(device["W"]), int(device["m"])) == (3, 6, 8)

    dummy = cell.devices["MD"]
    assert int(dummy["m"]) == 2
    assert dummy["nodes"][0] == dummy["nodes"][2]


# argument checks
@pytest.mark.parametrize("arguments", [{"fingers_per_unit": 3}, {"dummies": 0}])
def test_bad_pair_arguments(arguments):
    with pytest.raises(ValueError):
        pair(**arguments)


# two rows
def test_each_row_holds_both_devices(written):
    cell = written(pair(rows=2))
    recorded = cell.recorded_gates()
    rows = {box.bottom for boxes in recorded.values() for box in boxes}

    assert len(rows) == 2
    for name in ("MA", "MB"):
        assert {box.bottom for box in recorded[name]} == rows, f"{name} is missing from a row"


def test_two_row_netlist(written):
    devices = written(pair(rows=2)).devices
    sizes = [(devices[name]["W"], devices[name]["L"], devices[name]["m"]) for name in ("MA", "MB")]

    assert sizes[0] == sizes[1]
    assert int(devices["MA"]["m"]) == 16
    assert devices["MA"]["nodes"] == ["DA", "GA", "S", "VSS"]
    assert devices["MB"]["nodes"] == ["DB", "GB", "S", "VSS"]


@pytest.mark.parametrize("rows", [3, 0, True])
def test_bad_row_count(rows):
    with pytest.raises(ValueError, match="rows"):
        pair(rows=rows)


# rows=2.0 passes the membership check and then fails as a slice index.
def test_float_row_count():
    with pytest.raises(ValueError, match="rows"):
        pair(rows=2.0)


# straps
def strapped(rows):
    cell = Cell("straps")
    join_tracks(cell, rows)
    return cell


def test_straps_span_rows_in_either_order():
    upper = Row({("S", "top"): Track("S", "top", 5000, [0, 2000])}, kdb.Box(0, 4000, 3000, 6000), [], [])
    lower = Row({("S", "top"): Track("S", "top", -5000, [500, 4000])}, kdb.Box(-1000, -6000, 4000, -4000), [], [])
    forward, backward = strapped([upper, lower]), strapped([lower, upper])

    for layer in ("met2", "met3", "via2"):
        assert (forward.region(layer) ^ backward.region(layer)).is_empty(), f"{layer} differs with the order"

    straps = forward.region("met3").bbox()
    assert straps.left < -1000 and straps.right > 4000
    assert straps.bottom < -5000 and straps.top > 5000
