import shutil

import klayout.db as kdb
import pytest

from selmora import power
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
        strict=True, reason="selmora:miss:leg_even_input_break leg_rows halves an even leg row into an even left "
                            "part, which ends on the summing node, so every row needs a break in front of the input")),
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
        (folder / corner).mkdir(parents=True)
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
    ("laser_peak_ma = nan\n", "not a number"),
    ("laser_peak_ma = inf\n", "not a number"),
])
def test_garbled_op_log_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_peaks(op_logs(tmp_path, {"tt": text}))


def test_no_op_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no op run"):
        read_peaks(tmp_path)


@pytest.mark.parametrize("layers, width, limit", [
    ("met1", 2.0, 1.3), ("met2", 2.0, 1.3), ("met3", 2.0, 3.0), ("met4", 2.0, 3.0), ("met5", 2.0, 4.6),
    ("met1 + met2", 0.55, 0.715), ("met3 + met4", 1.0, 3.0),
])
def test_limit_of_each_metal(layers, width, limit):
    assert limit_ma(layers, width) == pytest.approx(limit, rel=1e-9)


@pytest.mark.parametrize("layers, width, message", [
    ("li1", 1.0, "li1"), ("met3", 0, "0 um"), ("met3", -1.0, "-1.0 um"),
])
def test_limit_without_a_figure_fails(layers, width, message):
    with pytest.raises(ValueError, match=message):
        limit_ma(layers, width)


@pytest.mark.parametrize("width, ratio", [(10.0, 1.0), (9.995, 1.0005)])
def test_ratio_just_past_the_limit(width, ratio):
    lines, worst = table([("spine", "met4", width, 0.5)], 30.0)

    assert worst == pytest.approx(ratio, abs=1e-4)
    assert len(lines) == 3


# at 12 mA, 0.8 of the met4 limit on the spine and 0.3 of the met1 and met2 limit on the strip
SPINE = ("spine", "met4", 10.0, 1.0)
STRIP = ("strip", "met1 + met2", 1.0, 0.0325)


@pytest.mark.parametrize("segments", [[SPINE, STRIP], [STRIP, SPINE]], ids=["spine_first", "strip_first"])
def test_worst_ratio_is_the_largest_segment(segments):
    lines, worst = table(segments, 12.0)

    assert worst == pytest.approx(0.8)
    assert "| spine | met4 | 10.00 | 12.00 | 15.00 | 0.80 |" in lines
    assert "| strip | met1 + met2 | 1.00 | 0.39 | 1.30 | 0.30 |" in lines


def command_logs(root, op, twotone):
    """Folders of the op and twotone runs, each {corner: laser_peak_ma or the whole log}."""
    for bench, peaks in (("op", op), ("twotone", twotone)):
        texts = {corner: peak if isinstance(peak, str) else f"imod_pp_ma = 24.1\nlaser_peak_ma = {peak}\n"
                 for corner, peak in peaks.items()}
        op_logs(root / bench, texts)
    return ["--op", str(root / "op"), "--twotone", str(root / "twotone")]


@pytest.fixture
def spine_only(monkeypatch):
    monkeypatch.setattr(power, "current_paths", lambda: [("spine", "met4", 34.0, 1.0)])


@pytest.mark.parametrize("op, twotone, printed", [
    ({"ff_cold": 49.80, "tt": 39.07}, {"ff_cold": 50.03, "tt": 39.60}, "from the twotone bench at ff_cold"),
    ({"ff_cold": 50.03, "tt": 39.07}, {"ff_cold": 49.80, "tt": 39.60}, "from the op bench at ff_cold"),
    ({"ff_cold": 39.07, "tt": 49.80}, {"ff_cold": 39.60, "tt": 50.03}, "from the twotone bench at tt"),
    ({"ff_cold": 39.07, "tt": 50.03}, {"ff_cold": 39.60, "tt": 49.80}, "from the op bench at tt"),
], ids=["twotone_ff_cold", "op_ff_cold", "twotone_tt", "op_tt"])
def test_table_takes_the_greatest_peak_of_both_benches(tmp_path, capsys, spine_only, op, twotone, printed):
    power.main(command_logs(tmp_path, op, twotone))

    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"peak 50.03 mA {printed}; worst ratio 0.9810"
    assert "| spine | met4 | 34.00 | 50.03 | 51.00 | 0.98 |" in lines


