import klayout.db as kdb
import pytest

from selmora.cell import Cell
from selmora.power import draw_legs, leg_rows, leg_slots, limit_ma, read_peaks, table, via_array
from selmora.rules import VIA
from selmora.schematic import Mos


def legs(cascode=6, leg=12, mirror_input=3, **changes):
    """MSC, MLEG and MGI as the summer wires them, with any field of one device changed."""
    devices = {
        "MSC": Mos("MSC", "n", "OUT", "VCASC", "SUM", "VSS", 5.0, 0.5, cascode),
        "MLEG": Mos("MLEG", "n", "SUM", "G", "VSS", "VSS", 5.0, 0.5, leg),
        "MGI": Mos("MGI", "n", "X", "G", "VSS", "VSS", 5.0, 0.5, mirror_input),
    }
    for key, value in changes.items():
        name, field = key.split("_")
        setattr(devices[name], field, value)
    return devices


def finger_sides(slots, regions, devices):
    for index, name in enumerate(slots):
        if name:
            device = devices[name]
            assert {regions[index], regions[index + 1]} == {device.drain, device.source}


# leg_rows
@pytest.mark.parametrize("cascode, leg, mirror_input, rows", [
    (190, 204, 17, 6), (190, 216, 18, 6), (6, 12, 3, 2), (5, 5, 1, 1), (7, 9, 4, 3),
])
def test_leg_rows_keep_fingers(cascode, leg, mirror_input, rows):
    plan = leg_rows(cascode, leg, mirror_input, rows)

    assert len(plan) == rows
    assert sum(row[0] for row in plan) == cascode
    assert sum(row[1] + row[3] for row in plan) == leg
    assert sum(row[2] for row in plan) == mirror_input
    for cascodes, left, _, right in plan:
        assert cascodes <= left + right
        assert abs(left - right) <= 1


@pytest.mark.parametrize("rows, mirror_input, expected", [
    (5, 1, [0, 0, 1, 0, 0]),
    (5, 3, [0, 1, 1, 1, 0]),
    (6, 2, [0, 0, 1, 1, 0, 0]),
    (6, 4, [0, 1, 1, 1, 1, 0]),
    (6, 17, [3, 3, 3, 3, 3, 2]),
])
def test_input_spreads_from_the_middle(rows, mirror_input, expected):
    plan = leg_rows(4 * rows, 4 * rows, mirror_input, rows)

    assert [row[2] for row in plan] == expected


@pytest.mark.parametrize("cascode, leg, rows, message", [
    (7, 6, 1, "row 0 has 7 cascode fingers over 6 leg fingers"),
    (13, 12, 2, "row 0 has 7 cascode fingers over 6 leg fingers"),
    (205, 204, 6, "row 0 has 35 cascode fingers over 34 leg fingers"),
])
def test_more_cascode_than_leg_fails(cascode, leg, rows, message):
    with pytest.raises(ValueError, match=message):
        leg_rows(cascode, leg, 1, rows)


def test_equal_cascode_and_leg_fit():
    assert leg_rows(204, 204, 17, 6)[0][:2] == (34, 17)


def test_no_rows_fails():
    with pytest.raises(ValueError, match="rows"):
        leg_rows(6, 12, 3, 0)


# leg_slots
@pytest.mark.parametrize("left, inputs, right, breaks", [
    (3, 0, 3, 0), (3, 2, 3, 0), (3, 4, 4, 0), (3, 1, 3, 1), (3, 3, 3, 1), (17, 3, 17, 1), (17, 2, 17, 0),
])
def test_breaks_follow_input_count(left, inputs, right, breaks):
    devices = legs()

    slots, regions = leg_slots(left, inputs, right, devices["MLEG"], devices["MGI"])

    assert slots.count(None) == breaks
    assert len(regions) == len(slots) + 1
    assert regions[0] == "SUM"
    assert slots.count("MLEG") == left + right and slots.count("MGI") == inputs
    finger_sides(slots, regions, devices)


