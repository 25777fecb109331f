"""Builds every primitive cell, and the laser-driver block's netlists, into build/cells."""

import argparse
from pathlib import Path

from .dac import binary_array
from .isolation import isolated_pair
from .mirror import mirror
from .mos import mos
from .pair import pair

# cells signed off in signoff/primitives.toml
CELLS = {
    "nfet_w0p42_l0p5_nf1": lambda: mos("n", width=0.42, length=0.5, fingers=1, name="nfet_w0p42_l0p5_nf1"),
    "nfet_w2_l0p5_nf4": lambda: mos("n", width=2.0, length=0.5, fingers=4, dummies=1, name="nfet_w2_l0p5_nf4"),
    "pfet_w0p42_l0p5_nf1": lambda: mos("p", width=0.42, length=0.5, fingers=1, name="pfet_w0p42_l0p5_nf1"),
    "pfet_w2_l0p5_nf4": lambda: mos("p", width=2.0, length=0.5, fingers=4, dummies=1, name="pfet_w2_l0p5_nf4"),
    "pair_abba": lambda: pair("n", width=6.0, length=3.0, pattern="ABBA", fingers_per_unit=4, name="pair_abba"),
    "pair_abba_baab": lambda: pair("n", width=6.0, length=3.0, pattern="ABBA", fingers_per_unit=2, rows=2, name="pair_abba_baab"),
    "dnw_pair": lambda: isolated_pair("dnw_pair"),
    "binary_array_6b": lambda: binary_array(bits=6, width=2.0, length=2.0, rows=4, name="binary_array_6b"),
    "mirror_n20": lambda: mirror("n", ratio=20, width=12.0, length=1.0, name="mirror_n20"),
    "mirror_p1": lambda: mirror("p", ratio=1, width=12.0, length=1.0, name="mirror_p1"),
}


def block_netlists(folder):
    """The block and each of its cells as a netlist that stands alone, NAME.spice, and each
    cell's layout beside it, NAME.gds, drawn from the same device list."""
    from .laser_driver import cells, layouts

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, cell in cells().items():
        path = folder / f"{name}.spice"
        path.write_text(cell.spice())
        written.append(path)
    for name, cell in layouts().items():
        path = folder / f"{name}.gds"
        cell.layout.write(str(path))
        written.append(path)
    return written


def build(folder, names=None):
    from .laser_driver import block

    known = list(CELLS) + ["laser_driver"]
    unknown = [name for name in names or [] if name not in known]
    if unknown:
        raise SystemExit(f"unknown cell {', '.join(unknown)}; the cells are {', '.join(known)}")
    written = []
    for name in names or CELLS:
        if name in CELLS:
            written += CELLS[name]().write(folder)
    if not names or "laser_driver" in names:
        written += block_netlists(folder)
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/cells")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    for path in build(Path(arguments.out), arguments.cells):
        print(path)


if __name__ == "__main__":
    main()
