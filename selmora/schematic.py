"""Schematic cells: device lists with their nets, written as SPICE subcircuits."""

from dataclasses import dataclass, field

from . import rules
from .mos import DEVICES, check_size, whole_number
from .netlist import _number

RESISTORS = {
    "high": "sky130_fd_pr__res_high_po",
    "xhigh": "sky130_fd_pr__res_xhigh_po",
}
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
LEAST_RESISTOR_WIDTH = 0.35     # the narrowest of the kit's standard poly resistor widths
LEAST_RESISTOR_LENGTH = 0.5
LEAST_CAPACITOR_SIDE = 2.0


@dataclass
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int = 1

    @property
    def model(self):
        return DEVICES[self.kind]["model"]

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"L={_number(self.length)} W={_number(self.width)} m={self.fingers} mult={self.fingers}")


@dataclass
class Resistor:
    name: str
    kind: str
    first: str
    second: str
    body: str
    width: float
    length: float

    def line(self):
        return (f"X{self.name} {self.first} {self.second} {self.body} {RESISTORS[self.kind]} "
                f"w={_number(self.width)} l={_number(self.length)}")


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    width: float
    length: float
    count: int = 1

    def line(self):
        return (f"X{self.name} {self.top} {self.bottom} {CAPACITOR} w={_number(self.width)} l={_number(self.length)} "
                f"m={self.count}")


@dataclass
class Instance:
    name: str
    cell: "Schematic"
    nets: dict

    def line(self):
        return f"X{self.name} {' '.join(self.nets[port] for port in self.cell.ports)} {self.cell.name}"


@dataclass
class Schematic:
    """A cell known by its ports and its elements; drawn cells later take the same lists."""

    name: str
    ports: list
    elements: list = field(default_factory=list)

    def __post_init__(self):
        if not self.name or not self.name.replace("_", "").isalnum():
            raise ValueError(f"cell name {self.name!r} must be letters, digits and underscores")
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"cell {self.name} names a port twice")
        self._names = set()

    def _add(self, element):
        if element.name in self._names:
            raise ValueError(f"cell {self.name} already has an element {element.name}")
        self._names.add(element.name)
        self.elements.append(element)
        return element

    def mos(self, name, kind, drain, gate, source, body, width, length, fingers=1):
        check_size(kind, width, length)
        whole_number(f"fingers of {name}", fingers, 1)
        return self._add(Mos(name, kind, drain, gate, source, body, float(width), float(length), fingers))

    def resistor(self, name, kind, first, second, body, width, length):
        if kind not in RESISTORS:
            raise ValueError(f"resistor kind {kind!r} is not one of {sorted(RESISTORS)}")
        if width < LEAST_RESISTOR_WIDTH - 1e-9 or length < LEAST_RESISTOR_LENGTH - 1e-9:
            raise ValueError(f"resistor {name} of {width} by {length} um: the width must be at least "
                             f"{LEAST_RESISTOR_WIDTH} um and the length at least {LEAST_RESISTOR_LENGTH} um")
        rules.nm(width)
        rules.nm(length)
        return self._add(Resistor(name, kind, first, second, body, float(width), float(length)))

    def capacitor(self, name, top, bottom, width, length, count=1):
        if min(width, length) < LEAST_CAPACITOR_SIDE - 1e-9:
            raise ValueError(f"capacitor {name} of {width} by {length} um: each side must be at least "
                             f"{LEAST_CAPACITOR_SIDE} um")
        whole_number(f"count of {name}", count, 1)
        rules.nm(width)
        rules.nm(length)
        return self._add(Capacitor(name, top, bottom, float(width), float(length), count))

    def instance(self, name, cell, **nets):
        missing = [port for port in cell.ports if port not in nets]
        extra = [net for net in nets if net not in cell.ports]
        if missing or extra:
            raise ValueError(f"instance {name} of {cell.name}: missing ports {missing}, unknown ports {extra}")
        return self._add(Instance(name, cell, nets))

    def device_table(self):
        return {element.name: element for element in self.elements if isinstance(element, Mos)}

    def devices(self):
        return [element for element in self.elements if isinstance(element, Mos)]

    def cells(self):
        """Every cell below this one, deepest first, each once."""
        found = []
        for element in self.elements:
            if isinstance(element, Instance):
                for cell in element.cell.cells() + [element.cell]:
                    if all(cell.name != known.name for known in found):
                        found.append(cell)
        return found

    def subcircuit(self):
        if not self.ports:
            raise ValueError(f"cell {self.name} has no ports")
        if not self.elements:
            raise ValueError(f"cell {self.name} has no elements")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [element.line() for element in self.elements]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def spice(self, generator="selmora"):
        """The cell's netlist with every cell below it, so the file stands alone."""
        text = [f"* {self.name}: written by {generator} from the cell's element lists", ""]
        text += [cell.subcircuit() for cell in self.cells()]
        text.append(self.subcircuit())
        return "\n".join(text)