@pytest.mark.parametrize("left, inputs, right", [(2, 3, 2), (4, 2, 3), (17, 3, 17), (18, 3, 18), (1, 1, 0)])
def test_every_finger_on_its_own_nets(left, inputs, right):
    devices = legs()

    slots, regions = leg_slots(left, inputs, right, devices["MLEG"], devices["MGI"])

    finger_sides(slots, regions, devices)
    for index, name in enumerate(slots):
        if name is None:
            assert regions[index + 1] == "VSS"
            assert slots[index - 1] and slots[index + 1]


# draw_row refuses a break that does not sit between two fingers, and the legs
# should keep to the same rule
@pytest.mark.parametrize("left, inputs, right", [
    (1, 1, 1),
    (0, 1, 1),
])
def test_breaks_sit_between_fingers(left, inputs, right):
    devices = legs()

    slots, _ = leg_slots(left, inputs, right, devices["MLEG"], devices["MGI"])

    assert slots[0] is not None and slots[-1] is not None


# Each row should need a break only after an odd input count, as it does at the
# sizing's 17 input fingers; at 18 the leg row splits into two even halves.
@pytest.mark.parametrize("mirror_input", [
    17,
    pytest.param(18, marks=pytest.mark.xfail(
        strict=True, reason="leg_rows halves an even leg row into an even left part, which ends on the summing "
                            "node, so every row needs a break in front of the input")),
])
def test_planned_rows_break_only_for_odd_inputs(mirror_input):
    devices = legs(190, 12 * mirror_input, mirror_input)

    for _, left, inputs, right in leg_rows(190, 12 * mirror_input, mirror_input, 6):
        slots, _ = leg_slots(left, inputs, right, devices["MLEG"], devices["MGI"])
        assert slots.count(None) == inputs % 2


# draw_legs
@pytest.mark.parametrize("counts, rows", [((6, 12, 3), 2), ((7, 13, 4), 2), ((6, 12, 1), 3)])
def test_legs_drawn_finger_for_finger(counts, rows):
    devices = legs(*counts)
    cell = Cell("legs")

    drawn = draw_legs(cell, devices, rows, 0)

    found = {device.name: device for device in cell.devices}
    assert set(found) == set(devices)
    for name, device in devices.items():
        assert (found[name].drain, found[name].gate, found[name].source, found[name].fingers) == (
            device.drain, device.gate, device.source, device.fingers)
    assert drawn.pinned == ("OUT", "VSS", "SUM")
    assert {ring.net for ring in drawn.rings} == {"VSS"}


@pytest.mark.parametrize("changes", [
    {"MSC_width": 4.0}, {"MLEG_width": 4.0}, {"MGI_width": 4.0},
    {"MSC_length": 0.6}, {"MLEG_length": 0.6}, {"MGI_length": 0.6},
])
def test_legs_refuse_mixed_sizes(changes):
    with pytest.raises(ValueError, match="must share one finger size"):
        draw_legs(Cell("legs"), legs(**changes), 2, 0)


@pytest.mark.parametrize("changes", [
    {"MSC_source": "OUT2"}, {"MLEG_drain": "SUM2"}, {"MLEG_source": "VSSA"}, {"MGI_source": "VSSA"},
    {"MGI_gate": "G2"}, {"MLEG_gate": "G2"},
])
def test_legs_refuse_wrong_net_order(changes):
    with pytest.raises(ValueError, match="must run from the cascode through the leg to ground"):
        draw_legs(Cell("legs"), legs(**changes), 2, 0)


@pytest.mark.parametrize("changes, rule", [({"MSC_width": 0.415}, r"nhv_model\.wmin"),
                                           ({"MGI_length": 0.495}, r"hvpoly\.13")])
def test_legs_refuse_size_under_rule(changes, rule):
    with pytest.raises(ValueError, match=rule):
        draw_legs(Cell("legs"), legs(**changes), 2, 0)


def test_legs_need_their_input():
    devices = legs()
    del devices["MGI"]

    with pytest.raises(ValueError, match="MGI"):
        draw_legs(Cell("legs"), devices, 2, 0)


