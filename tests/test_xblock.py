import os
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from selmora import xblock
from selmora.floorplan import Drawn, Placement
from selmora.laser_driver import cells
from selmora.rules import LAYERS
from selmora.xblock import Metal, Pin, XblockError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = CASES / "xblock_schematic.spice"
VIEWS = CASES / "xblock_views"
# the made-up tech's nominal met3 rows, in aF/um2 and aF/um
MADE_UP = Metal("met3", area=10.0, fringe=40.0, well_area=20.0, well_fringe=30.0)


def block():
    return xblock.read_block(SCHEMATIC)


def views(names, folder=VIEWS):
    schematic = block()
    return {name: xblock.read_view(folder, name, schematic.cells[name]) for name in names}


def body(text, name):
    return xblock.parse_subckts(text, "composed")[name].lines


# netlist

def test_real_block_wires_every_net_between_cells_and_no_supply():
    top = xblock.parse_block(cells()["laser_driver"].spice(), "selmora.laser_driver")
    nets = xblock.shared_nets(top)
    assert set(nets) == {"X", "VCASC", "VCI", "VBN", "VBP", "VBPC", "VCM", "Y2", "YR2", "Y3", "YR3", "INP", "INN"}
    assert {pin.instance for pin in nets["X"]} == {"XLIN", "XSUMMER", "XDAC2", "XDAC3"}
    assert [pin.port for pin in nets["Y2"]] == ["Y", "Y"]


