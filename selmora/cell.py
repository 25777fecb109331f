"""A drawn cell: klayout.db geometry, its ports and the devices it holds."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import rules
from .rules import LAYERS


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float        # um, per finger
    length: float       # um
    fingers: int = 1
    gate_boxes: list = field(default_factory=list)  # one kdb.Box per finger, in dbu

@dataclass
class RingLabel:
    kind: str           # "ptap" or "ntap"
    net: str
    guards: str
    box: kdb.Box        # outer edge of the ring's tap

    @property
    def text(self):
        return f"ring {self.kind} {self.net} {self.guards}"


class Cell:
    def __init__(self, name):
        if not name or not name.replace("_", "").isalnum():
            raise ValueError(f"cell name {name!r} must be letters, digits and underscores")
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = rules.DBU
        self.top = self.layout.create_cell(name)
        self.ports = []           # port order for the netlist
        self.devices = []
        self.rings = []
        self._layer_index = {}

    def layer(self, name):
        if name not in self._layer_index:
            number, datatype = rules.RING_LABEL_LAYER if name == "ring_label" else LAYERS[name]
            self._layer_index[name] = self.layout.layer(number, datatype)
        return self._layer_index[name]

    def box(self, layer, left, bottom, right, top):
        """Draws a rectangle; coordinates in dbu."""
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box {left},{bottom},{right},{top}")
        shape = kdb.Box(left, bottom, right, top)
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    def square(self, layer, x, y, size):
        """A contact or via of `size` centred on (x, y)."""
        half = size // 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def region(self, layer):
        return kdb.Region(self.top.begin_shapes_rec(self.layer(layer))).merged()

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def pin(self, net, metal, box):
        """Labels a port on metal, in the top cell."""
        self.box(f"{metal}_pin", box.left, box.bottom, box.right, box.top)
        center = box.center()
        self.label(f"{metal}_label", net, center.x, center.y)
        if net not in self.ports:
            self.ports.append(net)

    def add_ring_label(self, ring):
        self.rings.append(ring)
        self.label("ring_label", ring.text, ring.box.left, ring.box.bottom)

    def bbox(self):
        return self.top.bbox()

    def area_um2(self):
        box = self.bbox()
        return box.width() * box.height() * rules.DBU * rules.DBU

    def write(self, folder):
        """Writes NAME.gds and NAME.spice side by side."""
        from .netlist import write_spice

        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / f"{self.name}.gds"
        self.layout.write(str(gds))
        spice = folder / f"{self.name}.spice"
        spice.write_text(write_spice(self))
        return gds, spice
