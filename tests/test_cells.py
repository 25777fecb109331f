import copy
from functools import partial

import pytest

from selmora.laser_driver import layouts, weight_dac
from selmora.laser_driver.bias import bias, bias_layout
from selmora.laser_driver.cube import cube_layout, cube_path
from selmora.laser_driver.linear import linear_layout, linear_transconductor
from selmora.laser_driver.sizing import Size, Sizing, SizingError, load
from selmora.laser_driver.square import square_layout, square_path
from selmora.laser_driver.summer import current_summer, summer_layout

SIZING = load()

# cell: (sizing table, schematic, layout)
CELLS = {
    "bias": ("bias", bias, bias_layout),
    "linear_transconductor": ("linear", linear_transconductor, linear_layout),
    "current_summer": ("summer", current_summer, summer_layout),
    "square_path": ("square", square_path, square_layout),
    "cube_path": ("cube", cube_path, cube_layout),
    "square_dac": ("square_dac", partial(weight_dac.weight_dac, name="square_dac"),
                   partial(weight_dac.weight_dac_layout, name="square_dac")),
    "cube_dac": ("cube_dac", partial(weight_dac.weight_dac, name="cube_dac"),
                 partial(weight_dac.weight_dac_layout, name="cube_dac")),
}
DACS = ["square_dac", "cube_dac"]

# an NMOS key of each table, and a PMOS key where the table has one
SIZE_KEYS = [
    ("bias", "reference_nmos"), ("bias", "reference_pmos"),
    ("linear_transconductor", "pair"), ("linear_transconductor", "fold"),
    ("current_summer", "leg"), ("current_summer", "helper_source"),
    ("square_path", "pair"), ("square_path", "mirror"),
    ("cube_path", "pair"), ("cube_path", "switch_p"),
    ("square_dac", "unit"), ("cube_dac", "input"),
]

# a count of the other parity than the sizing's, and a device that carries it
# another finger count of one device in each cell, and the count drawn as a result
OTHER_COUNT = {
    "bias": ("reference_nmos", 6, "MRN2", 6),
    "linear_transconductor": ("pair", 84, "ML1", 84),
    "current_summer": ("leg", 18, "MLEG", 216),
    "square_path": ("pair", 4, "MQ3", 8),
    "cube_path": ("pair", 14, "MC5", 28),
    "square_dac": ("input", 34, "MI", 34),
    "cube_dac": ("input", 34, "RI", 34),
}
FINGERS = [(cell, key, count) for cell, (key, other, _, _) in OTHER_COUNT.items()
           for count in (SIZING.tables[CELLS[cell][0]][key][2], other)]

# a count of a matched device that cannot keep the common centroid, and the device named
ODD_MATCHED = [
    ("bias", "reference_nmos", 5, "MRN1"),
    ("linear_transconductor", "pair", 81, "ML1"),
    ("square_path", "pair", 3, "MQ1"),
    ("cube_path", "pair", 13, "MC1"),
    ("square_dac", "input", 33, "MI"),
    ("cube_dac", "input", 33, "MI"),
]


def changed(cell, key=None, position=None, value=None):
    """The sizing with one entry of the cell's table changed."""
    tables = copy.deepcopy(SIZING.tables)
    if key is not None:
        entry = tables[CELLS[cell][0]]
        if position is None:
            entry[key] = value
        else:
            entry[key][position] = value
    return Sizing(tables)


@pytest.fixture(scope="module")
def build():
    """Each cell and finger count is drawn once for the whole module."""
    cache = {}

    def draw(cell, key=None, fingers=None):
        if key is not None and SIZING.tables[CELLS[cell][0]][key][2] == fingers:
            key = fingers = None
        if (cell, key, fingers) not in cache:
            sizing = changed(cell, key, 2, fingers)
            _, schematic, layout = CELLS[cell]
            cache[cell, key, fingers] = schematic(sizing), layout(sizing)
        return cache[cell, key, fingers]

    return draw


def drawn_as_schematic(drawn, schematic):
    """Drawn devices, shorted dummies aside, summed over their rows."""
    table = schematic.device_table()
    found = {}
    for device in drawn.devices:
        if device.name not in table:
            assert device.drain == device.gate == device.source, f"{device.name} is not a shorted dummy"
            continue
        key = (device.model, device.drain, device.gate, device.source, device.body, device.width, device.length)
        entry = found.setdefault(device.name, [key, 0])
        assert entry[0] == key, f"{device.name} is drawn with two sets of nets or sizes"
        entry[1] += device.fingers
    expected = {name: [(device.model, device.drain, device.gate, device.source, device.body, device.width,
                        device.length), device.fingers] for name, device in table.items()}
    assert found == expected
    assert drawn.ports == schematic.ports


# size rules
@pytest.mark.parametrize("cell, key", SIZE_KEYS)
@pytest.mark.parametrize("position, value, rule", [(0, 0.415, r"nhv_model\.wmin"), (1, 0.495, r"hvpoly\.13")],
                         ids=["width", "length"])
def test_size_under_rule_fails(cell, key, position, value, rule):
    sizing = changed(cell, key, position, value)

    with pytest.raises(ValueError, match=rule):
        CELLS[cell][2](sizing)


