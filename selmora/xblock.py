"""The laser-driver block built from its cells' extracted views, with the floorplan's wiring capacitance.

The block's own subckt stays as selmora.build writes it, each cell's subckt is taken from its
simulation view (or left on the schematic), and every net between cells gets a capacitor to ground
for its half-perimeter length on a met3 strap. The result is a design netlist, not a sign-off.
"""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .floorplan import PLAN, floorplan, place, read_cells
from .place import STRAP
from .rules import DBU

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = Path("build/cells/laser_driver.spice")
GDS = Path("build/cells")
VIEWS = Path("build/views")
OUT = Path("build/xblock")
CONFIG = Path("signoff/laser_driver.toml")
TECH = Path("sky130A", "libs.tech", "magic", "sky130A.tech")

TOP = "laser_driver"
SUPPLIES = ("VDD", "VSS", "VSSA")

# wiring between cells
METAL = "met3"
MAGIC_METAL = ("allm3", "metal3")      # the tech file's type and plane for met3
WIDTH = STRAP * DBU                    # um
CORE_GROUND = "VSSA"                   # isolated p-well under the core
FIELD_GROUND = "VSS"                   # substrate around the deep n-well

# the extracted block runs longer than the schematic
LONG_BENCHES = {"twotone": 180, "bracket": 180}


class XblockError(RuntimeError):
    pass


# netlists

@dataclass
class Subckt:
    name: str
    ports: list
    lines: list             # as written, .subckt to .ends


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


@dataclass
class Block:
    source: str
    cells: dict             # name -> Subckt, in the file's order
    top: Subckt
    instances: list


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise XblockError(f"{path} is missing ({what})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise XblockError(f"cannot read {path} ({what}): {error}") from None


def parse_subckts(text, source):
    """Every .subckt of a netlist, by name in the file's order.

    Outside a subckt only comments, blank lines and .end may stand, so that nothing is dropped unseen.
    """
    found = {}
    current = None
    header = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        words = stripped.split()
        keyword = words[0].lower() if words else ""
        where = f"{source}:{number}"

        if keyword == ".subckt":
            if current is not None:
                raise XblockError(f"{where}: .subckt inside .subckt {current.name}, which has no .ends")
            if len(words) < 2:
                raise XblockError(f"{where}: .subckt without a name")
            current = Subckt(words[1], words[2:], [line])
            header = True
            continue

        if current is None:
            if not stripped or stripped.startswith("*") or keyword == ".end":
                continue
            raise XblockError(f"{where}: {stripped[:60]!r} stands outside every .subckt")

        if keyword == ".end":
            raise XblockError(f"{where}: .end inside .subckt {current.name}")
        current.lines.append(line)
        if header and stripped.startswith("+"):
            current.ports += stripped[1:].split()
            continue
        header = False
        if keyword == ".ends":
            if len(words) > 1 and words[1] != current.name:
                raise XblockError(f"{where}: .ends {words[1]} closes .subckt {current.name}")
            if current.name in found:
                raise XblockError(f"{where}: .subckt {current.name} is defined twice")
            found[current.name] = current
            current = None

    if current is not None:
        raise XblockError(f"{source}: .subckt {current.name} has no .ends")
    return found


def statements(lines):
    """Lines with their + continuations joined."""
    joined = []
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return joined


def instances(top, subckts, source):
    found = []
    for statement in statements(top.lines[1:-1]):
        if statement[0] not in "xX":
            continue
        words = [word for word in statement.split() if "=" not in word]
        if len(words) < 2:
            raise XblockError(f"{source}: instance line {statement!r} names no cell")
        name, nets, cell = words[0], tuple(words[1:-1]), words[-1]
        if cell not in subckts:
            raise XblockError(f"{source}: {name} is an instance of {cell}, which the file does not define")
        if len(nets) != len(subckts[cell].ports):
            raise XblockError(f"{source}: {name} joins {len(nets)} nets to {cell}, which has "
                              f"{len(subckts[cell].ports)} ports")
        found.append(Instance(name, cell, nets))
    return found


def parse_block(text, source):
    subckts = parse_subckts(text, source)
    names = list(subckts)
    if not names or names[-1] != TOP:
        raise XblockError(f"{source}: the last subckt is {names[-1] if names else 'missing'}, not {TOP}")
    top = subckts.pop(TOP)
    return Block(source, subckts, top, instances(top, {**subckts, TOP: top}, source))


def read_block(path=SCHEMATIC):
    text = read_text(path, f"the block's schematic; write it with python3 -m selmora.build --out {Path(path).parent}")
    return parse_block(text, str(path))


def read_view(folder, cell, schematic):
    path = Path(folder) / f"{cell}.spice"
    text = read_text(path, f"the view of {cell}; write the views with python3 -m selmora.view "
                           f"--extracted build/extracted --out {folder}, or take build/extracted with --views")
    subckts = parse_subckts(text, str(path))
    if cell not in subckts:
        raise XblockError(f"{path} holds no .subckt {cell} (it holds {', '.join(subckts) or 'none'})")
    others = [name for name in subckts if name != cell]
    if others:
        raise XblockError(f"{path} holds .subckt {', '.join(others)} besides {cell}")
    view = subckts[cell]
    if view.ports != schematic.ports:
        raise XblockError(f"{path}: the ports of {cell} are {' '.join(view.ports)}, the schematic's "
                          f"{' '.join(schematic.ports)}")
    return view


def chosen(text, names):
    """The cells to take from the views: all, none, or a list with commas."""
    if text == "all":
        return list(names)
    if text == "none":
        return []
    picked = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in picked if name not in names]
    if not picked or unknown:
        raise XblockError(f"--cells {text!r}: give all, none or cells from {', '.join(names)}")
    return [name for name in names if name in picked]