def test_each_cell_once_and_top_unchanged():
    schematic = block()
    points = {"IN": [(Pin("XA", "alpha", "A"), (0.0, 0.0)), (Pin("XB", "beta", "A"), (30.0, 40.0))]}
    wires = xblock.wiring(points, (-10, -10, 100, 100), MADE_UP)
    text = xblock.compose(schematic, views(["alpha", "beta", "gamma"]), wires, "test")

    assert [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")] == \
        ["alpha", "beta", "gamma", "laser_driver"]
    top = body(text, "laser_driver")
    assert [line for line in top if not line.startswith(("Cwire_", "* wiring"))] == schematic.top.lines
    # 70 um over the deep n-well at 20 * 0.33 + 2 * 30 aF/um
    assert "Cwire_IN_VSSA IN VSSA 4.662e-15" in top
    assert "XMA1" not in text and "C0 A VSSA 1.5e-15" in body(text, "alpha")


def test_no_wiring_leaves_the_top_as_written():
    schematic = block()
    text = xblock.compose(schematic, views(["beta"]), [], "test")
    assert body(text, "laser_driver") == schematic.top.lines
    assert not any(line.startswith("C") for line in body(text, "laser_driver"))


def test_one_cell_on_the_schematic_the_rest_from_views():
    schematic = block()
    taken = xblock.chosen("alpha,gamma", list(schematic.cells))
    text = xblock.compose(schematic, views(taken), [], "test")
    assert taken == ["alpha", "gamma"]
    assert body(text, "beta") == schematic.cells["beta"].lines
    assert body(text, "alpha")[1].startswith("X0 A B") and body(text, "gamma")[1].startswith("X0 B C")
    assert xblock.chosen("none", ["alpha", "beta"]) == []
    assert xblock.chosen("all", ["alpha", "beta"]) == ["alpha", "beta"]


def test_wiring_on_every_net_between_cells_and_none_on_supplies():
    schematic = block()
    nets = xblock.shared_nets(schematic)
    assert set(nets) == {"IN", "NB"}
    assert [pin.port for pin in nets["NB"]] == ["B", "B", "B"]

    # IN inside the well, NB across its right edge at x = 100
    spots = {("XA", "A"): (10.0, 10.0), ("XB", "A"): (40.0, 50.0),
             ("XA", "B"): (20.0, 0.0), ("XB", "B"): (60.0, 0.0), ("XG", "B"): (130.0, 20.0)}
    points = {net: [(pin, spots[pin.instance, pin.port]) for pin in pins] for net, pins in nets.items()}
    wires = xblock.wiring(points, (0.0, -5.0, 100.0, 200.0), MADE_UP)
    lines = xblock.capacitor_lines(wires)
    assert [line.split()[1:3] for line in lines] == [["IN", "VSSA"], ["NB", "VSSA"], ["NB", "VSS"]]
    # NB runs 100 um over the deep n-well at 66.6 aF/um and 30 um outside at 10 * 0.33 + 2 * 40 aF/um
    assert [float(line.split()[3]) for line in lines] == pytest.approx([70 * 66.6e-18, 100 * 66.6e-18, 30 * 83.3e-18])


@pytest.mark.parametrize("name, error", [
    ("xblock_no_ends.spice", ".subckt inside .subckt alpha"),
    ("xblock_stray.spice", "'RSTRAY IN VSSA 1k' stands outside every .subckt"),
    ("xblock_top_first.spice", "the last subckt is alpha, not laser_driver"),
    ("xblock_short_instance.spice", "XA joins 3 nets to alpha, which has 4 ports"),
    ("xblock_ends_mismatch.spice", ".ends beta closes .subckt alpha"),
    ("xblock_end_inside.spice", ".end inside .subckt alpha"),
])
def test_garbled_netlist_fails(name, error):
    with pytest.raises(XblockError, match=error.replace(".", r"\.")):
        xblock.read_block(CASES / name)


def test_missing_or_mismatched_view_fails(tmp_path):
    with pytest.raises(XblockError, match=re.escape(f"{tmp_path}/alpha.spice is missing")):
        views(["alpha"], tmp_path)
    with pytest.raises(XblockError, match="ports of alpha are VDD VSSA B A, the schematic's VDD VSSA A B"):
        views(["alpha"], CASES / "xblock_views_bad")
    with pytest.raises(XblockError, match="holds .subckt helper besides beta"):
        views(["beta"], CASES / "xblock_views_bad")
    with pytest.raises(XblockError, match="--cells 'alpha,delta'"):
        xblock.chosen("alpha,delta", ["alpha", "beta"])


# lengths

@pytest.mark.parametrize("points, length", [
    ([(0.0, 0.0), (3.0, 4.0)], 7.0),
    ([(3.0, 4.0), (0.0, 0.0)], 7.0),
    ([(0.0, 10.0), (5.0, 0.0), (2.0, 3.0)], 15.0),
    ([(2.0, 3.0), (5.0, 0.0), (0.0, 10.0)], 15.0),
    ([(7.5, 2.5), (7.5, 2.5), (7.5, 2.5)], 0.0),
])
def test_half_perimeter(points, length):
    assert xblock.half_perimeter(points) == pytest.approx(length)


def test_run_inside_the_well():
    well = (0.0, 0.0, 100.0, 50.0)
    assert xblock.inside_length([(10.0, 10.0), (40.0, 30.0)], well) == pytest.approx(50.0)
    assert xblock.inside_length([(90.0, 10.0), (130.0, 30.0)], well) == pytest.approx(30.0)
    assert xblock.inside_length([(110.0, 10.0), (130.0, 30.0)], well) == 0.0
    with pytest.raises(XblockError, match="no pins"):
        xblock.half_perimeter([])


def little_cell(name, pin):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(*LAYERS["met1"])).insert(kdb.Box(-1000, -2000, 9000, 8000))
    x, y = pin
    top.shapes(layout.layer(*LAYERS["met2_pin"])).insert(kdb.Box(x - 200, y - 200, x + 200, y + 200))
    top.shapes(layout.layer(*LAYERS["met2_label"])).insert(kdb.Text("A", x, y))
    return Drawn(name, layout, top)


def test_pins_move_with_the_placement():
    drawn = {"alpha": little_cell("alpha", (2000, 6000)), "beta": little_cell("beta", (0, 6000))}
    nets = {"A": [Pin("XA", "alpha", "A"), Pin("XB", "beta", "A")]}
    plan = (Placement("alpha", 10.0, 20.0), Placement("beta", 50.0, 20.0, "MX"))
    points = [point for _, point in xblock.pin_points(nets, drawn, plan)["A"]]
    assert points == [pytest.approx((13.0, 28.0)), pytest.approx((51.0, 22.0))]