# odd and even finger counts
@pytest.mark.parametrize("cell, key, fingers", FINGERS)
def test_finger_count_builds(build, cell, key, fingers):
    schematic, drawn = build(cell, key, fingers)

    drawn_as_schematic(drawn, schematic)


@pytest.mark.parametrize("cell", CELLS)
def test_other_count_reaches_the_drawing(build, cell):
    key, count, device, fingers = OTHER_COUNT[cell]

    _, drawn = build(cell, key, count)

    assert sum(entry.fingers for entry in drawn.devices if entry.name == device) == fingers


@pytest.mark.parametrize("cell, key, count, device", ODD_MATCHED)
def test_odd_matched_count_fails(cell, key, count, device):
    with pytest.raises(ValueError, match=f"{device}'s {count} fingers do not split evenly"):
        CELLS[cell][2](changed(cell, key, 2, count))


def test_odd_leg_input_builds(build):
    schematic, drawn = build("current_summer", "leg", 17)

    drawn_as_schematic(drawn, schematic)
    assert sum(entry.fingers for entry in drawn.devices if entry.name == "MGI") == 17


# ratios
@pytest.mark.parametrize("ratio", [12.5, 0, "12", True])
def test_summer_ratio_not_whole_fails(ratio):
    sizing = changed("current_summer", "ratio", value=ratio)

    with pytest.raises(SizingError, match=f"ratio must be a whole number of at least 1, not {ratio!r}"):
        summer_layout(sizing)


# at 11 the leg has fewer fingers in a row than the cascode above it
def test_summer_ratio_too_small_for_cascode():
    with pytest.raises(ValueError, match="row 1 has 32 cascode fingers over 31 leg fingers"):
        summer_layout(changed("current_summer", "ratio", value=11))


def test_summer_cascode_past_leg_fails():
    with pytest.raises(ValueError, match="row 0 has 35 cascode fingers over 34 leg fingers"):
        summer_layout(changed("current_summer", "cascode", 2, 205))


@pytest.mark.parametrize("fingers, factor, result", [(3, 2, 6), (3, 1 / 3, 1), (2, 0.5, 1), (17, 12, 204)])
def test_size_times_whole(fingers, factor, result):
    assert Size(5.0, 0.5, fingers).times(factor) == Size(5.0, 0.5, result)


@pytest.mark.parametrize("fingers, factor", [(3, 0.5), (17, 12.5), (1, 0.5), (3, 0)])
def test_size_times_fraction_fails(fingers, factor):
    with pytest.raises(SizingError, match=f"{fingers} fingers times {factor} is not a whole number of fingers"):
        Size(5.0, 0.5, fingers).times(factor)


# code width
@pytest.mark.parametrize("cell", DACS)
@pytest.mark.parametrize("bits", [1, 9])
def test_code_width_out_of_range_fails(monkeypatch, cell, bits):
    monkeypatch.setattr(weight_dac, "BITS", bits)

    with pytest.raises(ValueError, match=f"code width {bits} is out of range"):
        CELLS[cell][2](SIZING)


@pytest.mark.parametrize("cell, bits", [("square_dac", 2), ("cube_dac", 8)])
def test_code_width_at_limit_builds(monkeypatch, cell, bits):
    monkeypatch.setattr(weight_dac, "BITS", bits)

    _, schematic, layout = CELLS[cell]
    drawn = layout(SIZING)

    drawn_as_schematic(drawn, schematic(SIZING))
    assert f"W{bits - 1}" in drawn.ports and f"W{bits}" not in drawn.ports


@pytest.mark.parametrize("bits", [1, 9])
def test_schematic_code_width_out_of_range_fails(monkeypatch, bits):
    monkeypatch.setattr(weight_dac, "BITS", bits)

    with pytest.raises(ValueError, match=f"code width {bits}"):
        weight_dac.weight_dac(SIZING, "square_dac")


# missing and garbled sizing
@pytest.mark.parametrize("cell", CELLS)
def test_missing_table_fails(cell):
    tables = copy.deepcopy(SIZING.tables)
    del tables[CELLS[cell][0]]

    with pytest.raises(SizingError, match=rf"has no table \[{CELLS[cell][0]}\]"):
        CELLS[cell][2](Sizing(tables))


@pytest.mark.parametrize("cell", CELLS)
def test_missing_key_fails(cell):
    key = OTHER_COUNT[cell][0]
    tables = copy.deepcopy(SIZING.tables)
    del tables[CELLS[cell][0]][key]

    with pytest.raises(SizingError, match=rf"\[{CELLS[cell][0]}\] has no key {key}"):
        CELLS[cell][2](Sizing(tables))


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("position, value", [(2, 2.5), (2, 0), (0, "5"), (1, None)], ids=["fraction", "zero",
                                                                                           "text", "none"])
def test_garbled_entry_fails(cell, position, value):
    key = OTHER_COUNT[cell][0]

    with pytest.raises(SizingError, match=rf"{key} must be \[width, length, fingers\]"):
        CELLS[cell][2](changed(cell, key, position, value))


# kit
@pytest.mark.parametrize("cell", CELLS)
def test_unknown_kit_named(cell):
    with pytest.raises(ValueError, match="kit 'nokit' is not supported"):
        CELLS[cell][2](SIZING, kit="nokit")


def test_block_unknown_kit_named():
    with pytest.raises(ValueError, match="nokit"):
        layouts(SIZING, kit="nokit")