# nets between cells

@dataclass(frozen=True)
class Pin:
    instance: str
    cell: str
    port: str


def shared_nets(block):
    """Every net other than a supply that joins two or more instances, with the pins it lands on."""
    joined = {}
    for instance in block.instances:
        for port, net in zip(block.cells[instance.cell].ports, instance.nets):
            if net not in SUPPLIES:
                joined.setdefault(net, []).append(Pin(instance.name, instance.cell, port))
    return {net: pins for net, pins in joined.items() if len({pin.instance for pin in pins}) > 1}


def pin_points(nets, drawn, placements=PLAN):
    """Each pin's point in block coordinates (um): the centre of the cell's pin box for the port,
    moved by the cell's placement."""
    planned = {placement.cell: placement for placement in placements}
    moves = {}
    points = {}
    for net, pins in nets.items():
        points[net] = []
        for pin in pins:
            if pin.cell not in moves:
                if pin.cell not in planned:
                    raise XblockError(f"{pin.cell} ({pin.instance}) is not in the floorplan's plan, which places "
                                      f"{', '.join(planned) or 'nothing'}")
                if pin.cell not in drawn:
                    raise XblockError(f"no layout for {pin.cell} ({pin.instance})")
                moves[pin.cell] = (pin.instance, place(planned[pin.cell], drawn[pin.cell]).trans)
            first, trans = moves[pin.cell]
            if first != pin.instance:
                raise XblockError(f"{pin.cell} is placed once but has instances {first} and {pin.instance}")
            try:
                box = drawn[pin.cell].pin(pin.port)
            except ValueError as error:
                raise XblockError(str(error)) from None
            centre = box.transformed(trans).center()
            points[net].append((pin, (centre.x * DBU, centre.y * DBU)))
    return points


def half_perimeter(points):
    if not points:
        raise XblockError("a net with no pins has no length")
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return (max(xs) - min(xs)) + (max(ys) - min(ys))


def inside_length(points, well):
    """The half-perimeter of the part of the net's box that lies inside `well` (left, bottom, right,
    top in um)."""
    left, bottom, right, top = well
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    low_x, high_x = max(min(xs), left), min(max(xs), right)
    low_y, high_y = max(min(ys), bottom), min(max(ys), top)
    if low_x > high_x or low_y > high_y:
        return 0.0
    return (high_x - low_x) + (high_y - low_y)


