"""Floorplan of the laser-driver block, with its seven cells around one deep n-well, its ports and a picture."""

import argparse
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .isolation import OVERLAP_OUTSIDE
from .place import OUTSIDE_GAP
from .power import SPINE_WIDTH, STRIP
from .rules import DBU, LAYERS, RING_LABEL_LAYER, nm, rule_nm

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "laser_driver.limits.toml"

CORE = ("bias", "linear_transconductor", "square_path", "cube_path", "square_dac", "cube_dac")
SUMMER = "current_summer"
CELLS = (*CORE, SUMMER)

# isolation and spacing, in nm
DNW_MARGIN = 3000       # deep n-well past the core cells' outer rings
NWELL_BAND = 1800       # n-well ring on VDD over the deep n-well's edge
NWELL_OUTSIDE = OVERLAP_OUTSIDE
NWELL_TO_DNW = rule_nm("nwell.7")
NWELL_TO_NWELL = rule_nm("nwell.8")
DNW_TO_DNW = rule_nm("dnwell.2")
CHANNEL = 10000         # between core cells, 14 met3 straps at the placer's 0.7 um pitch

# The summer holds a deep n-well and n-well of its own, so it keeps the larger of the two
# well spacings from the core's deep n-well. That holds however the summer is turned.
ISOLATION_GAP = DNW_TO_DNW

# Magic joins any n-well that touches the deep n-well to it, and so to VDD. A core cell's n-well
# on another net (RA, INP, INN) is therefore left in a notch of the deep n-well.
SUPPLY = "VDD"
WELL_GROUND = "VSSA"
DEVICE_LAYERS = ("nwell", "dnwell", "diff", "tap", "poly")

ORIENTATIONS = {
    "R0": kdb.Trans.R0, "R90": kdb.Trans.R90, "R180": kdb.Trans.R180, "R270": kdb.Trans.R270,
    "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "MXR90": kdb.Trans.M45, "MYR90": kdb.Trans.M135,
}
SIDES = ("left", "right", "top", "bottom")
PORT_PITCH = 50000


@dataclass(frozen=True)
class Placement:
    """A cell with the lower-left corner of its placed outline at (x, y) in um."""
    cell: str
    x: float
    y: float
    orientation: str = "R0"


@dataclass(frozen=True)
class Port:
    """A port on one side of the block, next to a cell (or to one of that cell's pins)."""
    name: str
    side: str
    cell: str
    pin: str = ""


PLAN = (
    Placement("bias", 3.4, 3.4),
    Placement("square_path", 111.9, 3.4),
    Placement("cube_path", 111.9, 151.0),
    Placement("cube_dac", 111.9, 246.5),
    Placement("linear_transconductor", 248.1, 3.4),
    Placement("square_dac", 248.1, 246.5),
    Placement("current_summer", 385.0, 120.0),
)

PORTS = (
    Port("VDD", "left", "bias"),
    Port("VSSA", "left", "bias"),
    Port("INP", "bottom", "linear_transconductor"),
    Port("INN", "bottom", "linear_transconductor"),
    Port("W2[6:0]", "top", "square_dac"),
    Port("W3[6:0]", "top", "cube_dac"),
    Port("OUT", "right", SUMMER, "OUT"),
    Port("VSS", "right", SUMMER, "VSS"),
)


@dataclass(frozen=True)
class Well:
    """An n-well on a net other than VDD, by the outer edge of its n-well."""
    net: str
    box: kdb.Box


