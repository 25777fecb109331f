import pytest

from selmora import mos, pair
from selmora.mos import Track
from selmora.rules import DBU

generators = pytest.mark.parametrize("generate", [mos, pair], ids=["mos", "pair"])


# netlist and drawing
def test_mos_netlist(written):
    cell = written(mos(width=2, length=0.5, fingers=4, dummies=1))

    assert cell.ports == ["D", "G", "S", "VSS"]
    device = cell.devices["M1"]
    assert device["nodes"] == ["D", "G", "S", "VSS"]
    assert (float(device["W"]), int(device["m"]), float(device["L"])) == (2, 4, 0.5)
    assert device["mult"] == device["m"]
    assert cell.devices["MD"]["nodes"][0] == cell.devices["MD"]["nodes"][2]


@pytest.mark.parametrize("generate", [lambda: mos(fingers=4, dummies=1), pair], ids=["mos", "pair"])
def test_drawn_gates_match_netlist(written, generate):
    cell = written(generate())
    recorded = {device.name: device.gate_boxes for device in cell.drawn.devices}

    assert set().union(*recorded.values()) == cell.gate_boxes()
    for name, device in cell.devices.items():
        boxes = recorded[name]
        assert len(boxes) == int(device["m"])
        for box in boxes:
            assert box.width() * DBU == pytest.approx(float(device["L"]))
            assert box.height() * DBU == pytest.approx(float(device["W"]))


# size limits
@generators
def test_least_width_builds(written, generate):
    cell = written(generate(width=0.42))
    for device in cell.devices.values():
        assert float(device["W"]) == pytest.approx(0.42)


def test_least_width_single_finger_netlist(written):
    assert written(mos(width=0.42, fingers=1)).devices["M1"]["W"] == "0.42"


@generators
def test_least_length_builds(written, generate):
    cell = written(generate(length=0.5))
    assert {float(device["L"]) for device in cell.devices.values()} == {0.5}


@generators
@pytest.mark.parametrize("arguments, rule", [
    ({"width": 0.415}, r"nhv_model\.wmin"),
    ({"length": 0.495}, r"hvpoly\.13"),
    ({"width": 2.0001}, r"x\.1b"),
])
def test_size_breaking_rule_fails(generate, arguments, rule):
    with pytest.raises(ValueError, match=rule):
        generate(**arguments)


# kit and arguments
@generators
def test_unknown_kit_named(generate):
    with pytest.raises(ValueError, match="nokit"):
        generate(kit="nokit")


@generators
@pytest.mark.parametrize("arguments, error", [
    ({"width": "2"}, TypeError),
    ({"width": None}, TypeError),
    ({"kind": "x"}, ValueError),
])
def test_garbled_size_or_kind(generate, arguments, error):
    with pytest.raises(error):
        generate(**arguments)


@pytest.mark.parametrize("arguments", [{"fingers": 0}, {"fingers": 2.5}, {"dummies": -1}])
def test_garbled_mos_count(arguments):
    with pytest.raises(ValueError):
        mos(**arguments)


# odd finger counts
# The row ends on a drain, so the right-hand dummy must sit on D on both sides.
@pytest.mark.parametrize("fingers", [1, 3])
def test_odd_fingers_with_dummies(written, fingers):
    cell = written(mos(fingers=fingers, dummies=1))
    assert int(cell.devices["M1"]["m"]) == fingers
    drain, gate, source, body = cell.devices["MDD"]["nodes"]
    assert drain == source == "D" and gate == body == "VSS"


# sizes past four digits
@pytest.mark.parametrize("arguments, parameter", [
    ({"width": 10.005, "fingers": 1}, "W"),
    ({"length": 10.005}, "L"),
])
def test_netlist_keeps_grid_sizes(written, arguments, parameter):
    device = written(mos(**arguments)).devices["M1"]
    assert float(device[parameter]) == pytest.approx(10.005, abs=1e-4)


# body on a signal net
@pytest.mark.parametrize("generate, body", [(mos, "D"), (mos, "G"), (pair, "S"), (pair, "DA")],
                         ids=["mos-D", "mos-G", "pair-S", "pair-DA"])
def test_body_on_signal_net_refused(generate, body):
    with pytest.raises(ValueError, match=body):
        generate(body=body)


# track extent
def test_track_extent_either_order():
    forward = Track("D", "top", 0, [100, 900]).extent()
    backward = Track("D", "top", 0, [900, 100]).extent()

    assert forward == backward
    assert forward[0] < 100 and forward[1] > 900