# capacitance per um

@dataclass(frozen=True)
class Metal:
    """Area (aF/um2) and fringe (aF/um of edge) capacitance of one metal, over the field and over
    the wells."""
    name: str
    area: float
    fringe: float
    well_area: float
    well_fringe: float

    def per_um(self, width, over_well):
        """aF per um of a strap `width` um wide: its area and both edges' fringe."""
        if over_well:
            return self.well_area * width + 2 * self.well_fringe
        return self.area * width + 2 * self.fringe


def tech_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise XblockError("PDK_ROOT is not set, so the kit's Magic tech file cannot be found (or give --tech)")
    return Path(root) / TECH


def read_metal(path, metal=MAGIC_METAL, name=METAL):
    """The nominal area and fringe capacitance of a metal from the extract section of Magic's
    tech file, in aF/um2 and aF/um as its "units microns" gives them."""
    path = Path(path)
    text = read_text(path, "the kit's Magic tech file, whose extract section gives the wiring capacitance")
    kind, plane = metal
    keys = {
        ("defaultareacap", kind, plane): "area",
        ("defaultperimeter", kind, plane): "fringe",
        ("defaultoverlap", kind, plane, "nwell,pwell", "well"): "well_area",
        ("defaultsideoverlap", kind, plane, "nwell,pwell", "well"): "well_fringe",
    }
    values = {}
    inside = False
    styles = 0
    nominal = True
    microns = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            continue
        # Magic reads a line only for the variants named above it, and we take the nominal one, "()".
        if words[0] == "variants":
            named = " ".join(words[1:])
            nominal = named == "*" or "" in re.findall(r"\(([^)]*)\)", named)
            continue
        if not nominal:
            continue
        if words[:2] == ["units", "microns"]:
            microns = True
        key = keys.get(tuple(words[:-1]))
        if key:
            if key in values:
                raise XblockError(f"{path}:{number}: a second nominal {words[0]} for {kind}")
            try:
                values[key] = float(words[-1])
            except ValueError:
                raise XblockError(f"{path}:{number}: {words[-1]!r} is not a capacitance") from None
            if not (math.isfinite(values[key]) and values[key] > 0):
                raise XblockError(f"{path}:{number}: {words[-1]} is no positive capacitance")

    if not inside:
        raise XblockError(f"{path} has no extract section")
    if not microns:
        raise XblockError(f"{path}: the extract section does not say 'units microns', so its capacitances "
                          f"would be per lambda")
    missing = [" ".join(words) for words, key in keys.items() if key not in values]
    if missing:
        raise XblockError(f"{path}: no nominal {'; '.join(missing)} in the extract section")
    return Metal(name, **values)


# wiring

@dataclass
class Wire:
    net: str
    pins: list              # (Pin, (x, y)) in um
    length: float           # um, half-perimeter
    inside: float           # um of it over the core's deep n-well
    capacitors: list = field(default_factory=list)     # (ground, farads)

    @property
    def outside(self):
        return self.length - self.inside


def wiring(points, well, metal, width=WIDTH):
    """A Wire for each net: the part over the deep n-well to CORE_GROUND, the rest to FIELD_GROUND."""
    wires = []
    for net, pins in points.items():
        where = [point for _, point in pins]
        length = half_perimeter(where)
        inside = min(inside_length(where, well), length)
        wire = Wire(net, pins, length, inside)
        for ground, run, over_well in ((CORE_GROUND, inside, True), (FIELD_GROUND, length - inside, False)):
            if run > 0:
                wire.capacitors.append((ground, run * metal.per_um(width, over_well) * 1e-18))
        wires.append(wire)
    return wires


def capacitor_lines(wires):
    lines = []
    names = set()
    for wire in wires:
        for ground, farads in wire.capacitors:
            name = f"Cwire_{re.sub(r'[^A-Za-z0-9]', '_', wire.net)}_{ground}"
            if name in names:
                raise XblockError(f"two wiring capacitors would be named {name}")
            names.add(name)
            lines.append(f"{name} {wire.net} {ground} {farads:.6g}")
    return lines


