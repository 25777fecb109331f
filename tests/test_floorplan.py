import shutil
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from selmora import floorplan as fp
from selmora.laser_driver import layouts
from selmora.laser_driver.block import PORTS


@pytest.fixture(scope="module")
def drawn():
    return layouts()


@pytest.fixture(scope="module")
def folder(tmp_path_factory, drawn):
    folder = tmp_path_factory.mktemp("cells")
    for name, cell in drawn.items():
        cell.layout.write(str(folder / f"{name}.gds"))
    return folder


@pytest.fixture(scope="module")
def cells(folder):
    return fp.read_cells(folder)


@pytest.fixture(scope="module")
def plan(cells):
    return fp.floorplan(cells)


def moved(name, dx=0.0, dy=0.0):
    return tuple(replace(item, x=item.x + dx, y=item.y + dy) if item.cell == name else item for item in fp.PLAN)


def test_every_cell_of_the_block_is_placed_once(folder):
    placed = [item.cell for item in fp.PLAN]
    assert sorted(placed) == sorted(fp.CELLS)
    assert sorted(path.stem for path in folder.glob("*.gds")) == sorted(fp.CELLS)


def test_cells_keep_the_claimed_spacing(plan):
    assert fp.crowded(plan) == []
    boxes = [placed.box for placed in plan.placed.values()]
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            assert not first.overlaps(second)


def test_spacing_just_short_is_caught(cells, plan):
    channel = fp.gap(plan.placed["cube_path"].box, plan.placed["cube_dac"].box) / 1000
    core = fp.floorplan(cells, moved("cube_path", dy=channel - fp.CHANNEL / 1000 + 0.01))
    assert [pair[:2] for pair in fp.crowded(core)] == [("cube_path", "cube_dac")]

    isolation = fp.distance(plan.placed[fp.SUMMER].box, plan.deep_nwell) / 1000
    summer = fp.floorplan(cells, moved(fp.SUMMER, dx=fp.ISOLATION_GAP / 1000 - isolation - 0.01))
    assert [pair[:2] for pair in fp.crowded(summer)] == [(fp.SUMMER, "deep n-well")]


def test_distances_between_regions():
    assert fp.distance(kdb.Box(0, 0, 10, 10), kdb.Box(13, 14, 20, 20)) == 5
    assert fp.distance(kdb.Box(0, 0, 10, 10), kdb.Box(10, 0, 20, 10)) == 0
    assert fp.inset(kdb.Box(2, 3, 8, 8), kdb.Box(0, 0, 10, 10)) == 2
    assert fp.inset(kdb.Box(2, 3, 12, 8), kdb.Box(0, 0, 10, 10)) == 0


def test_outside_wells_are_found_in_the_gds(cells, drawn):
    nets = {name: [well.net for well in cells[name].outside] for name in fp.CORE}
    assert nets == {"bias": ["RA"], "linear_transconductor": ["INP", "INN"], "square_path": [], "cube_path": [],
                    "square_dac": [], "cube_dac": []}
    for name in fp.CORE:
        assert sorted(well.box for well in cells[name].outside) == sorted(drawn[name].outside)


def test_outside_wells_clear_the_deep_nwell(plan):
    rows = fp.outside_clearances(plan)
    assert sorted(well.net for _, well, _, _ in rows) == ["INN", "INP", "RA"]
    for name, well, to_deep_nwell, to_band in rows:
        assert to_deep_nwell >= fp.NWELL_TO_DNW / 1000
        assert to_band >= fp.NWELL_TO_NWELL / 1000
        assert (kdb.Region(well.box).sized(fp.NWELL_TO_DNW - 5) & plan.deep_nwell).is_empty()
        assert (kdb.Region(well.box).sized(fp.NWELL_TO_NWELL - 5) & plan.band).is_empty()
    assert fp.isolation_faults(plan) == []


def test_deep_nwell_holds_the_core_and_not_the_summer(plan, cells):
    for name in fp.CORE:
        placed = plan.placed[name]
        assert (placed.parts.sized(fp.DNW_MARGIN) - plan.deep_nwell).is_empty()
        body = kdb.Region(placed.box)
        for well in placed.outside:
            body -= kdb.Region(well.box.enlarged(fp.OUTSIDE_GAP, fp.OUTSIDE_GAP))
        assert (body.sized(fp.DNW_MARGIN) - plan.deep_nwell).is_empty()

        # every n-well of the cell is either inside the deep n-well or one of its outside wells
        outside = kdb.Region()
        for well in placed.outside:
            outside.insert(well.box)
        wells = cells[name].region("nwell").transformed(placed.trans)
        assert (wells - outside - plan.deep_nwell).is_empty()

    summer = plan.placed[fp.SUMMER].box
    assert fp.distance(summer, plan.band) > 0
    assert fp.distance(summer, plan.deep_nwell) >= fp.DNW_TO_DNW
    clearances = fp.well_clearances(plan, cells)
    assert clearances["nwell"] >= fp.NWELL_TO_DNW / 1000
    assert clearances["dnwell"] >= fp.DNW_TO_DNW / 1000


