import signal
from contextlib import contextmanager

import pytest

from selmora.cell import Cell
from selmora.mos import REGION
from selmora.place import (MAX_ROW, Group, check_devices, chunk_regions, draw_group, pattern, pieces, place, rows_of,
                           whole)
from selmora.schematic import Schematic

PORTS = ["DA", "DB", "DC", "G", "S", "SC", "VSSA"]


def pairs(ports=PORTS, **fingers):
    """Two devices on a shared source, a third on a source of its own."""
    counts = {"MA": 2, "MB": 2, "MC": 3} | fingers
    cell = Schematic("pairs", ports)
    cell.mos("MA", "n", "DA", "G", "S", "VSSA", 2.0, 0.5, counts["MA"])
    cell.mos("MB", "n", "DB", "G", "S", "VSSA", 2.0, 0.5, counts["MB"])
    cell.mos("MC", "n", "DC", "G", "SC", "VSSA", 2.0, 0.5, counts["MC"])
    return cell


@pytest.fixture
def devices():
    return pairs().device_table()


def ends_of(gates, regions, devices):
    """Every finger must sit between its own drain and source."""
    for index, gate in enumerate(gates):
        if gate:
            device = devices[gate[0]]
            assert {regions[index], regions[index + 1]} == {device.drain, device.source}


@contextmanager
def deadline(seconds):
    def expire(signum, frame):
        raise TimeoutError(f"still running after {seconds} s")

    previous = signal.signal(signal.SIGALRM, expire)
    signal.setitimer(signal.ITIMER_REAL, seconds)
    try:
        yield
    finally:
        signal.setitimer(signal.ITIMER_REAL, 0)
        signal.signal(signal.SIGALRM, previous)


# chunk_regions
@pytest.mark.parametrize("chunks, regions", [
    ([("MA", 1), ("MB", 1)], ["DA", "S", "DB"]),
    ([("MB", 1), ("MA", 1)], ["DB", "S", "DA"]),
    ([("MA", 2), ("MB", 1)], ["S", "DA", "S", "DB"]),
    ([("MB", 1), ("MA", 2)], ["DB", "S", "DA", "S"]),
])
def test_shared_source_needs_no_break(devices, chunks, regions):
    gates, found = chunk_regions(chunks, devices)

    assert None not in gates
    assert found == regions
    ends_of(gates, found, devices)


# MA must turn drain first in one order and source first in the other
def test_orientation_either_way_round(devices):
    _, forward = chunk_regions([("MA", 1), ("MB", 1)], devices)
    _, backward = chunk_regions([("MB", 1), ("MA", 1)], devices)

    assert (forward[0], forward[1]) == ("DA", "S")
    assert (backward[-2], backward[-1]) == ("S", "DA")


@pytest.mark.parametrize("chunks", [
    [("MA", 1), ("MC", 1)], [("MC", 1), ("MA", 1)], [("MA", 2), ("MC", 3)], [("MC", 3), ("MA", 2)],
])
def test_unshared_neighbours_need_one_break(devices, chunks):
    gates, regions = chunk_regions(chunks, devices)

    assert gates.count(None) == 1
    assert len(regions) == len(gates) + 1
    assert sum(1 for gate in gates if gate) == sum(count for _, count in chunks)
    ends_of(gates, regions, devices)


# MC and MA cost a break either way round, so MB must settle MA's orientation
def test_fewest_breaks_look_ahead(devices):
    gates, regions = chunk_regions([("MC", 3), ("MA", 1), ("MB", 1)], devices)

    assert gates.count(None) == 1
    ends_of(gates, regions, devices)


def test_empty_chunk_fails(devices):
    with pytest.raises(ValueError, match="chunk of MB has 0 fingers"):
        chunk_regions([("MA", 1), ("MB", 0)], devices)


# pieces and pattern
@pytest.mark.parametrize("total, parts, sizes", [
    (4, 4, [1, 1, 1, 1]), (6, 4, [2, 1, 1, 2]), (7, 4, [2, 2, 1, 2]), (9, 2, [5, 4]), (80, 8, [10] * 8),
])
def test_pieces_add_up(total, parts, sizes):
    found = pieces(total, parts)

    assert found == sizes
    assert sum(found) == total and max(found) - min(found) <= 1


@pytest.mark.parametrize("total, parts", [(3, 4), (1, 2), (4, 0), (4, -1)])
def test_too_few_fingers_for_pieces(total, parts):
    with pytest.raises(ValueError, match=f"{total} fingers do not make {parts} chunks"):
        pieces(total, parts)