# 30 mA on 20 um of met4 is exactly its limit
@pytest.mark.parametrize("twotone_peak, passes", [(30.0, True), (30.015, False)], ids=["at_limit", "past_limit"])
def test_command_fails_just_past_the_limit(tmp_path, capsys, monkeypatch, twotone_peak, passes):
    monkeypatch.setattr(power, "current_paths", lambda: [("spine", "met4", 20.0, 1.0)])
    arguments = command_logs(tmp_path, {"tt": 29.0}, {"tt": twotone_peak})

    if passes:
        power.main(arguments)
        assert "worst ratio 1.0000" in capsys.readouterr().out
    else:
        with pytest.raises(SystemExit, match="1.0005 times its limit"):
            power.main(arguments)


@pytest.mark.parametrize("bench", ["op", "twotone"])
@pytest.mark.parametrize("text, message", [
    ("imod_pp_ma = 24.1\n", "0 times"),
    ("laser_peak_ma = 50.03\nlaser_peak_ma = 49.80\n", "2 times"),
    ("laser_peak_ma = 50.03mA\n", "not a number"),
], ids=["missing", "twice", "garbled"])
def test_command_fails_on_a_bad_figure(tmp_path, spine_only, bench, text, message):
    peaks = {"op": {"tt": 39.07, "ff_cold": 49.80}, "twotone": {"tt": 39.60, "ff_cold": 50.03}}
    peaks[bench]["ff_cold"] = text

    with pytest.raises(SystemExit, match=rf"{bench}/ff_cold/command.log.*{message}"):
        power.main(command_logs(tmp_path, **peaks))


@pytest.mark.parametrize("bench", ["op", "twotone"])
def test_command_fails_without_a_bench_run(tmp_path, spine_only, bench):
    arguments = command_logs(tmp_path, {"tt": 39.07}, {"tt": 39.60})
    shutil.rmtree(tmp_path / bench / "tt")

    with pytest.raises(SystemExit, match=f"no {bench} run in"):
        power.main(arguments)


@pytest.mark.parametrize("sample_peak, printed", [
    (39.40, "peak 39.60 mA from the twotone bench at tt"),
    (39.95, "peak 39.95 mA from the twotone bench at tt_sample_2"),
], ids=["corner_larger", "sample_larger"])
def test_mismatch_samples_count_towards_the_peak(tmp_path, capsys, spine_only, sample_peak, printed):
    power.main(command_logs(tmp_path, {"tt": 39.07}, {"tt": 39.60, "tt_sample_1": 39.50, "tt_sample_2": sample_peak}))

    assert capsys.readouterr().out.startswith(printed + ";")


@pytest.mark.parametrize("bench", ["op", "twotone"])
def test_command_fails_on_a_run_without_its_log(tmp_path, spine_only, bench):
    arguments = command_logs(tmp_path, {"tt": 39.07, "ff_cold": 49.80}, {"tt": 39.60, "ff_cold": 50.03})
    (tmp_path / bench / "ff_cold" / "command.log").unlink()

    with pytest.raises(SystemExit, match=f"{bench}/ff_cold holds no command.log"):
        power.main(arguments)


@pytest.mark.parametrize("op, twotone", [({"tt": 39.07}, {"tt": 39.60, "ff_cold": 50.03}),
                                         ({"tt": 39.07, "ff_cold": 50.03}, {"tt": 39.60})])
def test_command_fails_when_a_corner_is_missing_from_one_bench(tmp_path, spine_only, op, twotone):
    with pytest.raises(SystemExit, match="different corners"):
        power.main(command_logs(tmp_path, op, twotone))


def test_command_needs_both_folders(tmp_path, spine_only):
    arguments = command_logs(tmp_path, {"tt": 39.07}, {"tt": 39.60})

    with pytest.raises(SystemExit) as refused:
        power.main(arguments[:2])
    assert refused.value.code == 2


def test_summer_widths_against_a_hand_calculation():
    segments = {name: (layers, width, share) for name, layers, width, share in power.current_paths()}
    peak = 50.03

    # 190 cascode fingers, two to a drain region: 0.527 mA on 0.55 um of met1 and of met2 (0.715 mA)
    layers, width, share = segments["cascode drain strip, one region of two fingers"]
    assert share * peak == pytest.approx(2 * 50.03 / 190)
    assert share * peak / limit_ma(layers, width) == pytest.approx(0.5266 / 0.715, abs=0.001)

    # either 34 um met4 spine may take all of 50.03 mA, against 51 mA
    layers, width, share = segments["OUT spine, all of the current (the exit may be on either side)"]
    assert share * peak / limit_ma(layers, width) == pytest.approx(50.03 / 51.0, abs=0.001)