@dataclass
class Drawn:
    """A cell's layout and top cell, from its GDS or drawn now, with its n-wells off VDD."""
    name: str
    layout: kdb.Layout
    top: kdb.Cell
    outside: list = None

    def __post_init__(self):
        if self.outside is None:
            self.outside = self.foreign_wells()

    def box(self):
        return self.top.bbox()

    def region(self, layer):
        number, datatype = RING_LABEL_LAYER if layer == "ring_label" else LAYERS[layer]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, layer):
        number, datatype = RING_LABEL_LAYER if layer == "ring_label" else LAYERS[layer]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return []
        return [(shape.text_string, shape.text_pos) for shape in self.top.shapes(index).each(kdb.Shapes.STexts)]

    def pin(self, net):
        """The first pin box of `net`, on the highest metal that has one."""
        for metal in ("met5", "met4", "met3", "met2", "met1"):
            boxes = [polygon.bbox() for polygon in self.region(f"{metal}_pin").each()]
            for text, point in self.texts(f"{metal}_label"):
                if text == net:
                    for box in boxes:
                        if box.contains(point):
                            return box
        raise ValueError(f"cell {self.name} has no pin {net}")

    def foreign_wells(self):
        """The n-wells whose n-tap ring is labelled with a net other than VDD.

        The ring label sits on the ring's lower-left corner, which lies inside the group's n-well.
        """
        wells = self.region("nwell")
        found = []
        for text, point in self.texts("ring_label"):
            _, kind, net, _ = text.split(" ", 3)
            if kind == "ntap" and net != SUPPLY:
                found += [Well(net, polygon.bbox()) for polygon in wells.each() if polygon.inside(point)]
        return found

    def ring(self, guards):
        """Outer box of the tap ring labelled as guarding `guards`."""
        tap = self.region("tap")
        for text, point in self.texts("ring_label"):
            if text.split(" ", 3)[3:] == [guards]:
                for polygon in tap.each():
                    if polygon.bbox().p1 == point:
                        return polygon.bbox()
        raise ValueError(f"cell {self.name} has no ring around {guards}")


def read_cells(folder):
    """Every cell of the block from FOLDER/NAME.gds."""
    folder = Path(folder)
    cells = {}
    for name in CELLS:
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; build the cells with "
                                    f"python3 -m selmora.build --out {folder} laser_driver")
        layout = kdb.Layout()
        layout.read(str(path))
        top = layout.cell(name)
        if top is None:
            raise ValueError(f"{path} holds no cell named {name}")
        if abs(layout.dbu - DBU) > 1e-9:
            raise ValueError(f"{path} has a database unit of {layout.dbu} um, not {DBU}")
        cells[name] = Drawn(name, layout, top)
    return cells


def draw_cells():
    """Every cell of the block, drawn now from sizing/laser_driver.toml."""
    from .laser_driver import layouts

    return {name: Drawn(name, cell.layout, cell.top) for name, cell in layouts().items()}


@dataclass
class Placed:
    cell: str
    orientation: str
    trans: kdb.Trans
    box: kdb.Box            # nm, block coordinates
    outside: list = field(default_factory=list)
    parts: kdb.Region = None    # what must sit inside the deep n-well, for core cells


@dataclass
class Floorplan:
    placed: dict
    core: kdb.Box
    deep_nwell: kdb.Region
    band: kdb.Region        # the n-well ring on VDD
    outline: kdb.Box
    ports: dict = field(default_factory=dict)   # name -> (side, point)

    def notches(self):
        return kdb.Region(self.core.enlarged(DNW_MARGIN, DNW_MARGIN)) - self.deep_nwell

    def area_um2(self):
        return self.outline.width() * DBU * self.outline.height() * DBU


def place(placement, drawn):
    if placement.orientation not in ORIENTATIONS:
        raise ValueError(f"{placement.cell}: orientation {placement.orientation!r} is not one of "
                         f"{', '.join(ORIENTATIONS)}")
    turn = kdb.Trans(ORIENTATIONS[placement.orientation])
    turned = drawn.box().transformed(turn)
    shift = kdb.Vector(nm(placement.x) - turned.left, nm(placement.y) - turned.bottom)
    trans = kdb.Trans(shift) * turn
    box = drawn.box().transformed(trans)
    outside = [Well(well.net, well.box.transformed(trans)) for well in drawn.outside]
    return Placed(placement.cell, placement.orientation, trans, box, outside, core_parts(drawn, trans))


