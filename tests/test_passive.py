"""Passive elements; run as a script to write the sign-off test cells to build/scratch/passive."""

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from selmora.cell import Cell
from selmora.mos import TRACK, Track
from selmora.passive import TERMINAL, draw_capacitor, draw_resistor, segment_lengths
from selmora.ring import ptap_ring
from selmora.rules import DBU
from selmora.schematic import Schematic

# the sizing's passives, and the least of each
RESISTORS = [
    ("xhigh", 0.35, 50), ("xhigh", 1.0, 13.5), ("high", 1.0, 36), ("high", 1.0, 78), ("high", 1.0, 60),
    ("high", 10, 0.5), ("high", 1.25, 1.0), ("high", 0.35, 0.5),
]
CAPACITORS = [(20, 20, 4), (19, 19, 1), (20, 20, 2), (16, 16, 1), (2, 2, 3)]


def _tag(value):
    return f"{value:g}".replace(".", "p")


def _pin_tracks(cell, passive):
    for (net, _), track in passive.tracks.items():
        start, end = track.extent()
        x = (start + end) // 2
        x -= x % 5
        cell.pin(net, "met2", kdb.Box(x - 80, track.y - 80, x + 80, track.y + 80))


def resistor_cell(kind, width, length):
    name = f"res_{kind}_{_tag(width)}_l{_tag(length)}"
    cell = Cell(name)
    passive = draw_resistor(cell, kind, width, length, "A", "B")
    _pin_tracks(cell, passive)
    ptap_ring(cell, "VSSA", name)
    schematic = Schematic(name, ["A", "B", "VSSA"])
    schematic.resistor("R1", kind, "A", "B", "VSSA", width, length)
    return cell, schematic, passive


def capacitor_cell(width, length, count):
    name = f"cap_{_tag(width)}_{_tag(length)}_m{count}"
    cell = Cell(name)
    passive = draw_capacitor(cell, width, length, count, "TOP", "BOT")
    _pin_tracks(cell, passive)
    schematic = Schematic(name, ["TOP", "BOT"])
    schematic.capacitor("C1", "TOP", "BOT", width, length, count)
    return cell, schematic, passive


def build(folder):
    """Writes NAME.gds and NAME.spice of every test cell; returns the names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = []
    cells = [resistor_cell(*size) for size in RESISTORS] + [capacitor_cell(*size) for size in CAPACITORS]
    for cell, schematic, _ in cells:
        cell.layout.write(str(folder / f"{cell.name}.gds"))
        (folder / f"{cell.name}.spice").write_text(schematic.spice())
        names.append(cell.name)
    return names


def plain_track(cell, passive, track):
    """Whether met2 across the core at the track's centre line is exactly the track."""
    line = kdb.Region(kdb.Box(passive.core.left, track.y - 1, passive.core.right, track.y + 1))
    start, end = track.extent()
    return (cell.region("met2") & line).bbox() == kdb.Box(start, track.y - 1, end, track.y + 1)


# size limits
@pytest.mark.parametrize("arguments, message", [
    ({"width": 0.345}, "width of 0.345 um is under"),
    ({"length": 0.495}, "length of 0.495 um is under"),
    ({"width": 1.0001}, r"x\.1b"),
    ({"kind": "medium"}, "not one of"),
])
def test_resistor_size_fails(arguments, message):
    size = {"kind": "high", "width": 1.0, "length": 10.0} | arguments
    with pytest.raises(ValueError, match=message):
        draw_resistor(Cell("r"), size["kind"], size["width"], size["length"], "A", "B")


@pytest.mark.parametrize("arguments, message", [
    ({"width": 1.995}, "width of 1.995 um is under"),
    ({"length": 1.995}, "length of 1.995 um is under"),
    ({"length": 5.0025}, r"x\.1b"),
    ({"count": 0}, "whole number"),
])
def test_capacitor_size_fails(arguments, message):
    size = {"width": 5.0, "length": 5.0, "count": 1} | arguments
    with pytest.raises(ValueError, match=message):
        draw_capacitor(Cell("c"), size["width"], size["length"], size["count"], "T", "B")


def test_shorted_terminals_fail():
    with pytest.raises(ValueError, match="different nets"):
        draw_resistor(Cell("r"), "high", 1.0, 10.0, "A", "A")


