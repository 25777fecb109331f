import klayout.db as kdb
import pytest

from selmora import Cell, mos, pair, ptap_ring

generators = pytest.mark.parametrize("generate", [lambda: mos(dummies=1), pair], ids=["mos", "pair"])


def tap_ring(cell):
    tap = cell.region("tap")
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    return ring


@generators
def test_tap_is_one_closed_ring(written, generate):
    tap_ring(written(generate()))


@generators
def test_licons_run_along_every_side(written, generate):
    cell = written(generate())
    tap = cell.region("tap")
    outer = tap_ring(cell).bbox()
    inner = (kdb.Region(outer) - tap).bbox()
    centres = [polygon.bbox().center() for polygon in cell.region("licon").inside(tap).each()]

    # positions along each side, from corner to corner
    sides = {
        "bottom": [point.x for point in centres if point.y < inner.bottom],
        "top": [point.x for point in centres if point.y > inner.top],
        "left": [point.y for point in centres if point.x < inner.left],
        "right": [point.y for point in centres if point.x > inner.right],
    }
    for side, positions in sides.items():
        start, end = (outer.left, outer.right) if side in ("bottom", "top") else (outer.bottom, outer.top)
        stops = [start, *sorted(positions), end]
        gap = max(later - earlier for earlier, later in zip(stops, stops[1:]))
        assert gap < 1000, f"{side} side has a {gap} nm gap between licons"


@generators
def test_ring_labels(written, generate):
    cell = written(generate())
    assert [text for text, _ in cell.texts("ring_label")] == [f"ring ptap VSS {cell.drawn.name}"]

    ring = tap_ring(cell)
    labels = [point for text, point in cell.texts("met1_label") if text == "VSS"]
    assert len(labels) == 1
    assert cell.covers("met1", labels[0])
    assert ring.inside(labels[0])


# bad rings
def test_ring_on_empty_cell():
    with pytest.raises(ValueError, match="empty"):
        ptap_ring(Cell("empty"))


def test_ring_without_net():
    cell = Cell("lonely")
    cell.box("diff", 0, 0, 1000, 1000)
    with pytest.raises(ValueError, match="net"):
        ptap_ring(cell, net="")