def test_more_rows_than_cascode_fingers_fails():
    with pytest.raises(ValueError, match="cascode"):
        draw_legs(Cell("legs"), legs(3, 12, 3), 4, 0)


# via_array
@pytest.mark.parametrize("width, height, count", [
    (VIA, VIA, 1), (2 * VIA + 170, VIA, 2), (VIA, 2 * VIA + 170, 2), (2 * VIA + 169, VIA + 5, 1),
    (3 * VIA + 340, 2 * VIA + 170, 6),
])
def test_via_array_count(width, height, count):
    cell = Cell("vias")
    box = kdb.Box(1000, 2000, 1000 + width, 2000 + height)

    assert via_array(cell, "via", box, VIA, 170) == count
    cuts = cell.region("via")
    assert cuts.count() == count
    assert (cuts - kdb.Region(box)).is_empty()


@pytest.mark.parametrize("width, height", [(VIA - 5, VIA), (VIA, VIA - 5), (VIA - 5, 5 * VIA)])
def test_via_array_box_too_small(width, height):
    with pytest.raises(ValueError, match="no room for a via cut"):
        via_array(Cell("vias"), "via", kdb.Box(0, 0, width, height), VIA, 170)


# metal widths against the peak current
def op_logs(folder, peaks):
    for corner, text in peaks.items():
        (folder / corner).mkdir()
        (folder / corner / "command.log").write_text(text)
    return folder


@pytest.mark.parametrize("first, second", [(49.8, 41.6), (41.6, 49.8)])
def test_peak_is_the_greatest(tmp_path, first, second):
    folder = op_logs(tmp_path, {"ff_cold": f"iq_ma = 10\nlaser_peak_ma = {first}\n",
                                "ss_hot": f"laser_peak_ma = {second}\n"})

    peaks = read_peaks(folder)

    assert max(peaks.values()) == 49.8
    assert max(peaks, key=peaks.get) == ("ff_cold" if first > second else "ss_hot")


@pytest.mark.parametrize("text, message", [
    ("iq_ma = 10\n", "0 times"),
    ("laser_peak_ma = 1\nlaser_peak_ma = 2\n", "2 times"),
    ("laser_peak_ma = nan_or_so\n", "not a number"),
])
def test_garbled_op_log_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_peaks(op_logs(tmp_path, {"tt": text}))


def test_no_op_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no op run"):
        read_peaks(tmp_path)


def test_limit_of_stacked_layers():
    assert limit_ma("met1 + met2", 1.0) == pytest.approx(1.3)
    assert limit_ma("met5", 2.0) == pytest.approx(4.6)
    with pytest.raises(ValueError, match="li1"):
        limit_ma("li1", 1.0)
    with pytest.raises(ValueError, match="0 um"):
        limit_ma("met3", 0)


@pytest.mark.parametrize("width, ratio", [(10.0, 1.0), (9.995, 1.0005)])
def test_ratio_just_past_the_limit(width, ratio):
    lines, worst = table([("spine", "met4", width, 0.5)], 30.0)

    assert worst == pytest.approx(ratio, abs=1e-4)
    assert len(lines) == 3


def test_summer_widths_against_a_hand_calculation():
    from selmora.laser_driver.sizing import load
    from selmora.laser_driver.summer import summer_layout

    segments = {name: (layers, width, share) for name, layers, width, share in summer_layout(load()).current_paths}
    peak = 49.80

    # 190 cascode fingers, two to a drain region: 0.524 mA on 0.55 um of met1 and of met2 (0.715 mA)
    layers, width, share = segments["cascode drain strip, one region of two fingers"]
    assert share * peak == pytest.approx(2 * 49.80 / 190)
    assert share * peak / limit_ma(layers, width) == pytest.approx(0.524 / 0.715, abs=0.01)

    # either 34 um met4 spine may take all of 49.80 mA, against 51 mA
    layers, width, share = segments["OUT spine, all of the current (the exit may be on either side)"]
    assert share * peak / limit_ma(layers, width) == pytest.approx(49.80 / 51.0, abs=0.001)