def test_cell_missing_from_the_plan_or_its_pin_fails():
    drawn = {"alpha": little_cell("alpha", (2000, 6000)), "beta": little_cell("beta", (0, 0))}
    nets = {"A": [Pin("XA", "alpha", "A"), Pin("XB", "beta", "A")]}
    with pytest.raises(XblockError, match=r"beta \(XB\) is not in the floorplan's plan, which places alpha"):
        xblock.pin_points(nets, drawn, (Placement("alpha", 10.0, 20.0),))
    with pytest.raises(XblockError, match="cell alpha has no pin B"):
        xblock.pin_points({"B": [Pin("XA", "alpha", "B")]}, drawn, (Placement("alpha", 10.0, 20.0),))


# capacitance per um

def test_met3_per_um_from_the_kit_against_a_hand_value():
    metal = xblock.read_metal(xblock.tech_path(os.environ.get("PDK_ROOT")))
    # sky130A.tech, nominal met3: 12.37 aF/um2 area and 40.99 aF/um fringe on each edge, 0.33 um strap
    assert metal.per_um(0.33, False) == pytest.approx(12.37 * 0.33 + 2 * 40.99, abs=1e-9)
    assert metal.per_um(0.33, True) == pytest.approx(86.0621, abs=1e-9)
    assert xblock.WIDTH == pytest.approx(0.33)


@pytest.mark.parametrize("name", ["xblock_tech_nominal_first.tech", "xblock_tech_nominal_last.tech"])
def test_nominal_variant_is_read_in_either_order(name):
    metal = xblock.read_metal(CASES / name)
    assert metal == MADE_UP
    assert metal.per_um(0.5, True) == pytest.approx(70.0)
    assert metal.per_um(0.5, False) == pytest.approx(85.0)


@pytest.mark.parametrize("name, error", [
    ("xblock_tech_no_units.tech", "does not say 'units microns'"),
    ("xblock_tech_no_fringe.tech", "no nominal defaultperimeter allm3 metal3"),
    ("xblock_tech_garbled.tech", "'ten' is not a capacitance"),
    ("xblock_tech_missing.tech", "xblock_tech_missing.tech is missing"),
])
def test_bad_tech_file_fails(name, error):
    with pytest.raises(XblockError, match=error):
        xblock.read_metal(CASES / name)


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(XblockError, match="PDK_ROOT is not set"):
        xblock.tech_path()


# configuration and figures

def test_scratch_config_runs_the_benches_on_the_netlist():
    source = ROOT / "signoff" / "laser_driver.toml"
    original = tomllib.loads(source.read_text())
    copy = tomllib.loads(xblock.scratch_config(source, Path("build/xblock/laser_driver.spice")))

    assert "library" in original and "fault" in original
    assert "library" not in copy and "fault" not in copy
    assert copy["cell"] == [{"name": "laser_driver", "layout": "", "schematic": "build/xblock/laser_driver.spice"}]
    assert copy["spec"] == original["spec"] and copy["include"] == original["include"]
    minutes = {bench["name"]: bench.get("minutes") for bench in copy["bench"]}
    assert minutes["twotone"] == 180 and minutes["bracket"] == 180
    others = [bench for bench in copy["bench"] if bench["name"] not in ("twotone", "bracket")]
    assert others == [bench for bench in original["bench"] if bench["name"] not in ("twotone", "bracket")]


def test_scratch_config_without_a_long_bench_fails():
    with pytest.raises(XblockError, match="has no \\[\\[bench\\]\\] named bracket"):
        xblock.scratch_config(CASES / "xblock_config_no_bracket.toml", Path("build/xblock/laser_driver.spice"))


def run_folder(tmp_path):
    # signoff's run folder, with the logs kept as .txt because git ignores *.log
    for corner in ("tt", "ss_hot", "ff_cold"):
        folder = tmp_path / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text((CASES / f"xblock_log_{corner}.txt").read_text())
    return tmp_path


def test_figures_per_corner(tmp_path):
    found = xblock.figures(run_folder(tmp_path), "ac", ["tt"])
    assert found == {"tt": {"bw_mhz": 512.25, "gain_ms": 40.1, "peaking_db": 0.83}}


@pytest.mark.parametrize("corner, error", [
    ("ss_hot", "gain_ms is not a number: 'fast'"),
    ("ff_cold", "holds no figures"),
    ("ss_cold", "ss_cold/command.log is missing"),
])
def test_corner_without_figures_fails(tmp_path, corner, error):
    with pytest.raises(XblockError, match=error):
        xblock.figures(run_folder(tmp_path), "ac", ["tt", corner])
