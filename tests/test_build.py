import subprocess
import sys
from pathlib import Path

import pytest

from selmora.build import CELLS, build
from selmora.rules import LAYERS

LABEL_LAYERS = [name for name in LAYERS if name.endswith("_label")]


# ports
@pytest.mark.parametrize("name", CELLS)
def test_every_port_labelled_on_its_metal(written, name):
    cell = written(CELLS[name]())
    labels = {}
    for layer in LABEL_LAYERS:
        for text, point in cell.texts(layer):
            labels.setdefault(text, []).append((layer.removesuffix("_label"), point))

    assert cell.ports == cell.drawn.ports
    for port in cell.drawn.ports:
        assert port in labels, f"port {port} has no label"
        for metal, point in labels[port]:
            assert cell.covers(metal, point), f"label {port} is off its {metal}"


# build
def test_build_writes_every_cell(tmp_path):
    from selmora.laser_driver import cells, layouts

    written = build(tmp_path)
    expected = {tmp_path / f"{name}{suffix}" for name in CELLS for suffix in (".gds", ".spice")}
    expected |= {tmp_path / f"{name}.spice" for name in cells()}
    expected |= {tmp_path / f"{name}.gds" for name in layouts()}
    assert set(written) == expected
    assert all(path.stat().st_size > 0 for path in expected)


@pytest.mark.parametrize("names", [["nocell"], ["pair_abba", "nocell"]])
def test_unknown_cell_fails(tmp_path, names):
    with pytest.raises(SystemExit, match="nocell"):
        build(tmp_path, names)
    assert not list(tmp_path.iterdir())


def test_command_line(tmp_path):
    name = next(iter(CELLS))
    subprocess.run(
        [sys.executable, "-m", "selmora.build", "--out", str(tmp_path), name],
        check=True, capture_output=True, cwd=Path(__file__).parents[1],
    )
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"{name}.gds", f"{name}.spice"]
