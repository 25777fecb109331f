"""Places a schematic's devices in guarded rows and joins its nets with met2 tracks and met3 straps.

Devices of one kind and body share a group inside one guard ring, one row per finger width and
length or more. Groups and passives are stacked in one column. A net that lands on more than one
track, or on a track and a ring, is joined by a met3 strap over its own group where it can, and
otherwise by one strap beside the column.
"""

from dataclasses import dataclass, field

import klayout.db as kdb

from .cell import Cell
from .isolation import OVERLAP_INSIDE, OVERLAP_OUTSIDE, _row_box, deep_nwell
from .mos import (HEAD_TOP, REGION, TRACK, TRACK_PITCH, VIA, VIA2, add_devices, channel_reach, check_kit, draw_row, finish_tracks, nm,
                  rule_nm)
from .ring import CLEARANCE, TAP_WIDTH, nwell_ring, ptap_ring, tap_strips
from .rules import KIT
from .schematic import Capacitor, Mos, Resistor

ROW_GAP = 1200          # facing channels of two rows, with a tap strip between them
GROUP_GAP = 2500        # between the outer shapes of two groups or passives
ISOLATION_GAP = 5000    # around a deep n-well, which other n-well must clear by 4.5 um
# An n-well on a net other than VDD would join the core's deep n-well, so such a group is drawn
# at the cell's upper or lower edge, this far from the rest: the deep n-well's 3 um past the
# rings and its 4.5 um to other n-well (nwell.7), with room to spare.
OUTSIDE_GAP = 10000
PASSIVE_RING = CLEARANCE + TAP_WIDTH + rule_nm("hvdifftap.22")    # the passives' ring above them, with its hvi
STRAP = 330
SHIELD_PITCH = 1000     # track pitch of a shielded row: track, shield, track with 0.18 um between
STRAP_PITCH = 700
LOCAL_PITCH = 1400      # between straps over a group, which run beside each other for the group's height
STRAP_MARGIN = 1500     # column to the first strap, past capm.2b_a's 1.2 um

# what a ring adds outside its inner box: tap, then hvi, n-well or the isolation band
RING_MARGIN = {"ptap": TAP_WIDTH + rule_nm("hvdifftap.22"), "nwell": TAP_WIDTH + rule_nm("hvdifftap.19"),
               "isolated": TAP_WIDTH + rule_nm("hvdifftap.20") + OVERLAP_INSIDE + OVERLAP_OUTSIDE}


@dataclass
class Group:
    """Devices that share one guard ring: rows of (device, fingers) chunks, left to right."""
    kind: str
    body: str
    rows: list
    guards: str
    ring: str = ""              # "ptap", "nwell" or "isolated"; default from the kind
    dummies: int = 1
    well: str = "VDD"           # n-well net of an isolated group
    outside: str = ""           # "top" or "bottom": at that edge of the cell, outside the core's deep n-well
    shields: bool = False       # a met2 line on the body between neighbouring tracks below each row

    def ring_kind(self):
        return self.ring or ("ptap" if self.kind == "n" else "nwell")


@dataclass
class Placed:
    """A placed item: its tracks, outer box and rings."""
    tracks: list
    box: kdb.Box
    rings: list = field(default_factory=list)
    isolated: bool = False
    local: bool = False         # a device group, over which a net may be strapped
    outside: bool = False       # a group outside the core's deep n-well


def chunk_regions(chunks, devices):
    """Gates and regions of one row of chunks, with breaks where neighbours share no net.

    Each chunk may start on its source or its drain; the orientation is chosen so that as many
    neighbours as possible share a region.
    """
    options = []
    for name, count in chunks:
        device = devices[name]
        if count < 1:
            raise ValueError(f"chunk of {name} has {count} fingers")
        ends = []
        for start, other in ((device.source, device.drain), (device.drain, device.source)):
            ends.append((start, start if count % 2 == 0 else other))
        options.append(ends)

    # fewest breaks, by dynamic programming over the two orientations of each chunk
    cost = [(0, [0]), (0, [1])]
    for index in range(1, len(chunks)):
        step = []
        for choice in range(2):
            start = options[index][choice][0]
            best = min(((total + (options[index - 1][path[-1]][1] != start), path) for total, path in cost),
                       key=lambda item: item[0])
            step.append((best[0], best[1] + [choice]))
        cost = step
    _, path = min(cost, key=lambda item: item[0])

    gates, regions = [], []
    for index, ((name, count), choice) in enumerate(zip(chunks, path)):
        device = devices[name]
        start, _ = options[index][choice]
        other = device.drain if start == device.source else device.source
        if regions and regions[-1] != start:
            gates.append(None)
            regions.append(start)
        elif not regions:
            regions.append(start)
        for finger in range(count):
            gates.append((name, device.gate))
            regions.append(other if finger % 2 == 0 else start)
    return gates, regions