def core_parts(drawn, trans):
    """The cell less its outside wells, as a region in block coordinates.

    That is the bounding box less each outside well and the placer's gap around it, together
    with every device or well shape that is not inside an outside well. We add the shapes so that
    a well box reported over the cell's devices is caught, which the bounding box alone would miss.
    """
    wells = kdb.Region()
    for well in drawn.outside:
        wells.insert(well.box)
    body = kdb.Region(drawn.box()) - wells.sized(OUTSIDE_GAP)
    for layer in DEVICE_LAYERS:
        body += drawn.region(layer).not_inside(wells)
    return body.merged().transformed(trans)


def floorplan(cells, placements=PLAN, ports=PORTS):
    names = [placement.cell for placement in placements]
    stray = sorted({name for name in names if name not in CELLS})
    if stray:
        raise ValueError(f"the plan places {', '.join(stray)}, which the block does not have "
                         f"(its cells are {', '.join(CELLS)})")
    twice = sorted({name for name in names if names.count(name) > 1})
    missing = [name for name in CELLS if name not in names]
    if twice or missing:
        raise ValueError(f"every cell must be placed exactly once: placed twice {twice}, not placed {missing}")
    absent = [name for name in CELLS if name not in cells]
    if absent:
        raise ValueError(f"no layout for {', '.join(absent)}")

    placed = {placement.cell: place(placement, cells[placement.cell]) for placement in placements}
    core = kdb.Box()
    notches = kdb.Region()
    for name in CORE:
        core += placed[name].box
        for well in placed[name].outside:
            notches.insert(well.box.enlarged(NWELL_TO_DNW, NWELL_TO_DNW))
    deep_nwell = (kdb.Region(core.enlarged(DNW_MARGIN, DNW_MARGIN)) - notches).merged()
    band = deep_nwell.sized(NWELL_OUTSIDE) - deep_nwell.sized(NWELL_OUTSIDE - NWELL_BAND)
    outline = band.bbox() + placed[SUMMER].box
    result = Floorplan(placed, core, deep_nwell, band, outline)
    result.ports = port_points(result, cells, ports)
    return result


def port_points(plan, cells, ports):
    """Each port's point on the outline, beside its cell; ports that would meet are spread apart."""
    outline = plan.outline
    anchors = {}
    for port in ports:
        if port.side not in SIDES:
            raise ValueError(f"port {port.name}: side {port.side!r} is not one of {', '.join(SIDES)}")
        placed = plan.placed[port.cell]
        box = cells[port.cell].pin(port.pin).transformed(placed.trans) if port.pin else placed.box
        centre = box.center()
        anchors.setdefault((port.side, centre.y if port.side in ("left", "right") else centre.x), []).append(port)

    points = {}
    for (side, along), group in anchors.items():
        for index, port in enumerate(group):
            offset = along + round((index - (len(group) - 1) / 2) * PORT_PITCH)
            points[port.name] = (side, {
                "left": kdb.Point(outline.left, offset), "right": kdb.Point(outline.right, offset),
                "bottom": kdb.Point(offset, outline.bottom), "top": kdb.Point(offset, outline.top),
            }[side])
    return points


def gap(first, second):
    """Distance in nm between two boxes, 0 when they touch or overlap."""
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return math.hypot(dx, dy)