# resistor
def test_segments_add_up():
    assert segment_lengths(36) == [36000]
    assert segment_lengths(50) == [16670, 16665, 16665]
    assert sum(segment_lengths(78)) == 78000 and len(segment_lengths(78)) == 3
    assert len(segment_lengths(121)) == 5


@pytest.mark.parametrize("kind, marker", [("high", "rpm"), ("xhigh", "urpm")])
def test_resistor_layers(kind, marker):
    cell = Cell("r")
    passive = draw_resistor(cell, kind, 1.0, 20.0, "A", "B")
    other = "urpm" if marker == "rpm" else "rpm"

    assert cell.region(other).is_empty()
    body = cell.region("polyres")
    assert body.count() == 1 and body.bbox().width() == 1000 and body.bbox().height() == 20000
    poly = cell.region("poly").bbox()
    assert poly.height() == 20000 + 2 * TERMINAL
    for layer in ("psdm", "npc", marker):
        assert cell.region(layer).bbox().contains(poly.p1) and cell.region(layer).bbox().contains(poly.p2)
    assert cell.region(marker).bbox().width() >= 1270
    slots = [polygon.bbox() for polygon in cell.region("licon").each()]
    assert {(slot.width(), slot.height()) for slot in slots} == {(190, 2000)}
    assert (cell.region("licon") - cell.region("li")).is_empty()
    assert passive.element.model == f"sky130_fd_pr__res_{kind}_po"
    assert passive.core == cell.bbox()


def test_resistor_tracks():
    cell = Cell("r")
    passive = draw_resistor(cell, "high", 1.0, 60.0, "A", "B", x0=1000, y0=2000)

    assert set(passive.tracks) == {("A", "top"), ("B", "bottom")}
    top, bottom = passive.tracks[("A", "top")], passive.tracks[("B", "bottom")]
    assert all(isinstance(track, Track) for track in (top, bottom))
    assert (passive.core.left, passive.core.bottom) == (1000, 2000)
    assert top.y + TRACK // 2 == passive.core.top and bottom.y - TRACK // 2 == passive.core.bottom
    body = cell.region("polyres").bbox()
    assert bottom.y < body.bottom and top.y > body.top
    assert cell.region("met2").count() == 2
    for track in (top, bottom):
        assert plain_track(cell, passive, track)
    assert (passive.element.length, passive.element.count, len(passive.element.bodies)) == (60.0, 1, 3)


# capacitor
def test_capacitor_layers_and_tracks():
    cell = Cell("c")
    passive = draw_capacitor(cell, 16, 12, 2, "T", "B")

    capm = [polygon.bbox() for polygon in cell.region("capm").each()]
    assert sorted((box.width(), box.height()) for box in capm) == [(16000, 12000)] * 2
    assert cell.region("capm").area() * DBU * DBU == pytest.approx(2 * 16 * 12)
    plate = cell.region("met3").interacting(cell.region("capm"))
    assert plate.count() == 1
    island = cell.region("met3").not_interacting(cell.region("capm"))
    assert island.count() == 1 and island.separation_check(plate, 1200).is_empty()
    assert (cell.region("via3") - cell.region("met4")).is_empty()

    assert set(passive.tracks) == {("T", "top"), ("B", "bottom")}
    assert all(plain_track(cell, passive, track) for track in passive.tracks.values())
    assert passive.tracks[("T", "top")].y > island.bbox().top > plate.bbox().top
    assert passive.tracks[("B", "bottom")].y < plate.bbox().bottom
    assert passive.element.nets == ("T", "B") and passive.element.count == 2
    assert passive.core == cell.bbox()


def test_written_cells(tmp_path):
    names = build(tmp_path)
    assert len(names) == len(RESISTORS) + len(CAPACITORS)
    spice = (tmp_path / "res_xhigh_0p35_l50.spice").read_text()
    assert "XR1 A B VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=50" in spice
    assert "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4" in (tmp_path / "cap_20_20_m4.spice").read_text()


if __name__ == "__main__":
    for name in build(sys.argv[1] if len(sys.argv) > 1 else "build/scratch/passive"):
        print(name)