def row_plan(chunks, devices, body, dummies, tag):
    """Gates, regions, the device table for add_devices, and the tracks of each side."""
    gates, regions = chunk_regions(chunks, devices)
    table = {name: (devices[name].drain, devices[name].gate, devices[name].source) for name, _ in chunks}
    if dummies:
        left, right = f"MDUM{tag}L", f"MDUM{tag}R"
        gates = [(left, regions[0])] * dummies + gates + [(right, regions[-1])] * dummies
        regions = [regions[0]] * dummies + regions + [regions[-1]] * dummies
        table[left] = (regions[0], regions[0], regions[0])
        table[right] = (regions[-1], regions[-1], regions[-1])
    gate_nets = []
    for gate in gates:
        if gate and gate[1] not in gate_nets:
            gate_nets.append(gate[1])
    region_nets = [net for net in dict.fromkeys(regions) if net not in gate_nets]
    sides = {net: ("top",) for net in gate_nets}
    sides.update({net: ("bottom",) for net in region_nets})
    return gates, regions, table, sides, {"top": gate_nets, "bottom": region_nets}


def draw_group(cell, group, devices, y_top, x0=0):
    """Draws a group with the outer edge of its ring at y_top and its rows downward; returns Placed."""
    for name in {name for chunks in group.rows for name, _ in chunks}:
        if devices[name].body != group.body or devices[name].kind != group.kind:
            raise ValueError(f"device {name} ({devices[name].kind}fet on {devices[name].body}) is not of group "
                             f"{group.guards} ({group.kind}fet on {group.body})")
    kind = group.ring_kind()
    margin = RING_MARGIN[kind]
    rows, strips = [], []
    y_channel = y_top - margin - CLEARANCE      # top edge of the next row's top channel
    for index, chunks in enumerate(group.rows):
        sizes = {(devices[name].width, devices[name].length) for name, _ in chunks}
        if len(sizes) != 1:
            raise ValueError(f"row {index} of group {group.guards} mixes finger sizes {sorted(sizes)}")
        width, length = sizes.pop()
        tag = "".join(part[:1].upper() for part in group.guards.split()) + f"{len(cell.devices)}R{index}"
        gates, regions, table, sides, order = row_plan(chunks, devices, group.body, group.dummies, tag)
        pitch = SHIELD_PITCH if group.shields else TRACK_PITCH
        if rows:
            gap_top = rows[-1].core.bottom + HEAD_TOP - rows[-1].reach("bottom")
            strips.append(gap_top - ROW_GAP // 2)
            y_channel = gap_top - ROW_GAP
        y0 = y_channel - channel_reach(len(order["top"]), pitch) - nm(width)
        y0 -= y0 % 5
        row = draw_row(cell, group.kind, width, length, gates, regions, sides, order, x0=x0, y0=y0,
                       track_pitch=pitch)
        add_devices(cell, group.kind, width, length, [row], table, group.body)
        rows.append(row)

    content = kdb.Box()
    for row in rows:
        content += _row_box(row)
    inner = content.enlarged(CLEARANCE, CLEARANCE)
    inner = kdb.Box(inner.left, inner.bottom, inner.right, y_top - margin)
    if kind == "ptap":
        rings = [ptap_ring(cell, group.body, group.guards, inner)]
    elif kind == "nwell":
        rings = [nwell_ring(cell, group.body, group.guards, inner, filled=True)]
    elif kind == "isolated":
        inner_ring, outer_ring, _ = deep_nwell(cell, group.body, group.well, group.guards, inner)
        rings = [inner_ring, outer_ring]
    else:
        raise ValueError(f"ring kind {kind!r} is not ptap, nwell or isolated")
    finish_tracks(cell, rows, rings[0], group.body)
    if group.shields:
        shield_tracks(cell, rows, rings[0])
    if strips:
        tap_strips(cell, rings[0], strips, "ntap" if kind == "nwell" else "ptap")
    tracks = [track for row in rows for track in row.tracks.values()]
    return Placed(tracks, inner.enlarged(margin, margin), rings, local=True)


def shield_tracks(cell, rows, ring):
    """Met2 lines on the ring's net between neighbouring tracks below each row, tied to the ring.

    A DAC's bit nodes each reach a track below their rows. Neighbouring tracks of an on and an
    off bit would couple the dump's swing into the bit that is on, so each pair is split by a
    quiet line.
    """
    left, right = ring.inner.left - ring.width // 2, ring.inner.right + ring.width // 2
    edge = VIA // 2 + rule_nm("m2.5")
    for row in rows:
        ys = sorted(track.y for (_, side), track in row.tracks.items() if side == "bottom")
        for upper, lower in zip(ys[1:], ys):
            y = (upper + lower) // 2
            y -= y % 5
            cell.box("met2", left - edge, y - TRACK // 2, right + edge, y + TRACK // 2)
            for x in (left, right):
                cell.square("via", x, y, VIA)


def draw_passive(cell, element, y_top, x0=0):
    """A resistor or capacitor with its top edge at y_top; returns Placed."""
    from .passive import draw_capacitor, draw_resistor

    def draw(target, y0):
        if isinstance(element, Resistor):
            return draw_resistor(target, element.kind, element.width, element.length, element.first,
                                 element.second, x0=x0, y0=y0)
        return draw_capacitor(target, element.width, element.length, element.count, element.top, element.bottom,
                              x0=x0, y0=y0)

    height = draw(Cell("measure"), 0).core.top
    drawn = draw(cell, y_top - height)
    return Placed(list(drawn.tracks.values()), drawn.core)


def join(cell, items):
    """Joins every net that has two or more tracks or rings with met3 straps.

    A net whose tracks all lie in one device group and overlap gets one strap over that group,
    at an x that clears the tracks' vias and the other straps, so its tracks need no extension.
    Every other net runs out on its tracks to one strap beside the column, on the side nearer
    to its tracks, and only as far as that strap.
    """
    members = {}
    for number, item in enumerate(items):
        for track in item.tracks:
            members.setdefault(track.net, ([], [], set()))[0].append(track)
            members[track.net][2].add(number)
        for ring in item.rings:
            members.setdefault(ring.net, ([], [], set()))[1].append(ring)
            members[ring.net][2].add(number)
    joined = [net for net, (tracks, rings, _) in members.items() if len(tracks) + len(rings) > 1]
    left = min(item.box.left for item in items) - STRAP_MARGIN
    right = max(item.box.right for item in items) + STRAP_MARGIN
    middle = (left + right) // 2
    reach = VIA2 // 2 + rule_nm("via2.4a")
    via = VIA2 // 2 + rule_nm("m3.4")
    straps = []
    sides = {"left": 0, "right": 0}
    for net in joined:
        tracks, rings, owners = members[net]
        ys = [track.y for track in tracks]
        x = None
        if not rings and len(owners) == 1 and items[next(iter(owners))].local:
            x = _free_x(tracks, straps, min(ys) - via, max(ys) + via)
        if x is not None:
            straps.append((x, min(ys) - via, max(ys) + via))
            cell.box("met3", x - STRAP // 2, min(ys) - via, x + STRAP // 2, max(ys) + via)
            for y in ys:
                cell.square("via2", x, y, VIA2)
            continue

        centres = [sum(track.extent()) // 2 for track in tracks] + [ring.outer.center().x for ring in rings]
        side = "left" if sum(centres) / len(centres) < middle else "right"
        x = left - sides[side] * STRAP_PITCH if side == "left" else right + sides[side] * STRAP_PITCH
        sides[side] += 1
        for track in tracks:
            start, end = track.extent()
            cell.box("met2", min(x - reach, start), track.y - TRACK // 2, max(x + reach, end), track.y + TRACK // 2)
        for ring in rings:
            y = ring.outer.bottom + ring.width // 2
            y -= y % 5
            ring_x = ring.outer.left + ring.width // 2 if side == "left" else ring.outer.right - ring.width // 2
            edge = VIA // 2 + rule_nm("m2.5")
            cell.box("met2", min(x - reach, ring_x - edge), y - TRACK // 2, max(x + reach, ring_x + edge), y + TRACK // 2)
            cell.square("via", ring_x, y, VIA)
            ys.append(y)
        cell.box("met3", x - STRAP // 2, min(ys) - via, x + STRAP // 2, max(ys) + via)
        for y in ys:
            cell.square("via2", x, y, VIA2)
    return joined


def _free_x(tracks, straps, low, high):
    """An x inside every track, 0.2 um from their vias and LOCAL_PITCH from other straps."""
    margin = VIA2 // 2 + rule_nm("via2.4a") + 100
    start = max(track.extent()[0] for track in tracks) + margin
    end = min(track.extent()[1] for track in tracks) - margin
    vias = [x for track in tracks for x in track.xs]
    for x in range(start - start % 5, end + 1, 25):
        if any(abs(x - via) < 200 for via in vias):
            continue
        if any(abs(x - other) < LOCAL_PITCH and top > low and bottom < high for other, bottom, top in straps):
            continue
        return x
    return None


def place(schematic, groups, passives=None, name=None, first=None, kit=KIT):
    """Draws every element of `schematic` from the groups and the passives (default: all of them).

    `first` is (device names, drawer) for devices drawn by a drawer of their own at the top of
    the column: drawer(cell, devices, y_top) returns a Placed. Returns the cell, whose devices
    are then checked against the schematic's.
    """
    check_kit(kit)
    devices = {element.name: element for element in schematic.elements if isinstance(element, Mos)}
    counted = {}
    for group in groups:
        for chunks in group.rows:
            for device, count in chunks:
                if device not in devices:
                    raise ValueError(f"{schematic.name} has no device {device}")
                counted[device] = counted.get(device, 0) + count
    missing = sorted(set(devices) - set(counted) - set(first[0] if first else ()))
    wrong = sorted(name for name, count in counted.items() if count != devices[name].fingers)
    if missing or wrong:
        raise ValueError(f"{schematic.name}: devices not placed {missing}, finger counts that differ from the "
                         f"schematic {[(name, counted[name], devices[name].fingers) for name in wrong]}")
    if passives is None:
        passives = [element for element in schematic.elements if isinstance(element, (Resistor, Capacitor))]

    cell = Cell(name or schematic.name)
    items = []
    y_top = 0
    pinned = set()
    if first:
        item = first[1](cell, devices, y_top)
        items.append(Placed(list(item.tracks), item.box, list(item.rings)))
        pinned.update(item.pinned)
        cell.current_paths = getattr(item, "segments", [])
    for group in groups:
        if group.outside not in ("", "top", "bottom"):
            raise ValueError(f"group {group.guards}: outside must be top, bottom or empty, not {group.outside!r}")
        if group.outside and group.ring_kind() != "nwell":
            raise ValueError(f"group {group.guards} is outside the deep n-well, so it must be an n-well group")
    cell.outside = []

    def below(gap):
        return items[-1].box.bottom - gap if items else 0

    def outside(group, gap):
        item = draw_group(cell, group, devices, below(gap))
        item.outside = True
        items.append(item)
        cell.outside.append(item.box)

    for group in [group for group in groups if group.outside == "top"]:
        outside(group, GROUP_GAP)
    for group in [group for group in groups if not group.outside]:
        if items and items[-1].outside:
            gap = OUTSIDE_GAP
        elif group.ring_kind() == "isolated" or (items and items[-1].isolated):
            gap = ISOLATION_GAP
        else:
            gap = GROUP_GAP
        item = draw_group(cell, group, devices, below(gap))
        item.isolated = group.ring_kind() == "isolated"
        items.append(item)

    # passives, then a p-tap ring around them on the ground their resistors sit on
    drawn = []
    for index, element in enumerate(passives):
        if items and items[-1].outside:
            gap = OUTSIDE_GAP
        elif items and items[-1].isolated:
            gap = ISOLATION_GAP
        else:
            gap = GROUP_GAP
        item = draw_passive(cell, element, below(gap + (PASSIVE_RING if index == 0 else 0)))
        items.append(item)
        drawn.append(item)
    if drawn:
        bodies = {element.body for element in passives if isinstance(element, Resistor)}
        bodies = bodies or {group.body for group in groups if group.kind == "n" and group.ring_kind() == "ptap"}
        if len(bodies) != 1:
            raise ValueError(f"{schematic.name}: the passives need one substrate net, not {sorted(bodies)}")
        net = bodies.pop()
        inner = kdb.Box()
        for item in drawn:
            inner += item.box
        ring = ptap_ring(cell, net, "passives", inner.enlarged(CLEARANCE, CLEARANCE))
        items.append(Placed([], ring.outer.enlarged(rule_nm("hvdifftap.22"), rule_nm("hvdifftap.22")), [ring]))
    for index, group in enumerate([group for group in groups if group.outside == "bottom"]):
        outside(group, OUTSIDE_GAP if index == 0 else GROUP_GAP)
    join(cell, items)

    # pins: on a track of the net, or the ring's own label
    tracked = {track.net: track for item in items for track in item.tracks}
    ringed = {ring.net for item in items for ring in item.rings}
    for port in schematic.ports:
        if port in tracked:
            track = tracked[port]
            start, end = track.extent()
            x = (start + end) // 2
            x -= x % 5
            cell.pin(port, "met2", kdb.Box(x - 80, track.y - 80, x + 80, track.y + 80))
        elif port not in ringed and port not in pinned:
            raise ValueError(f"port {port} of {schematic.name} reaches no track and no ring")
    cell.ports = list(schematic.ports)
    check_devices(cell, devices)
    return cell


def check_devices(cell, devices):
    """The drawn devices, shorted dummies left out, must be the schematic's, finger for finger."""
    drawn = {}
    for device in cell.devices:
        if device.drain == device.source and device.name not in devices:
            continue
        key = (device.drain, device.gate, device.source, device.body, device.width, device.length)
        entry = drawn.setdefault(device.name, [key, 0])
        if entry[0] != key:
            raise ValueError(f"device {device.name} is drawn with two sets of nets or sizes")
        entry[1] += device.fingers
    for name, device in devices.items():
        expected = (device.drain, device.gate, device.source, device.body, device.width, device.length)
        if name not in drawn or drawn[name][0] != expected or drawn[name][1] != device.fingers:
            raise ValueError(f"device {name} is drawn as {drawn.get(name)}, not {expected} with {device.fingers} "
                             f"fingers")
    extra = sorted(set(drawn) - set(devices))
    if extra:
        raise ValueError(f"devices drawn that the schematic lacks: {extra}")


# plans

MAX_ROW = 100.0         # um of fingers in one row


def pieces(total, parts):
    """`total` fingers in `parts` chunks that differ by at most one, larger ones outside."""
    if parts < 1 or total < parts:
        raise ValueError(f"{total} fingers do not make {parts} chunks")
    base, extra = divmod(total, parts)
    sizes = [base] * parts
    order = sorted(range(parts), key=lambda index: min(index, parts - 1 - index))
    for index in order[:extra]:
        sizes[index] += 1
    return sizes


def pattern(devices, letters, uneven=False, **names):
    """Chunks for a pattern such as "CABCCBAC": each letter is one chunk of its device's fingers,
    split evenly over the letter's count in the pattern.

    A count that does not split evenly is refused, since the pattern would then lose its common
    centroid. With uneven set it is split as evenly as it goes, the larger chunks outside, for a
    device whose count the sizing sets odd and whose centroid may then sit a fraction of a pitch
    off.
    """
    missing = sorted(set(letters) - set(names))
    if missing:
        raise ValueError(f"pattern {letters} has letters {missing} with no device")
    sizes = {}
    for letter, name in names.items():
        count = letters.count(letter)
        fingers = devices[name].fingers
        if count == 0 or (fingers % count and not uneven):
            raise ValueError(f"{name}'s {fingers} fingers do not split evenly into the {count} places of "
                             f"{letter} in {letters}, so the pattern would lose its common centroid")
        sizes[letter] = pieces(fingers, count)
    used = {letter: 0 for letter in names}
    chunks = []
    for letter in letters:
        chunks.append((names[letter], sizes[letter][used[letter]]))
        used[letter] += 1
    return chunks


def rows_of(chunks, devices, most=None):
    """Splits a chunk list into rows of at most `most` fingers, or by default of at most MAX_ROW um
    of fingers, each finger counted at its own pitch."""
    if most is not None and (type(most) is not int or most < 1):
        raise ValueError(f"a row must hold at least one finger, not {most!r}")

    def pitch(name):
        return 1 if most is not None else devices[name].length + REGION / 1000

    limit = most if most is not None else MAX_ROW
    rows, row, used = [], [], 0
    for name, count in chunks:
        while count:
            take = min(count, max(0, int((limit - used) / pitch(name) + 1e-9)))
            if take == 0:
                if not row:
                    raise ValueError(f"one finger of {name} is longer than a row")
                rows.append(row)
                row, used = [], 0
                continue
            row.append((name, take))
            used += take * pitch(name)
            count -= take
    if row:
        rows.append(row)
    return rows


def whole(devices, *names):
    """Each device as one chunk."""
    return [(name, devices[name].fingers) for name in names]