def compose(block, views, wires, title):
    """The block's netlist with the given cells' views in place of their schematics and the
    wiring capacitors inside its top subckt."""
    lines = [f"* {title}", ""]
    for name, schematic in block.cells.items():
        view = views.get(name)
        lines += [f"* {name}: {'view' if view else 'schematic'}"]
        lines += (view or schematic).lines + [""]
    lines += block.top.lines[:-1]
    capacitors = capacitor_lines(wires)
    if capacitors:
        lines += ["* wiring between cells, from the floorplan"] + capacitors
    lines += [block.top.lines[-1], ""]
    return "\n".join(lines)


def table(wires, metal, width=WIDTH):
    rows = [f"{'net':6s} {'length':>7s} {'in DNW':>7s} {'outside':>7s} {'metal':>5s} "
            f"{'C VSSA':>7s} {'C VSS':>7s}  pins (um)"]
    for wire in wires:
        farads = dict(wire.capacitors)
        pins = ", ".join(f"{pin.instance}.{pin.port} ({x:.1f}, {y:.1f})" for pin, (x, y) in wire.pins)
        rows.append(f"{wire.net:6s} {wire.length:7.1f} {wire.inside:7.1f} {wire.outside:7.1f} {metal.name:>5s} "
                    f"{farads.get(CORE_GROUND, 0) * 1e15:7.2f} {farads.get(FIELD_GROUND, 0) * 1e15:7.2f}  {pins}")
    rows += ["", f"Lengths and runs in um, capacitance in fF. The {metal.name} strap is {width:.2f} um wide, with "
                 f"{metal.per_um(width, True):.2f} aF/um over the deep n-well and "
                 f"{metal.per_um(width, False):.2f} aF/um over the field."]
    return "\n".join(rows)


# scratch sign-off configuration

def toml_value(value, where):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise XblockError(f"{where}: {value} cannot be written")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list) and not any(isinstance(item, dict) for item in value):
        return "[" + ", ".join(toml_value(item, where) for item in value) + "]"
    raise XblockError(f"{where}: a value of type {type(value).__name__} is not written here")


def toml_text(table):
    def tables(value):
        return isinstance(value, list) and bool(value) and all(isinstance(item, dict) for item in value)

    def body(entries, where):
        return [f"{key} = {toml_value(value, f'{where}{key}')}" for key, value in entries.items()]

    lines = body({key: value for key, value in table.items() if not isinstance(value, dict) and not tables(value)}, "")
    for key, value in table.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + body(value, f"{key}.")
        elif tables(value):
            for item in value:
                lines += ["", f"[[{key}]]"] + body(item, f"{key}.")
    return "\n".join(lines) + "\n"


def scratch_config(source, netlist):
    """signoff/laser_driver.toml without its library and faults, its block on `netlist`."""
    text = read_text(source, "the block's sign-off configuration")
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise XblockError(f"cannot read {source}: {error}") from None
    config.pop("library", None)
    config.pop("fault", None)

    blocks = [cell for cell in config.get("cell", []) if cell.get("name") == TOP]
    if len(blocks) != 1:
        raise XblockError(f"{source} has {len(blocks)} [[cell]] entries named {TOP}, not one")
    blocks[0]["schematic"] = str(netlist)
    benches = {bench.get("name"): bench for bench in config.get("bench", [])}
    for name, minutes in LONG_BENCHES.items():
        if name not in benches:
            raise XblockError(f"{source} has no [[bench]] named {name}")
        benches[name]["minutes"] = minutes

    written = toml_text(config)
    if tomllib.loads(written) != config:
        raise XblockError(f"the copy of {source} does not read back as written")
    heading = (f"# Scratch copy of {source} for the block built from extracted cells, written by\n"
               f"# python3 -m selmora.xblock. Its figures are design results, never a sign-off.\n")
    return heading + written