def point_to_edge(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    share = min(max(share, 0.0), 1.0)
    return math.hypot(point.x - edge.p1.x - share * dx, point.y - edge.p1.y - share * dy)


def edge_distance(first, second):
    """Least distance between the edges of two regions, inf when either is empty."""
    first = list(first.edges().each())
    second = list(second.edges().each())
    least = math.inf
    for one in first:
        for other in second:
            if one.intersects(other):
                return 0.0
            least = min(least, point_to_edge(one.p1, other), point_to_edge(one.p2, other),
                        point_to_edge(other.p1, one), point_to_edge(other.p2, one))
    return least


def region(shape):
    return shape if isinstance(shape, kdb.Region) else kdb.Region(shape)


def distance(first, second):
    """Distance in nm between two regions (or boxes), 0 when they touch or overlap."""
    first, second = region(first), region(second)
    if not first.interacting(second).is_empty():
        return 0.0
    return edge_distance(first, second)


def inset(inner, outer):
    """How far `inner` lies inside `outer`, from its edges to the nearest edge of `outer`; 0 when it
    reaches out of it."""
    inner, outer = region(inner), region(outer)
    if not (inner - outer).is_empty():
        return 0.0
    return edge_distance(inner, outer)


def crowded(plan):
    """Core cells closer than CHANNEL to each other, and the summer if it is inside ISOLATION_GAP."""
    close = []
    for index, first in enumerate(CORE):
        for second in CORE[index + 1:]:
            spacing = gap(plan.placed[first].box, plan.placed[second].box)
            if spacing < CHANNEL:
                close.append((first, second, spacing * DBU))
    summer = distance(plan.placed[SUMMER].box, plan.deep_nwell)
    if summer < ISOLATION_GAP:
        close.append((SUMMER, "deep n-well", summer * DBU))
    return close


def outside_clearances(plan):
    """Each outside well with its distance in um to the deep n-well and to the n-well ring."""
    rows = []
    for name in CORE:
        for well in plan.placed[name].outside:
            rows.append((name, well, um(distance(well.box, plan.deep_nwell)), um(distance(well.box, plan.band))))
    return rows


def core_insets(plan):
    """For each core cell, how far its parts lie inside the deep n-well's edge and from its notches, in um."""
    notches = plan.notches()
    return {name: (um(inset(plan.placed[name].parts, plan.deep_nwell)), um(distance(plan.placed[name].parts, notches)))
            for name in CORE}


def isolation_faults(plan):
    faults = []
    for name, well, to_deep_nwell, to_band in outside_clearances(plan):
        if to_deep_nwell < um(NWELL_TO_DNW):
            faults.append(f"{name}: n-well on {well.net} {to_deep_nwell:.2f} um from the deep n-well, "
                          f"{um(NWELL_TO_DNW):.1f} um at least (nwell.7)")
        if to_band < um(NWELL_TO_NWELL):
            faults.append(f"{name}: n-well on {well.net} {to_band:.2f} um from the n-well ring on {SUPPLY}, "
                          f"{um(NWELL_TO_NWELL):.1f} um at least (nwell.8)")
    for name, (inside, _) in core_insets(plan).items():
        if inside < um(DNW_MARGIN):
            faults.append(f"{name}: {inside:.2f} um inside the deep n-well's edge, {um(DNW_MARGIN):.1f} um at least")
    return faults


def ring_faults(cells):
    """Core cells whose p-tap rings are on a net other than the isolated p-well's.

    Every p-tap inside the core's deep n-well lands on its one isolated p-well, so a p-tap ring
    on another net there would short that net to VSSA.
    """
    faults = []
    for name in CORE:
        for text, _ in cells[name].texts("ring_label"):
            _, kind, net, guards = text.split(" ", 3)
            if kind == "ptap" and net != WELL_GROUND:
                faults.append(f"{name}: p-tap ring on {net} around {guards}, inside the deep n-well on {WELL_GROUND}")
    return faults


def well_clearances(plan, cells):
    """Least distance in um from the summer's own n-well and deep n-well to the core's deep n-well."""
    trans = plan.placed[SUMMER].trans
    clearances = {}
    for layer in ("nwell", "dnwell"):
        clearances[layer] = um(distance(cells[SUMMER].region(layer).transformed(trans), plan.deep_nwell))
    return clearances


def area_limit(path=LIMITS):
    with open(path, "rb") as handle:
        try:
            limits = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"cannot read the limits in {path}: {error}") from None
    for row in limits.get("spec", []):
        if row.get("name") == "core_area":
            value = row.get("max")
            number = isinstance(value, (int, float)) and not isinstance(value, bool)
            if not (number and math.isfinite(value) and value > 0):
                raise ValueError(f"{path}: the core_area row has no positive finite max")
            return float(value)
    raise ValueError(f"{path} has no core_area row")


