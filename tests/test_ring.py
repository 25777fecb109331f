import klayout.db as kdb
import pytest

from selmora import Cell, mos, pair, ptap_ring
from selmora.mirror import mirror
from selmora.ring import nwell_ring
from selmora.rules import nm, rule_nm

PTAP = {"mos": lambda: mos(dummies=1), "pair": pair, "pair_2row": lambda: pair(rows=2)}
NTAP = {"pfet": lambda: mos("p", dummies=1), "mirror_p": lambda: mirror("p")}

every_ring = pytest.mark.parametrize("generate", [*PTAP.values(), *NTAP.values()], ids=[*PTAP, *NTAP])
wells = pytest.mark.parametrize("generate", NTAP.values(), ids=NTAP)

# hvdifftap.18 (n+ diffusion to HV n-well) from the kit's rule table, kept apart from
# rules.py so that a wrong value there still fails here.
N_DIFFUSION_TO_WELL = nm(0.43)


def tap_ring(cell):
    tap = cell.region("tap")
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    return ring


@every_ring
def test_tap_is_one_closed_ring(written, generate):
    tap_ring(written(generate()))


@every_ring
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


@pytest.mark.parametrize("generate, kind, net", [
    *((generate, "ptap", "VSS") for generate in PTAP.values()),
    *((generate, "ntap", "VDD") for generate in NTAP.values()),
], ids=[*PTAP, *NTAP])
def test_ring_labels(written, generate, kind, net):
    cell = written(generate())
    assert [text for text, _ in cell.texts("ring_label")] == [f"ring {kind} {net} {cell.drawn.name}"]

    ring = tap_ring(cell)
    labels = [point for text, point in cell.texts("met1_label") if text == net]
    assert len(labels) == 1
    assert cell.covers("met1", labels[0])
    assert ring.inside(labels[0])


# n-well rings
@wells
def test_ntap_under_nsdm(written, generate):
    cell = written(generate())
    assert (cell.region("tap") - cell.region("nsdm")).is_empty()


@wells
def test_nwell_encloses_tap_and_diffusion(written, generate):
    cell = written(generate())
    well = cell.region("nwell")

    assert (cell.region("tap").sized(rule_nm("hvdifftap.19")) - well).is_empty()
    assert (cell.region("diff").sized(rule_nm("hvdifftap.17")) - well).is_empty()
    assert (well - cell.region("hvi")).is_empty()


def open_ring(*layers):
    cell = Cell("open")
    cell.box("diff", 0, 0, 2000, 1000)
    for layer, margin in layers:
        cell.box(layer, -margin, -margin, 2000 + margin, 1000 + margin)
    nwell_ring(cell, filled=False)
    return cell


def test_open_nwell_is_a_ring():
    cell = open_ring()
    well = cell.region("nwell")

    assert well.count() == 1
    assert next(well.each()).holes() == 1
    assert (well & cell.region("diff")).is_empty()
    assert (cell.region("tap").sized(rule_nm("hvdifftap.19")) - well).is_empty()


# An open ring is meant for a deep n-well, whose inside holds n+ diffusion, but its
# well comes to within 0.07 um of the guarded shapes.
def test_open_nwell_clears_n_diffusion():
    cell = open_ring(("nsdm", rule_nm("nsd.5a")), ("hvntm", rule_nm("hvntm.3")))
    diffusion = cell.region("diff").sized(N_DIFFUSION_TO_WELL)
    assert (diffusion & cell.region("nwell")).is_empty()


# bad rings
def test_ring_on_empty_cell():
    with pytest.raises(ValueError, match="empty"):
        ptap_ring(Cell("empty"))


def test_ring_without_net():
    cell = Cell("lonely")
    cell.box("diff", 0, 0, 1000, 1000)
    with pytest.raises(ValueError, match="net"):
        ptap_ring(cell, net="")