@pytest.mark.parametrize("letters, names, uneven", [
    ("ABBA", {"A": "MA", "B": "MB"}, False),
    ("ABBA", {"A": "MB", "B": "MA"}, False),
    ("CABCCBAC", {"A": "MA", "B": "MB", "C": "MC"}, False),
    ("ABBA", {"A": "MA", "B": "ME"}, True),
    ("ADBC", {"A": "MA", "D": "MB", "B": "MC", "C": "MD"}, False),
])
def test_pattern_fingers_add_up(letters, names, uneven):
    cell = pairs(PORTS + ["DD", "DE"], MA=4, MB=4, MC=8)
    cell.mos("MD", "n", "DD", "G", "S", "VSSA", 2.0, 0.5, 1)
    cell.mos("ME", "n", "DE", "G", "S", "VSSA", 2.0, 0.5, 7)
    devices = cell.device_table()

    chunks = pattern(devices, letters, uneven=uneven, **names)

    assert [name for name, _ in chunks] == [names[letter] for letter in letters]
    for name in names.values():
        assert sum(count for chunk, count in chunks if chunk == name) == devices[name].fingers


@pytest.mark.parametrize("fingers, fails", [(8, False), (7, True), (9, True)])
def test_pattern_split_just_past_even(fingers, fails):
    devices = pairs(PORTS, MA=4, MB=4, MC=fingers).device_table()

    if fails:
        with pytest.raises(ValueError, match=f"MC's {fingers} fingers do not split evenly into the 4 places"):
            pattern(devices, "CABCCBAC", A="MA", B="MB", C="MC")
    else:
        assert pattern(devices, "CABCCBAC", A="MA", B="MB", C="MC")[0] == ("MC", 2)


def test_pattern_too_few_fingers(devices):
    with pytest.raises(ValueError, match="3 fingers do not make 4 chunks"):
        pattern(devices, "CABCCBAC", uneven=True, A="MA", B="MB", C="MC")


def test_pattern_letter_without_device(devices):
    with pytest.raises(ValueError, match=r"letters \['D'\] with no device"):
        pattern(devices, "ABDA", A="MA", B="MB")


def test_pattern_device_missing_from_letters(devices):
    with pytest.raises(ValueError, match="the 0 places of B"):
        pattern(devices, "AA", A="MA", B="MB")


# rows_of
def row_length(row, devices):
    return sum(count * (devices[name].length + REGION / 1000) for name, count in row)


MOST = int(MAX_ROW / (0.5 + REGION / 1000))


