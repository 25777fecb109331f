import re

import pytest

from selmora.mirror import mirror, unit_counts, unit_order
from selmora.rules import DBU, GRID

RATIOS = [1, 2, 3, 20]
MIRROR_FINGERS = 2    # mirror fingers in one unit, and cascode fingers too


def multipliers(cell):
    return {name: int(device["m"]) for name, device in cell.devices.items()}


# netlist
def test_ratio_20_netlist(written):
    cell = written(mirror(ratio=20))
    devices = cell.devices
    m = multipliers(cell)

    assert cell.ports == ["IN", "OUT", "VB", "VSS"]
    assert {name: device["nodes"] for name, device in devices.items()} == {
        "M1": ["XI", "IN", "VSS", "VSS"],
        "M2": ["XO", "IN", "VSS", "VSS"],
        "M3": ["IN", "VB", "XI", "VSS"],
        "M4": ["OUT", "VB", "XO", "VSS"],
        "MD": ["VSS", "VSS", "VSS", "VSS"],
    }
    assert {device["model"] for device in devices.values()} == {"sky130_fd_pr__nfet_g5v0d10v5"}
    assert m["M2"] == 20 * m["M1"]
    assert m["M4"] == 20 * m["M3"]
    assert len({(devices[name]["W"], devices[name]["L"]) for name in ("M1", "M2", "M3", "M4")}) == 1

    recorded = cell.recorded_gates()
    for name, device in devices.items():
        assert int(device["mult"]) == m[name] == len(recorded[name])


@pytest.mark.parametrize("ratio", [1, 3])
def test_odd_ratio_doubles_both_counts(written, ratio):
    m = multipliers(written(mirror(ratio=ratio)))

    assert unit_counts(ratio) == (2, 2 * ratio)
    assert m["M1"] == m["M3"] == 2 * MIRROR_FINGERS
    assert m["M2"] == ratio * m["M1"]
    assert m["M4"] == ratio * m["M3"]


def test_pmos_mirror_netlist(written):
    cell = written(mirror("p", ratio=1))

    assert cell.ports == ["IN", "OUT", "VB", "VDD"]
    assert {device["model"] for device in cell.devices.values()} == {"sky130_fd_pr__pfet_g5v0d10v5"}
    assert {device["nodes"][3] for device in cell.devices.values()} == {"VDD"}
    assert cell.devices["M1"]["nodes"] == ["XI", "IN", "VDD", "VDD"]


# ratio argument
@pytest.mark.parametrize("ratio", [0, -1, 2.5, "20", None, True])
def test_bad_ratio_named(ratio):
    with pytest.raises(ValueError, match=rf"ratio.*{re.escape(repr(ratio))}"):
        mirror(ratio=ratio)


@pytest.mark.parametrize("ratio", [1, 2])
def test_small_ratios_build(written, ratio):
    m = multipliers(written(mirror(ratio=ratio)))
    assert m["M2"] == ratio * m["M1"]


# common centroid
@pytest.mark.parametrize("ratio", RATIOS)
def test_centroids_coincide(written, ratio):
    cell = written(mirror(ratio=ratio))
    recorded = cell.recorded_gates()
    assert set().union(*recorded.values()) == cell.gate_boxes()

    grid = GRID / DBU
    for first, second in (("M1", "M2"), ("M3", "M4")):
        first_x, first_y = cell.centroid(first)
        second_x, second_y = cell.centroid(second)
        assert abs(first_x - second_x) < grid, f"{first} and {second} differ in x"
        assert abs(first_y - second_y) < grid, f"{first} and {second} differ in y"


@pytest.mark.parametrize("ratio", RATIOS)
def test_unit_order_symmetric(ratio):
    order = unit_order(ratio)
    inputs, outputs = unit_counts(ratio)

    assert order == order[::-1]
    assert (order.count("I"), order.count("O")) == (inputs, outputs)