def um(value):
    return value * DBU


def report(plan, cells, limit):
    lines = [f"{'cell':24s} {'x':>8s} {'y':>8s} {'orient':>6s} {'width':>8s} {'height':>8s} {'area':>9s}"]
    for name in CELLS:
        placed = plan.placed[name]
        box = placed.box
        lines.append(f"{name:24s} {um(box.left):8.2f} {um(box.bottom):8.2f} {placed.orientation:>6s} "
                     f"{um(box.width()):8.2f} {um(box.height()):8.2f} {um(box.width()) * um(box.height()):9.0f}")
    cells_area = sum(um(plan.placed[name].box.width()) * um(plan.placed[name].box.height()) for name in CELLS)
    lines += [
        "",
        f"cells together        {cells_area:.0f} um2",
        f"core cells            {describe(plan.core)}",
        f"deep n-well           {describe(plan.deep_nwell.bbox())}, {plan.deep_nwell.area() * DBU * DBU:.0f} um2, "
        f"{plan.notches().count()} notches",
        f"n-well ring outer     {describe(plan.band.bbox())}",
        f"outline               {describe(plan.outline)}",
        f"area                  {plan.area_um2():.0f} um2 against core_area {limit:.0f} um2 at most "
        f"({plan.area_um2() / limit:.1%})",
    ]
    pairs = [(gap(plan.placed[first].box, plan.placed[second].box), first, second)
             for index, first in enumerate(CORE) for second in CORE[index + 1:]]
    least, first, second = min(pairs)
    lines.append(f"least core channel    {um(least):.2f} um, {first} to {second}")
    clearances = well_clearances(plan, cells)
    lines.append(f"summer to deep n-well {um(distance(plan.placed[SUMMER].box, plan.deep_nwell)):.2f} um, "
                 f"its n-well {clearances['nwell']:.2f} um, its deep n-well {clearances['dnwell']:.2f} um")

    lines += ["", f"{'outside well':30s} {'box (um)':40s} {'to deep n-well':>14s} {'to ring':>8s}"]
    for name, well, to_deep_nwell, to_band in outside_clearances(plan):
        lines.append(f"{name + ' ' + well.net:30s} {corners(well.box):40s} {to_deep_nwell:14.2f} {to_band:8.2f}")
    lines += ["", f"{'inside the deep n-well':30s} {'to its edge':>11s} {'to a notch':>10s}"]
    for name, (inside, notch) in core_insets(plan).items():
        lines.append(f"{name:30s} {inside:11.2f} {notch:10.2f}")
    lines.append("")
    for name, (side, point) in plan.ports.items():
        lines.append(f"port {name:9s} {side:6s} at ({um(point.x):.1f}, {um(point.y):.1f})")
    return "\n".join(lines)


def corners(box):
    return f"({um(box.left):.2f}, {um(box.bottom):.2f}) to ({um(box.right):.2f}, {um(box.top):.2f})"


def describe(box):
    return f"{corners(box)}, {um(box.width()):.2f} x {um(box.height()):.2f} um"


# picture

# later layers are drawn over earlier ones
STYLE = {
    # layer: (frame colour, fill colour, dither pattern, frame width)
    "core": (0x1f4e9c, 0xd6e2f5, 0, 2),
    "summer": (0x8a4b08, 0xf6dfc2, 0, 2),
    "band": (0x2e8b57, 0x8fd19e, 2, 1),
    "deep_nwell": (0x1b5e20, 0x1b5e20, 1, 2),
    "outside": (0x8a6d00, 0xf2d24b, 0, 1),
    "legs": (0xb23c17, 0xb23c17, 0, 1),
    "x": (0x7b1fa2, 0x7b1fa2, 0, 1),
    "current": (0xd7191c, 0xd7191c, 0, 1),
    "port": (0x000000, 0x000000, 0, 1),
    "outline": (0x000000, 0x000000, 1, 1),
    "text": (0x000000, 0x000000, 0, 1),
}
LEGS = ("output legs", "output legs outer")
X_SOURCES = ("linear_transconductor", "square_dac", "cube_dac")
MARGINS = (40, 58, 45, 24)      # um of picture left, below, right and above the outline