@pytest.mark.parametrize("fingers", [1, MOST, MOST + 1, 300])
def test_rows_keep_under_the_limit(fingers):
    devices = pairs(MA=fingers).device_table()

    rows = rows_of(whole(devices, "MA"), devices)

    assert all(row_length(row, devices) <= MAX_ROW for row in rows)
    assert sum(count for row in rows for _, count in row) == fingers
    assert len(rows) == -(-fingers // MOST)


def test_rows_with_a_given_limit(devices):
    chunks = pattern(devices, "ABBA", A="MA", B="MB") + whole(devices, "MC")

    rows = rows_of(chunks, devices, most=3)

    assert [sum(count for _, count in row) for row in rows] == [3, 3, 1]
    for name in ("MA", "MB", "MC"):
        assert sum(count for row in rows for chunk, count in row if chunk == name) == devices[name].fingers


def long_and_short():
    cell = Schematic("lengths", ["DL", "DS", "G", "S", "VSSA"])
    cell.mos("ML", "n", "DL", "G", "S", "VSSA", 2.0, 2.0, 60)
    cell.mos("MS", "n", "DS", "G", "S", "VSSA", 2.0, 0.5, 1)
    return cell.device_table()


@pytest.mark.parametrize("order", [
    ["ML", "MS"],
    ["MS", "ML"],
])
def test_rows_with_two_lengths(order):
    devices = long_and_short()

    rows = rows_of(whole(devices, *order), devices)

    assert all(row_length(row, devices) <= MAX_ROW for row in rows)
    assert sum(count for row in rows for _, count in row) == 61


@pytest.mark.parametrize("most", [0, -1])
def test_rows_limit_under_one_finger(devices, most):
    with deadline(0.2), pytest.raises(ValueError, match=str(most)):
        rows_of(whole(devices, "MA"), devices, most=most)


# draw_group
@pytest.mark.parametrize("group, message", [
    (Group("n", "VSS", [[("MA", 2)]], "pair"), r"device MA \(nfet on VSSA\) is not of group pair \(nfet on VSS\)"),
    (Group("p", "VSSA", [[("MA", 2)]], "pair"), r"device MA \(nfet on VSSA\) is not of group pair \(pfet on VSSA\)"),
])
def test_group_refuses_foreign_device(devices, group, message):
    with pytest.raises(ValueError, match=message):
        draw_group(Cell("group"), group, devices, 0)


@pytest.mark.parametrize("names", [("MA", "MW"), ("MW", "MA"), ("MA", "ML"), ("ML", "MA")])
def test_group_refuses_mixed_sizes(names):
    cell = pairs(PORTS + ["DW", "DL"])
    cell.mos("MW", "n", "DW", "G", "S", "VSSA", 3.0, 0.5, 2)
    cell.mos("ML", "n", "DL", "G", "S", "VSSA", 2.0, 1.0, 2)
    devices = cell.device_table()
    group = Group("n", "VSSA", [whole(devices, "MC"), whole(devices, *names)], "pair")

    with pytest.raises(ValueError, match="row 1 of group pair mixes finger sizes"):
        draw_group(Cell("group"), group, devices, 0)


# place
def groups_of(devices, rows=None):
    return [Group("n", "VSSA", rows or [pattern(devices, "ABBA", A="MA", B="MB"), whole(devices, "MC")], "pairs")]


def test_place_matches_schematic(devices):
    cell = place(pairs(), groups_of(devices))

    drawn = {}
    for device in cell.devices:
        if device.name in devices:
            drawn[device.name] = drawn.get(device.name, 0) + device.fingers
        else:
            assert device.drain == device.gate == device.source
    assert drawn == {name: device.fingers for name, device in devices.items()}
    assert cell.ports == PORTS


@pytest.mark.parametrize("rows, message", [
    ([pattern(pairs().device_table(), "ABBA", A="MA", B="MB")], r"devices not placed \['MC'\]"),
    ([[("MA", 2), ("MB", 1)], [("MC", 3)]], r"finger counts that differ from the schematic \[\('MB', 1, 2\)\]"),
    ([[("MA", 2), ("MB", 3)], [("MC", 3)]], r"finger counts that differ from the schematic \[\('MB', 3, 2\)\]"),
    ([[("MA", 2), ("MB", 2)], [("MC", 3), ("MX", 1)]], "pairs has no device MX"),
])
def test_place_refuses_wrong_plan(devices, rows, message):
    with pytest.raises(ValueError, match=message):
        place(pairs(), groups_of(devices, rows))


def test_place_refuses_unreached_port(devices):
    with pytest.raises(ValueError, match="port SPARE of pairs reaches no track and no ring"):
        place(pairs(PORTS + ["SPARE"]), groups_of(devices))


def test_place_refuses_unknown_kit(devices):
    with pytest.raises(ValueError, match="nokit"):
        place(pairs(), groups_of(devices), kit="nokit")


# check_devices
@pytest.fixture
def placed(devices):
    return place(pairs(), groups_of(devices))


@pytest.mark.parametrize("field, net", [("drain", "DB"), ("gate", "S"), ("source", "S"), ("body", "VSS")])
def test_device_on_wrong_net(placed, devices, field, net):
    device = next(device for device in placed.devices if device.name == "MC")
    setattr(device, field, net)

    with pytest.raises(ValueError, match=r"device MC is drawn as \["):
        check_devices(placed, devices)


def test_device_short_of_fingers(placed, devices):
    next(device for device in placed.devices if device.name == "MC").fingers -= 1

    with pytest.raises(ValueError, match="device MC is drawn as .* with 3 fingers"):
        check_devices(placed, devices)


def test_device_split_over_two_nets(placed, devices):
    drawn = [device for device in placed.devices if device.name == "MA"]
    drawn[0].fingers -= 1
    placed.devices.append(type(drawn[0])(**{**vars(drawn[0]), "fingers": 1, "drain": "DB"}))

    with pytest.raises(ValueError, match="device MA is drawn with two sets of nets or sizes"):
        check_devices(placed, devices)


def test_device_the_schematic_lacks(placed, devices):
    del devices["MC"]

    with pytest.raises(ValueError, match=r"devices drawn that the schematic lacks: \['MC'\]"):
        check_devices(placed, devices)
