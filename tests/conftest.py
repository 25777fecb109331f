import klayout.db as kdb
import pytest

from selmora.rules import LAYERS, RING_LABEL_LAYER


class Written:
    """A cell after Cell.write, read back from its GDS and SPICE files."""

    def __init__(self, cell, folder):
        self.drawn = cell
        gds, spice = cell.write(folder)
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(cell.name)
        self.netlist = spice.read_text()
        self.ports, self.devices = read_spice(self.netlist)

    def layer(self, name):
        number, datatype = RING_LABEL_LAYER if name == "ring_label" else LAYERS[name]
        return self.layout.layer(number, datatype)

    def region(self, name):
        return kdb.Region(self.top.begin_shapes_rec(self.layer(name))).merged()

    def texts(self, name):
        """Texts in the top cell only, as (string, point) pairs."""
        shapes = self.top.shapes(self.layer(name)).each(kdb.Shapes.STexts)
        return [(shape.text.string, kdb.Point(shape.text.x, shape.text.y)) for shape in shapes]

    def gate_boxes(self):
        """Gates as drawn, poly over diff, each a box."""
        gates = self.region("poly") & self.region("diff")
        assert all(polygon.is_box() for polygon in gates.each())
        return {polygon.bbox() for polygon in gates.each()}

    def covers(self, name, point):
        return any(polygon.inside(point) for polygon in self.region(name).each())

    def recorded_gates(self):
        """Gates per device as the generator recorded them, each a set of boxes."""
        return {device.name: set(device.gate_boxes) for device in self.drawn.devices}

    def centroid(self, device):
        """Area-weighted centre of a device's recorded gates, in dbu."""
        boxes = self.recorded_gates()[device]
        area = sum(box.area() for box in boxes)
        x = sum((box.left + box.right) / 2 * box.area() for box in boxes) / area
        y = sum((box.bottom + box.top) / 2 * box.area() for box in boxes) / area
        return x, y


def read_spice(text):
    """Returns the .subckt port list and, per X line, its nodes, model and parameters."""
    ports, devices, cards = None, {}, []
    for line in text.splitlines():
        if line.startswith("+"):
            if not cards:
                raise ValueError("a continuation line with no card before it")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    for line in cards:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("X"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=") for word in words if "=" in word)
            devices[words[0][1:]] = {"nodes": nodes[:-1], "model": nodes[-1], **parameters}
    return ports, devices


@pytest.fixture
def written(tmp_path):
    return lambda cell: Written(cell, tmp_path)
