"""Simulation view of an extracted cell, with its exactly parallel MOS fingers merged into one instance each."""

import argparse
import math
import re
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

CELLS = ("bias", "linear_transconductor", "current_summer", "square_path", "cube_path", "square_dac", "cube_dac")
MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+", re.I)
SIDES = ("ad", "pd", "as", "ps")
PARAMETERS = {"w", "l", "m", "mult", *SIDES}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
TOLERANCE = 1e-9


class ViewError(ValueError):
    pass


@dataclass
class Card:
    """One SPICE element or dot card with its continuation lines, as written."""
    number: int
    lines: list

    @property
    def text(self):
        return " ".join([self.lines[0], *(line[1:] for line in self.lines[1:])])

    def fail(self, path, reason):
        return ViewError(f"{path}:{self.number}: {reason}: {self.text.strip()}")


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    count: int
    sides: dict

    def key(self):
        # ngspice folds case in node and model names, so we do too when we compare.
        ends = sorted((self.drain.lower(), self.source.lower()))
        return (self.model.lower(), self.width, self.length, self.gate.lower(), self.body.lower(), *ends)


@dataclass
class Subckt:
    name: str
    header: Card
    ports: list
    body: list = field(default_factory=list)
    footer: Card = None

    def devices(self):
        return [item for item in self.body if isinstance(item, Device)]

    def kept(self):
        return [item.text for item in self.body if isinstance(item, Card)]


# reading
def cards(text, path):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not found or found[-1].text.lstrip()[:1] in ("", "*"):
                raise ViewError(f"{path}:{number}: a continuation line with no card before it: {line.strip()}")
            found[-1].lines.append(line)
        else:
            found.append(Card(number, [line]))
    return found


def number(text, card, path, name):
    # Magic writes large values with a suffix (ps=1.30632k). We read the suffixes as ngspice
    # does, where m is milli, and refuse any other trailing letters.
    match = NUMBER.fullmatch(text)
    if not match:
        raise card.fail(path, f"{name}={text} is not a number")
    suffix = (match.group(2) or "").lower()
    value = float(match.group(1)) * SCALES.get(suffix, 1.0)
    if not math.isfinite(value) or value < 0:
        raise card.fail(path, f"{name}={text} is not a finite number of at least zero")
    return value


def device(card, path):
    """The card as a Device when it instantiates a kit MOS we can merge, else None."""
    words = card.text.split()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, assignments = words[1:split], words[split:]
    if not positional or not MOS.fullmatch(positional[-1]):
        return None
    model, nodes = positional[-1], positional[:-1]
    if len(nodes) != 4:
        raise card.fail(path, f"{model} needs four nodes (drain, gate, source, body), not {len(nodes)}")

    values = {}
    for assignment in assignments:
        name, _, text = assignment.partition("=")
        name = name.lower()
        if not name or not text:
            raise card.fail(path, f"{assignment} is not a parameter assignment")
        if name in values:
            raise card.fail(path, f"{name} is given twice")
        values[name] = text

    # A parameter we do not merge (nf, nrd, sa and the like) keeps the device as written.
    if set(values) - PARAMETERS:
        return None
    for name in ("w", "l"):
        if name not in values:
            raise card.fail(path, f"no {name}")
    sizes = {name: number(text, card, path, name) for name, text in values.items()}
    if sizes["w"] <= 0 or sizes["l"] <= 0:
        raise card.fail(path, "w and l must be above zero")

    # An instance with m=k counts as k fingers. The merged instance gets mult equal to its m,
    # because the kit reads mult only in its mismatch terms, which average over the fingers.
    # A mult that differs from m on the way in could not be kept, so we refuse it.
    count = sizes.get("m", 1.0)
    if count < 1 or not count.is_integer():
        raise card.fail(path, f"m={values['m']} is not a whole number of at least 1")
    if "mult" in sizes and sizes["mult"] != count:
        raise card.fail(path, f"mult={values['mult']} differs from m={int(count)}")
    return Device(words[0], *nodes, model, sizes["w"], sizes["l"], int(count),
                  {side: sizes.get(side, 0.0) for side in SIDES})