def test_deep_nwell_without_notches_fails(plan):
    whole = kdb.Region(plan.core.enlarged(fp.DNW_MARGIN, fp.DNW_MARGIN))
    band = whole.sized(fp.NWELL_OUTSIDE) - whole.sized(fp.NWELL_OUTSIDE - fp.NWELL_BAND)
    faults = fp.isolation_faults(replace(plan, deep_nwell=whole, band=band))
    assert [fault.split(" um ")[0] for fault in faults if "from the deep n-well" in fault] == [
        "bias: n-well on RA 0.00", "linear_transconductor: n-well on INP 0.00", "linear_transconductor: n-well on INN 0.00"]


def test_outside_well_moved_into_the_cell_fails(cells):
    well = cells["bias"].outside[0]
    target = cells["bias"].ring("bias pmos").center()
    inside = fp.Well(well.net, well.box.moved(target - well.box.center()))
    faults = fp.isolation_faults(fp.floorplan({**cells, "bias": replace(cells["bias"], outside=[inside])}))
    assert faults and all(fault.startswith("bias: ") and "inside the deep n-well" in fault for fault in faults)


def test_missing_gds_fails(folder, tmp_path):
    for path in folder.glob("*.gds"):
        if path.stem != "square_dac":
            shutil.copy(path, tmp_path)
    with pytest.raises(FileNotFoundError, match="square_dac.gds is missing"):
        fp.read_cells(tmp_path)


def test_cell_not_in_the_block_fails(cells):
    with pytest.raises(ValueError, match="output_buffer, which the block does not have"):
        fp.floorplan(cells, (*fp.PLAN, fp.Placement("output_buffer", 500.0, 0.0)))


def test_cell_placed_twice_fails(cells):
    with pytest.raises(ValueError, match=r"placed twice \['bias'\]"):
        fp.floorplan(cells, (*fp.PLAN, fp.PLAN[0]))


def test_area_is_width_times_height(plan):
    outline = plan.outline
    assert plan.area_um2() == pytest.approx(outline.width() / 1000 * outline.height() / 1000, rel=1e-12)
    for placed in plan.placed.values():
        assert outline.contains(placed.box.p1) and outline.contains(placed.box.p2)
    assert plan.area_um2() <= fp.area_limit()


def test_every_port_has_a_side_on_the_outline(plan):
    named = set()
    for port in fp.PORTS:
        bus = port.name.split("[")[0]
        named |= {name for name in PORTS if name.split("[")[0] == bus}
    assert named == set(PORTS)
    for name, (side, point) in plan.ports.items():
        assert plan.outline.contains(point)
        assert (point.x if side in ("left", "right") else point.y) == getattr(plan.outline, side)


def test_picture_is_written(plan, cells, tmp_path):
    path = fp.draw_picture(plan, cells, tmp_path / "floorplan.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 150_000


# p-tap rings inside the deep n-well
def test_core_rings_are_on_the_isolated_well(cells):
    assert fp.ring_faults(cells) == []


def test_core_ring_on_another_ground_fails(folder):
    from selmora.cell import RingLabel

    cells = fp.read_cells(folder)
    label = RingLabel("ptap", "VSS", "stray group", kdb.Box(0, 0, 100, 100))
    cells["bias"].top.shapes(cells["bias"].layout.layer(236, 0)).insert(kdb.Text(label.text, kdb.Trans(0, 0)))

    assert fp.ring_faults(cells) == ["bias: p-tap ring on VSS around stray group, inside the deep n-well on VSSA"]


# the core_area row
def test_area_limit_is_the_rows():
    assert fp.area_limit() == 250000


@pytest.mark.parametrize("text, error", [
    ('[[spec]]\nname = "quiescent_current"\nmax = 12\n', "no core_area row"),
    ('[[spec]\nname = "core_area"\n', "cannot read the limits in .*Expected"),
])
def test_limits_without_the_row_or_garbled_fail(tmp_path, text, error):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=error):
        fp.area_limit(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="none.toml"):
        fp.area_limit(tmp_path / "none.toml")


CASES = Path(__file__).parent / "cases"


def test_area_limit_is_read_from_the_core_area_row():
    # the file's quiescent_current row comes first, with max 12
    assert fp.area_limit(CASES / "floorplan_limits_good.toml") == 180000.5


@pytest.mark.parametrize("case", ["no_max", "text_max", "true_max", "inf_max", "zero_max"])
def test_core_area_row_without_a_usable_max_fails(case):
    with pytest.raises(ValueError, match="the core_area row has no positive finite max"):
        fp.area_limit(CASES / f"floorplan_limits_{case}.toml")


@pytest.mark.parametrize("margin, status", [(0.0, 0), (-0.5, 1)])
def test_area_just_past_the_limit_fails(folder, plan, monkeypatch, margin, status):
    monkeypatch.setattr(fp, "area_limit", lambda: plan.area_um2() + margin)

    assert fp.main(["--cells", str(folder)]) == status