def picture_layout(plan, cells):
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell("floorplan")
    layers = {name: layout.layer(index + 1, 0) for index, name in enumerate(STYLE)}

    def shapes(name):
        return top.shapes(layers[name])

    def text(string, x, y, size, halign=kdb.HAlign.HAlignCenter, valign=kdb.VAlign.VAlignCenter, turn=kdb.DTrans.R0):
        label = kdb.DText(string, kdb.DTrans(turn, kdb.DVector(x, y)))
        label.size = size
        label.halign = halign
        label.valign = valign
        shapes("text").insert(label)

    def frame(layer, box, width):
        shapes(layer).insert(kdb.Region(box) - kdb.Region(box.enlarged(-width, -width)))

    # isolation
    shapes("band").insert(plan.band)
    shapes("deep_nwell").insert(plan.deep_nwell - plan.deep_nwell.sized(-500))
    text("deep n-well, VSSA p-well, VDD n-well ring", um(plan.deep_nwell.bbox().left) + 2,
         um(plan.band.bbox().top) + 6, 6, kdb.HAlign.HAlignLeft)

    # cells
    for name, placed in plan.placed.items():
        box = placed.box
        shapes("summer" if name == SUMMER else "core").insert(box)
        x, y = um(box.center().x), um(box.center().y)
        if name == SUMMER:
            y = um(box.bottom) + 30
        size_label = f"{um(box.width()):.0f} x {um(box.height()):.0f} um"
        if box.width() < 60000 < box.height():
            size = min(7.0, 0.9 * um(box.height()) / max(len(name), len(size_label)))
            text(name, x - 5, y, size, turn=kdb.DTrans.R90)
            text(size_label, x + 5, y, min(6.0, size), turn=kdb.DTrans.R90)
        else:
            size = min(7.0, 0.9 * um(box.width()) / max(len(name), len(size_label)))
            text(name, x, y + 5, size)
            text(size_label, x, y - 5, min(6.0, size))

    # wells left out of the deep n-well
    for name in CORE:
        for well in plan.placed[name].outside:
            shapes("outside").insert(well.box)
            text(f"n-well on {well.net}", um(well.box.right) + 9, um(well.box.center().y), 5, kdb.HAlign.HAlignLeft)

    # X: every source's right edge to the summer's input
    summer = cells[SUMMER]
    trans = plan.placed[SUMMER].trans
    lane = (plan.core.right + plan.placed[SUMMER].box.left) // 2
    target = summer.pin("X").transformed(trans).center()
    ys = [target.y]
    for name in X_SOURCES:
        placed = plan.placed[name]
        y = cells[name].pin("X").transformed(placed.trans).center().y
        shapes("x").insert(kdb.Box(placed.box.right, y - 600, lane, y + 600))
        ys.append(y)
    shapes("x").insert(kdb.Box(lane - 600, min(ys) - 600, lane + 600, max(ys) + 600))
    shapes("x").insert(kdb.Box(lane, target.y - 600, target.x, target.y + 600))
    text("X", um(target.x) + 3, um(target.y) + 4, 6, kdb.HAlign.HAlignLeft)

    # output legs: the double ring and the path of the peak current
    for guards in LEGS:
        frame("legs", summer.ring(guards).transformed(trans), 600)
    legs = summer.ring(LEGS[0]).transformed(trans)
    out_y = plan.ports["OUT"][1].y
    vss_y = plan.ports["VSS"][1].y
    middle = legs.center().x
    right = plan.outline.right
    shapes("current").insert(kdb.Path([kdb.Point(right, out_y), kdb.Point(middle, out_y), kdb.Point(middle, vss_y),
                                       kdb.Point(right, vss_y)], 2500))
    shapes("current").insert(arrow(kdb.Point(middle, (out_y + vss_y) // 2 - 4000), (0, -1)))
    shapes("current").insert(arrow(kdb.Point(right - 4000, vss_y), (1, 0)))
    legend = (f"red: peak laser current, OUT on the {SPINE_WIDTH:g} um met4 bar and spines,",
              f"{STRIP / 1000:g} um met1 + met2 strips, met3 and met4 over each row, VSS on the met5 sheet",
              "brown: double p-tap ring; purple: X")
    for index, line in enumerate(legend):
        text(line, um(plan.outline.left), um(plan.outline.bottom) - 32 - 9 * index, 6, kdb.HAlign.HAlignLeft)

    # ports and outline
    for name, (side, point) in plan.ports.items():
        shapes("port").insert(kdb.Box(point.x - 2500, point.y - 2500, point.x + 2500, point.y + 2500))
        x, y = um(point.x), um(point.y)
        if side == "left":
            text(name, x - 5, y, 7, kdb.HAlign.HAlignRight)
        elif side == "right":
            text(name, x + 5, y + 7, 7, kdb.HAlign.HAlignLeft)
        elif side == "top":
            text(name, x, y + 8, 7)
        else:
            text(name, x, y - 8, 7)
    shapes("outline").insert(plan.outline)
    text(f"outline {um(plan.outline.width()):.1f} x {um(plan.outline.height()):.1f} um, "
         f"{plan.area_um2():.0f} um2", um(plan.outline.left), um(plan.outline.bottom) - 20, 7, kdb.HAlign.HAlignLeft)
    return layout, layers


def arrow(tip, pointing, length=9000, width=8000):
    dx, dy = pointing
    base = kdb.Point(tip.x - dx * length, tip.y - dy * length)
    side = kdb.Vector(-dy * width // 2, dx * width // 2)
    return kdb.Polygon([tip, base + side, base - side])


def draw_picture(plan, cells, path, width=900):
    import klayout.lay as lay

    layout, layers = picture_layout(plan, cells)
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-font", "2"),
                       ("text-color", "#000000"), ("default-text-size", "6")):
        view.set_config(key, value)
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    for name, (frame, fill, dither, line) in STYLE.items():
        info = layout.get_info(layers[name])
        properties = lay.LayerProperties()
        properties.source = f"{info.layer}/{info.datatype}@1"
        properties.frame_color = frame
        properties.fill_color = fill
        properties.dither_pattern = dither
        properties.width = line
        properties.name = name
        view.insert_layer(view.end_layers(), properties)

    left, below, right, above = MARGINS
    outline = plan.outline.to_dtype(DBU)
    area = kdb.DBox(outline.left - left, outline.bottom - below, outline.right + right, outline.top + above)
    height = round(width * area.height() / area.width())
    view.save_image_with_options(str(path), width, height, 0, 2, 0, area, False)
    return path


def provenance():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m selmora.floorplan", description=__doc__)
    parser.add_argument("--cells", type=Path, help="folder with NAME.gds of every cell (default: draw them now)")
    parser.add_argument("--png", type=Path, help="write the picture here")
    options = parser.parse_args(arguments)

    cells = read_cells(options.cells) if options.cells else draw_cells()
    plan = floorplan(cells)
    limit = area_limit()
    print(f"cells from {options.cells or 'sizing/laser_driver.toml, drawn now'}, {provenance()}")
    print(report(plan, cells, limit))

    if options.png:
        options.png.parent.mkdir(parents=True, exist_ok=True)
        draw_picture(plan, cells, options.png)
        print(f"wrote {options.png} ({options.png.stat().st_size} bytes)")

    close = crowded(plan)
    for first, second, spacing in close:
        print(f"too close: {first} and {second}, {spacing:.2f} um")
    faults = isolation_faults(plan) + ring_faults(cells)
    for fault in faults:
        print(f"isolation: {fault}")
    if plan.area_um2() > limit:
        print(f"the outline is over the core_area row by {plan.area_um2() - limit:.0f} um2")
    return 1 if close or faults or plan.area_um2() > limit else 0


if __name__ == "__main__":
    sys.exit(main())