def read(text, path="netlist"):
    """Cards outside any subckt, in order, and each subckt by name, from the text of a netlist."""
    if not text.strip():
        raise ViewError(f"{path} is empty")
    outside, subckts, open_subckt = [], {}, None
    for card in cards(text, path):
        words = card.text.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if open_subckt:
                raise card.fail(path, f"a .subckt inside {open_subckt.name}, which has no .ends before it")
            if len(words) < 2:
                raise card.fail(path, ".subckt with no name")
            if words[1].lower() in (name.lower() for name in subckts):
                raise card.fail(path, f"a second subckt named {words[1]}")
            open_subckt = Subckt(words[1], card, words[2:])
        elif keyword == ".ends":
            if not open_subckt:
                raise card.fail(path, ".ends with no .subckt before it")
            if len(words) > 1 and words[1].lower() != open_subckt.name.lower():
                raise card.fail(path, f".ends names {words[1]}, but the open subckt is {open_subckt.name}")
            open_subckt.footer = card
            subckts[open_subckt.name] = open_subckt
            open_subckt = None
        elif open_subckt:
            merged = device(card, path) if keyword.startswith("x") else None
            open_subckt.body.append(merged or card)
        else:
            outside.append(card)
    if open_subckt:
        raise ViewError(f"{path}: subckt {open_subckt.name} has no .ends")
    if not subckts:
        raise ViewError(f"{path} has no .subckt")
    return outside, subckts


# merging
def _number(value):
    return format(value, ".12g")


def merge(devices):
    """One device per key, at the place of its first finger, in that finger's orientation.

    Drain and source totals are summed over the fingers as the first one sees them, so a
    swapped finger puts its ad and pd on the source side, and the merged instance carries
    their averages over its count.
    """
    groups = defaultdict(list)
    for finger in devices:
        groups[finger.key()].append(finger)
    merged = {}
    for fingers in groups.values():
        first = fingers[0]
        count = sum(finger.count for finger in fingers)
        totals = defaultdict(list)
        for finger in fingers:
            swapped = finger.drain.lower() != first.drain.lower()
            for side in SIDES:
                kept = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[side] if swapped else side
                totals[kept].append(finger.count * finger.sides[side])
        sides = {side: math.fsum(totals[side]) / count for side in SIDES}
        merged[id(first)] = Device(first.name, first.drain, first.gate, first.source, first.body, first.model,
                                   first.width, first.length, count, sides)
    return merged


def device_line(device):
    sides = " ".join(f"{side}={_number(device.sides[side])}" for side in SIDES)
    return (f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} {sides} "
            f"w={_number(device.width)} l={_number(device.length)} m={device.count} mult={device.count}")


def render(outside, subckts, title):
    """The view's text: every card as it came, each group of fingers as one line where its first finger was."""
    lines = [f"* {title}"]
    subckt_lines = {}
    for subckt in subckts.values():
        merged = merge(subckt.devices())
        body = [*subckt.header.lines]
        for item in subckt.body:
            if isinstance(item, Card):
                body += item.lines
            elif id(item) in merged:
                body.append(device_line(merged[id(item)]))
        body += subckt.footer.lines
        subckt_lines[subckt.name] = body

    # Subckts go back where their .subckt card was among the outside cards.
    order = sorted([(card.number, card.lines) for card in outside] +
                   [(subckt.header.number, subckt_lines[name]) for name, subckt in subckts.items()])
    for _, block in order:
        lines += block
    return "\n".join(lines) + "\n"


