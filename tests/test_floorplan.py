import shutil
from dataclasses import replace

import pytest

from selmora import floorplan as fp
from selmora.laser_driver import layouts
from selmora.laser_driver.block import PORTS


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    for name, cell in layouts().items():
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
    core = fp.floorplan(cells, moved("cube_path", dx=channel - fp.CHANNEL / 1000 + 0.01))
    assert [pair[:2] for pair in fp.crowded(core)] == [("cube_path", "cube_dac")]

    isolation = fp.gap(plan.placed[fp.SUMMER].box, plan.deep_nwell) / 1000
    summer = fp.floorplan(cells, moved(fp.SUMMER, dx=fp.ISOLATION_GAP / 1000 - isolation - 0.01))
    assert [pair[:2] for pair in fp.crowded(summer)] == [(fp.SUMMER, "deep n-well")]


def test_deep_nwell_holds_the_core_and_not_the_summer(plan, cells):
    for name in fp.CORE:
        box = plan.placed[name].box.enlarged(fp.DNW_MARGIN, fp.DNW_MARGIN)
        assert plan.deep_nwell.contains(box.p1) and plan.deep_nwell.contains(box.p2)
    summer = plan.placed[fp.SUMMER].box
    assert not summer.overlaps(plan.band[1])
    assert fp.gap(summer, plan.deep_nwell) >= fp.DNW_TO_DNW
    clearances = fp.well_clearances(plan, cells)
    assert clearances["nwell"] >= fp.NWELL_TO_DNW / 1000
    assert clearances["dnwell"] >= fp.DNW_TO_DNW / 1000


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