# figures of a run

def figures(run, bench, corners):
    """Each corner's "name = number" lines from signoff's command.log of the bench."""
    found = {}
    for corner in corners:
        log = Path(run) / "spec" / bench / corner / "command.log"
        text = read_text(log, f"the {bench} bench at {corner}")
        values = {}
        for line in text.splitlines():
            match = re.fullmatch(r"\s*([a-z0-9_]+) = (\S+)\s*", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise XblockError(f"{log}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not values:
            raise XblockError(f"{log} holds no figures")
        found[corner] = values
    return found


def figure_table(found):
    names = list(dict.fromkeys(name for values in found.values() for name in values))
    rows = [f"{'corner':10s}" + "".join(f"{name:>16s}" for name in names)]
    for corner, values in found.items():
        rows.append(f"{corner:10s}" + "".join(f"{values[name]:16.6g}" if name in values else f"{'-':>16s}"
                                              for name in names))
    return "\n".join(rows)


# command line

def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write(options):
    block = read_block(options.schematic)
    taken = chosen(options.cells, list(block.cells))
    views = {name: read_view(options.views, name, block.cells[name]) for name in taken}

    wires = []
    if options.wiring:
        metal = read_metal(options.tech or tech_path())
        try:
            drawn = read_cells(options.gds)
            plan = floorplan(drawn)
        except (OSError, ValueError) as error:
            raise XblockError(f"floorplan: {error}") from None
        box = plan.deep_nwell.bbox()
        well = (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
        wires = wiring(pin_points(shared_nets(block), drawn), well, metal)

    left = [name for name in block.cells if name not in taken]
    wired = f"wiring capacitance on {len(wires)} nets between cells" if options.wiring else "no wiring between cells"
    title = (f"{TOP} with {', '.join(taken) or 'no cell'} from {options.views} and "
             f"{', '.join(left) or 'no cell'} on the schematic, {wired}")

    out = Path(options.out)
    netlist = out / f"{TOP}.spice"
    config = out / f"{TOP}.toml"
    report = out / "wiring.txt"
    netlist_text = compose(block, views, wires, title)
    config_text = scratch_config(options.config, relative(netlist))

    out.mkdir(parents=True, exist_ok=True)
    netlist.write_text(netlist_text)
    config.write_text(config_text)
    report.unlink(missing_ok=True)
    print(title)
    if wires:
        report.write_text(table(wires, metal) + "\n")
        print(report.read_text(), end="")
    print(f"wrote {netlist} and {config}")
    return 0


def show(options):
    corners = [corner for corner in options.corners.split(",") if corner]
    print(figure_table(figures(options.run, options.bench, corners)))
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m selmora.xblock", description=__doc__.split("\n\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("write", help="write the netlist and the scratch configuration")
    netlist.add_argument("--cells", default="all", help="cells from the views: all, none or a list with commas")
    netlist.add_argument("--views", type=Path, default=VIEWS, help="folder of CELL.spice views (or build/extracted)")
    netlist.add_argument("--no-wiring", dest="wiring", action="store_false", help="leave out the wiring capacitance")
    netlist.add_argument("--schematic", type=Path, default=SCHEMATIC, help="the block's netlist from selmora.build")
    netlist.add_argument("--gds", type=Path, default=GDS, help="folder of the cells' CELL.gds")
    netlist.add_argument("--tech", type=Path, help="Magic tech file (default: the kit's under $PDK_ROOT)")
    netlist.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration to copy")
    netlist.add_argument("--out", type=Path, default=OUT)

    run = commands.add_parser("figures", help="print a bench's figures per corner from a signoff sim run")
    run.add_argument("--run", type=Path, required=True, help="the --out folder of signoff sim")
    run.add_argument("--bench", required=True)
    run.add_argument("--corners", required=True, help="corners with commas between them")

    options = parser.parse_args(arguments)
    try:
        return write(options) if options.command == "write" else show(options)
    except XblockError as error:
        print(f"selmora.xblock: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