# conservation
def check(before, after, path="view"):
    """Raises unless the view keeps every subckt's ports, other cards, finger count per key, gate area
    per model, and diffusion area and perimeter per model on every net, and has one instance per key."""
    if list(before) != list(after):
        raise ViewError(f"{path}: the subckts {list(after)} differ from {list(before)}")
    for name, old in before.items():
        new = after[name]
        if new.ports != old.ports:
            raise ViewError(f"{path}: subckt {name} has ports {new.ports}, not {old.ports}")
        if new.kept() != old.kept():
            raise ViewError(f"{path}: subckt {name} does not keep its other cards as they were")

        for measure, label in ((_gate_area, "gate area"), (_diffusion, "diffusion area or perimeter")):
            was, now = measure(old), measure(new)
            wrong = [key for key in was.keys() | now.keys()
                     if not math.isclose(was.get(key, 0.0), now.get(key, 0.0), rel_tol=TOLERANCE)]
            if wrong:
                key = sorted(wrong)[0]
                raise ViewError(f"{path}: subckt {name} changes the {label} of {key} from "
                                f"{was.get(key, 0.0):.12g} to {now.get(key, 0.0):.12g}")

        was, now = _counts(old), _counts(new)
        if was != now:
            key = sorted(key for key in was.keys() | now.keys() if was[key] != now[key])[0]
            raise ViewError(f"{path}: subckt {name} changes the finger count of {key} from {was[key]} to {now[key]}")
        instances = Counter(device.key() for device in new.devices())
        doubled = sorted(key for key, seen in instances.items() if seen > 1)
        if doubled:
            raise ViewError(f"{path}: subckt {name} still has {instances[doubled[0]]} instances of {doubled[0]}")


def _counts(subckt):
    counts = Counter()
    for device in subckt.devices():
        counts[device.key()] += device.count
    return counts


def _gate_area(subckt):
    terms = defaultdict(list)
    for device in subckt.devices():
        terms[device.model.lower()].append(device.count * device.width * device.length)
    return {model: math.fsum(values) for model, values in terms.items()}


def _diffusion(subckt):
    # Swapped fingers move ad into as, so totals per side do not hold. What each net sees does.
    terms = defaultdict(list)
    for device in subckt.devices():
        model = device.model.lower()
        for net, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            terms[(model, net.lower(), "area")].append(device.count * device.sides[area])
            terms[(model, net.lower(), "perimeter")].append(device.count * device.sides[perimeter])
    return {key: math.fsum(values) for key, values in terms.items()}


# writing
def view_text(text, path="netlist"):
    """The view of a netlist's text, checked against it, and the instance count before and after."""
    outside, before = read(text, path)
    written = render(outside, before, f"{Path(path).name} with its parallel fingers merged by selmora.view")
    _, after = read(written, f"the view of {path}")
    check(before, after, path)
    return written, _instances(before), _instances(after)


def _instances(subckts):
    return sum(1 for subckt in subckts.values() for item in subckt.body
               if isinstance(item, Device) or item.text.lstrip()[:1].lower() == "x")


def write_view(source, target):
    source, target = Path(source), Path(target)
    try:
        text = source.read_text()
    except OSError as error:
        raise ViewError(f"cannot read {source}: {error.strerror}") from None
    written, before, after = view_text(text, source)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(written)
    return before, after


# command
def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", metavar="IN OUT", help="one extracted netlist and its view")
    parser.add_argument("--cells", help=f"comma-separated cells, by default {','.join(CELLS)}")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/views")
    options = parser.parse_args(arguments)

    if options.netlists:
        if len(options.netlists) != 2 or options.cells:
            parser.error("give either IN.spice OUT.spice or --cells")
        pairs = [tuple(options.netlists)]
    else:
        names = options.cells.split(",") if options.cells else list(CELLS)
        unknown = [name for name in names if name not in CELLS]
        if unknown:
            parser.error(f"unknown cell {', '.join(unknown)}; the cells are {', '.join(CELLS)}")
        pairs = [(Path(options.extracted) / f"{name}.spice", Path(options.out) / f"{name}.spice") for name in names]

    for source, target in pairs:
        start = time.perf_counter()
        try:
            before, after = write_view(source, target)
        except ViewError as error:
            raise SystemExit(f"selmora.view: {error}") from None
        seconds = time.perf_counter() - start
        print(f"{Path(source).stem}: {before} instances before, {after} after, {seconds:.2f} s, {target}")


if __name__ == "__main__":
    main()
