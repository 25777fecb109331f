"""The output legs and the summer cascode: the rows that carry the laser current, with their plates.

Each row pair holds cascode fingers (MSC) right above leg fingers (MLEG) of the same pitch, so the
summing node is a short vertical strap from each cascode source to the leg drain under it, joined by
a met1 and met2 bar between the rows. Drains of the cascode rise through via stacks to a met3 plate
and a met4 stripe per row, and the stripes meet in two met4 spines and a bar, which carry the laser
current to OUT. Leg sources rise to met3 plates and met4 islands under one met5 sheet on VSS.
"""

from dataclasses import dataclass, field

import klayout.db as kdb

from .cell import Device
from .mos import (CHANNEL_GAP, DEVICES, HEAD_TOP, MCON, REGION, STUB, TRACK, TRACK_PITCH, ContactColumn, Track,
                  check_size, gate_head, track_metal)
from .place import pieces
from .rules import VIA, VIA2, nm, rule_nm
from .ring import CLEARANCE, ptap_ring, tap_strips

STRIP = 550             # met1 and met2 over each source or drain region
BAR_GAP = 2000          # cascode diffusion to leg diffusion, with the summing bar between
BAR_MARGIN = 300        # bar to the diffusion edges
PAIR_GAP = 1600         # one pair's last track to the next pair's first, with a tap strip between
PLATE_MARGIN = 500      # plate past the last track of its channel
SPINE_GAP = 1500        # widest row to the spines, and the islands to the spines
RING_GAP = 1000         # between the two rings, for psdm.1 between their implants
VIA3 = 200
VIA3_SPACE = 200
VIA4 = 800
VIA4_SPACE = 800
VIA4_IN_MET5 = 310
VIA2_SPACE = 200
SPINE_WIDTH = 34.0      # um of met4 on each side and of the OUT bar, for the whole peak on either
VIA_SPACE = 170


@dataclass
class Leg:
    """What the placer needs from the drawn legs: tracks, extent, rings and the segment widths."""
    tracks: list
    box: kdb.Box
    rings: list
    segments: list = field(default_factory=list)    # (segment, layers, width um, share of the peak)
    pinned: tuple = ()


def via_array(cell, layer, box, size, space):
    """Squares of `size` at `size + space` pitch, centred in `box`; returns the count."""
    pitch = size + space
    columns = (box.width() - size) // pitch + 1
    rows = (box.height() - size) // pitch + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {layer} cut in {box}")
    left = box.left + (box.width() - size - (columns - 1) * pitch) // 2
    bottom = box.bottom + (box.height() - size - (rows - 1) * pitch) // 2
    left -= left % 5
    bottom -= bottom % 5
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            cell.box(layer, x, y, x + size, y + size)
    return columns * rows


def leg_rows(cascode, leg, mirror_input, rows):
    """Finger counts of each row pair: (cascode, leg left, input, leg right).

    The input device sits in the middle of each leg row and is spread from the middle row
    outward, so the mirror's centroid is the array's.
    """
    if type(rows) is not int or rows < 1 or rows > cascode:
        raise ValueError(f"{rows!r} rows of pairs for {cascode} cascode fingers: each pair needs a cascode finger")
    cascodes = pieces(cascode, rows)
    legs = pieces(leg, rows)
    inputs = [0] * rows
    order = sorted(range(rows), key=lambda index: (abs(index - (rows - 1) / 2), index))
    for step in range(mirror_input):
        inputs[order[step % rows]] += 1
    plan = []
    for index in range(rows):
        if cascodes[index] > legs[index]:
            raise ValueError(f"row {index} has {cascodes[index]} cascode fingers over {legs[index]} leg fingers")
        left = legs[index] // 2
        plan.append((cascodes[index], left, inputs[index], legs[index] - left))
    return plan


def leg_slots(left, inputs, right, leg, mirror_input):
    """Fingers of one leg row, with None for a break, and the net of every region.

    The row starts on the summing node, or on ground when it starts with an input finger. A break
    is put in wherever the next finger cannot share the region before it, as after an odd count of
    input fingers.
    """
    out_of = {leg.name: (leg.drain, leg.source), mirror_input.name: (mirror_input.source, mirror_input.drain)}
    names = [leg.name] * left + [mirror_input.name] * inputs + [leg.name] * right
    if not names:
        raise ValueError("a leg row needs at least one finger")
    slots, regions = [], [leg.drain if names[0] == leg.name else mirror_input.source]
    for name in names:
        ends = out_of[name]
        if regions[-1] not in ends:
            slots.append(None)
            regions.append(leg.source)
        slots.append(name)
        regions.append(ends[1] if regions[-1] == ends[0] else ends[0])
    return slots, regions


def draw_legs(cell, devices, rows, y_top, x0=0):
    """Draws MSC, MLEG and MGI of `devices` in `rows` row pairs under y_top; returns a Leg.

    devices: name -> schematic Mos for MSC (OUT, VCASC, SUM), MLEG (SUM, G, VSS) and MGI (X, G, VSS).
    """
    missing = [name for name in ("MSC", "MLEG", "MGI") if name not in devices]
    if missing:
        raise ValueError(f"the legs need devices {missing}")
    cascode, leg, mirror_input = devices["MSC"], devices["MLEG"], devices["MGI"]
    for device in (cascode, leg, mirror_input):
        check_size("n", device.width, device.length)
    if len({(device.width, device.length) for device in (cascode, leg, mirror_input)}) != 1:
        raise ValueError("the cascode, the leg and its input must share one finger size")
    if cascode.source != leg.drain or leg.source != mirror_input.source or leg.gate != mirror_input.gate:
        raise ValueError("the legs must run from the cascode through the leg to ground, the input beside the leg")
    out, total, ground = cascode.drain, leg.drain, leg.source
    w, l = nm(cascode.width), nm(cascode.length)
    pitch = l + REGION
    plan = leg_rows(cascode.fingers, leg.fingers, mirror_input.fingers, rows)
    column = ContactColumn(w)
    strip_low, strip_high = column.metal_low, column.metal_high

    # ground between the gate line and the input's drain, to keep X off G
    bottom_nets = [leg.gate, ground, mirror_input.drain]
    top_reach = HEAD_TOP + CHANNEL_GAP + TRACK
    layouts = [leg_slots(left, inputs, right, leg, mirror_input) for _, left, inputs, right in plan]
    widest = max(len(slots) for slots, _ in layouts) * pitch + REGION
    tracks, plates, strips = [], [], []
    counted = {cascode.name: 0, leg.name: 0, mirror_input.name: 0}
    y = y_top
    content = kdb.Box()

    def gate(x_left, y0, side, track_y):
        x = x_left + l // 2
        licon_y = gate_head(cell, x_left, l, y0, w, side)
        landing = MCON // 2 + rule_nm("m1.5")
        reach = VIA // 2 + rule_nm("via.5a")
        if side == "top":
            cell.box("met1", x - STUB // 2, licon_y - landing, x + STUB // 2, track_y + reach)
        else:
            cell.box("met1", x - STUB // 2, track_y - reach, x + STUB // 2, licon_y + landing)
        cell.square("via", x, track_y, VIA)
        return x

    def diffusion(x_left, x_right, y0):
        cell.box("diff", x_left, y0, x_right, y0 + w)

    def implants(x_left, x_right, y0):
        # one implant over the whole row, so that breaks and gaps between runs leave no notch
        enclose = rule_nm("nsd.5a")
        tip = rule_nm("hvntm.3")
        cell.box("nsdm", x_left - enclose, y0 - enclose, x_right + enclose, y0 + w + enclose)
        cell.box("hvntm", x_left - tip, y0 - tip, x_right + tip, y0 + w + tip)

    def strip(x, y0, low, high, top_via):
        for layer in ("met1", "met2"):
            cell.box(layer, x - STRIP // 2, low, x + STRIP // 2, high)
        inset = rule_nm("via.5a")
        cuts = kdb.Box(x - STRIP // 2 + inset, y0 + strip_low + inset, x + STRIP // 2 - inset, y0 + strip_high - inset)
        via_array(cell, "via", cuts, VIA, VIA_SPACE)
        if top_via:
            via_array(cell, "via2", cuts, VIA2, VIA2_SPACE)

    pair_gaps = []
    for number, ((cascodes, _, _, _), (slots, regions)) in enumerate(zip(plan, layouts)):
        # heights, top down: cascode gate track, cascode row, bar, leg row, leg tracks
        cascode_track = y - TRACK // 2
        cascode_y0 = y - top_reach - w
        cascode_y0 -= cascode_y0 % 5
        leg_y0 = cascode_y0 - BAR_GAP - w
        leg_tracks = [leg_y0 - HEAD_TOP - CHANNEL_GAP - TRACK // 2 - index * TRACK_PITCH
                      for index in range(len(bottom_nets))]
        row_bottom = leg_tracks[-1] - TRACK // 2
        row_left = x0 + (widest - (len(slots) * pitch + REGION)) // 2
        row_left -= row_left % 5
        finger_x = [row_left + index * pitch + REGION for index in range(len(slots))]
        region_x = [row_left + index * pitch + REGION // 2 for index in range(len(regions))]

        # leg row, split at breaks
        start = row_left
        for index, name in enumerate(slots):
            if name is None:
                diffusion(start, finger_x[index], leg_y0)
                start = finger_x[index] + l
            else:
                gate(finger_x[index], leg_y0, "bottom", leg_tracks[0])
                counted[name] += 1
        diffusion(start, finger_x[-1] + l + REGION, leg_y0)
        implants(row_left, finger_x[-1] + l + REGION, leg_y0)

        # cascode fingers over the middle leg fingers, in runs of one diffusion each
        positions = [index for index, name in enumerate(slots) if name == leg.name]
        skip = len(positions) - cascodes
        chosen = positions[skip // 2: skip // 2 + cascodes]
        runs = []
        for position in chosen:
            if runs and position == runs[-1][-1] + 1:
                runs[-1].append(position)
            else:
                runs.append([position])
        cascode_regions = {}
        implants(finger_x[runs[0][0]] - REGION, finger_x[runs[-1][-1]] + l + REGION, cascode_y0)
        for run in runs:
            diffusion(finger_x[run[0]] - REGION, finger_x[run[-1]] + l + REGION, cascode_y0)
            for position in run:
                gate(finger_x[position], cascode_y0, "top", cascode_track)
                counted[cascode.name] += 1
                for side in (position, position + 1):
                    cascode_regions[side] = total if regions[side] == total else out

        # region metal: the summing node through the bar, OUT and VSS up to their plates
        bar_top = cascode_y0 - BAR_MARGIN
        bar_bottom = leg_y0 + w + BAR_MARGIN
        for index, net in enumerate(regions):
            x = region_x[index]
            column.draw(cell, x, leg_y0)
            low, high = leg_y0 + strip_low, leg_y0 + strip_high
            strip(x, leg_y0, low, bar_bottom + 5 if net == total else high, net == ground)
            if net in (ground, mirror_input.drain):
                track_y = leg_tracks[bottom_nets.index(net)]
                cell.box("met1", x - STUB // 2, track_y - VIA // 2 - rule_nm("via.5a"), x + STUB // 2, low + 5)
                cell.square("via", x, track_y, VIA)
        for index, net in cascode_regions.items():
            x = region_x[index]
            column.draw(cell, x, cascode_y0)
            low, high = cascode_y0 + strip_low, cascode_y0 + strip_high
            strip(x, cascode_y0, bar_top - 5 if net == total else low, high, net == out)
        bar = kdb.Box(region_x[0] - STRIP // 2, bar_bottom, region_x[-1] + STRIP // 2, bar_top)
        for layer in ("met1", "met2"):
            cell.box(layer, bar.left, bar.bottom, bar.right, bar.top)
        inset = rule_nm("via.5a")
        via_array(cell, "via", bar.enlarged(-inset, -inset), VIA, VIA_SPACE)
        strips.append(bar)
        tracks.append(Track(total, "bar", (bar.bottom + bar.top) // 2 // 5 * 5, [bar.left + 200, bar.right - 200]))

        # tracks
        tracks.append(track_metal(cell, Track(cascode.gate, "top", cascode_track,
                                              [finger_x[position] + l // 2 for position in chosen])))
        xs = {net: [] for net in bottom_nets}
        xs[leg.gate] = [finger_x[index] + l // 2 for index, name in enumerate(slots) if name]
        for index, net in enumerate(regions):
            if net in (ground, mirror_input.drain):
                xs[net].append(region_x[index])
        for net, track_y in zip(bottom_nets, leg_tracks):
            if xs[net]:
                tracks.append(track_metal(cell, Track(net, "bottom", track_y, xs[net])))

        # plates: OUT over the cascode row and its channel, VSS over the leg row and its channels
        span = (region_x[0] - STRIP // 2, region_x[-1] + STRIP // 2)
        plates.append(("out", kdb.Box(span[0], cascode_y0 + strip_low - 100, span[1], y + PLATE_MARGIN - TRACK)))
        plates.append(("ground", kdb.Box(span[0], row_bottom - PLATE_MARGIN + TRACK, span[1],
                                         leg_y0 + strip_high + 100)))
        tip = rule_nm("hvntm.3")
        content += kdb.Box(row_left - tip, row_bottom, finger_x[-1] + l + REGION + tip, y)
        y = row_bottom - PAIR_GAP
        pair_gaps.append(row_bottom - PAIR_GAP // 2)

    # current paths, as shares of the laser's peak current
    per_cascode = 1 / cascode.fingers
    per_leg = 1 / leg.fingers
    out_plate = plates[0][1].height() / 1000
    ground_plate = plates[1][1].height() / 1000
    bar_height = (strips[0].height()) / 1000
    unshared = max(left + right - cascodes for cascodes, left, _, right in plan)
    widest_cascode = max(cascodes for cascodes, *_ in plan)
    widest_leg = max(left + right for _, left, _, right in plan)
    strip = STRIP / 1000
    segments = [
        ("cascode drain strip, one region of two fingers", "met1 + met2", strip, 2 * per_cascode),
        ("cascode source strip to the summing bar", "met1 + met2", strip, 2 * per_cascode),
        ("summing bar, leg fingers with no cascode above", "met1 + met2", bar_height, unshared * per_leg),
        ("leg drain strip from the summing bar", "met1 + met2", strip, 2 * per_leg),
        ("leg source strip, one region of two fingers", "met1 + met2", strip, 2 * per_leg),
        ("OUT plate over a cascode row, all of the row to one end", "met3", out_plate, widest_cascode * per_cascode),
        ("OUT stripe over a cascode row, all of the row to one end", "met4", out_plate, widest_cascode * per_cascode),
        ("OUT spine, all of the current (the exit may be on either side)", "met4", SPINE_WIDTH, 1.0),
        ("OUT bar, all of the current", "met4", SPINE_WIDTH, 1.0),
        ("VSS plate over a leg row, all of the row to one end", "met3", ground_plate, widest_leg * per_leg),
        ("VSS island over a leg row, all of the row to one end", "met4", ground_plate, widest_leg * per_leg),
        ("VSS sheet over the array, all of the current", "met5", None, 1.0),
    ]

    for name, count in counted.items():
        if count != devices[name].fingers:
            raise ValueError(f"{name}: {count} fingers drawn against {devices[name].fingers}")
        device = devices[name]
        cell.devices.append(Device(name=name, model=DEVICES["n"]["model"], drain=device.drain, gate=device.gate,
                                   source=device.source, body=device.body, width=device.width,
                                   length=device.length, fingers=count))
    cell.pin(total, "met2", strips[0])
    return _finish(cell, tracks, plates, content, pair_gaps[:-1], out, ground, total, segments)


def _finish(cell, tracks, plates, content, gaps, out, ground, total, segments):
    for kind, plate in plates:
        cell.box("met3", plate.left, plate.bottom, plate.right, plate.top)
        via_array(cell, "via3", plate.enlarged(-200, -200), VIA3, VIA3_SPACE)

    # met4: OUT stripes joined by spines and a bar; VSS islands with via4 up to the met5 sheet
    spine = nm(SPINE_WIDTH)
    left_spine, right_spine = content.left - SPINE_GAP, content.right + SPINE_GAP
    stripes = [plate for kind, plate in plates if kind == "out"]
    for plate in stripes:
        cell.box("met4", left_spine, plate.bottom, right_spine, plate.top)
    for kind, plate in plates:
        if kind == "ground":
            cell.box("met4", plate.left, plate.bottom, plate.right, plate.top)
            via_array(cell, "via4", plate.enlarged(-VIA4_IN_MET5, -VIA4_IN_MET5), VIA4, VIA4_SPACE)
    top = max(plate.top for plate in stripes)
    bottom = min(plate.bottom for _, plate in plates)
    bar = kdb.Box(left_spine - spine, top, right_spine + spine, top + spine)
    for box in (kdb.Box(left_spine - spine, bottom, left_spine, top), kdb.Box(right_spine, bottom, right_spine + spine,
                                                                             top), bar):
        cell.box("met4", box.left, box.bottom, box.right, box.top)
    sheet = kdb.Box(content.left, bottom, content.right, top)
    cell.box("met5", sheet.left, sheet.bottom, sheet.right, sheet.top)
    cell.pin(out, "met4", bar)
    cell.pin(ground, "met5", sheet)

    # two p-tap rings on VSS, with tap strips between the row pairs
    ring = ptap_ring(cell, ground, "output legs", content.enlarged(CLEARANCE, CLEARANCE))
    outer = ptap_ring(cell, ground, "output legs outer", ring.outer.enlarged(RING_GAP, RING_GAP))
    if gaps:
        tap_strips(cell, ring, gaps)
    segments = [(name, layers, width if width is not None else sheet.width() / 1000, share)
                for name, layers, width, share in segments]
    return Leg(tracks, outer.outer.enlarged(rule_nm("hvdifftap.22"), rule_nm("hvdifftap.22")) + bar, [ring, outer],
               segments, (out, ground, total))




# our electromigration limits for the kit's aluminium, mA per um of width
LIMITS = {"met1": 0.65, "met2": 0.65, "met3": 1.5, "met4": 1.5, "met5": 2.3}


def limit_ma(layers, width):
    """Current that `width` um of each of the stacked layers carries together."""
    names = [name.strip() for name in layers.split("+")]
    unknown = [name for name in names if name not in LIMITS]
    if unknown or width <= 0:
        raise ValueError(f"no electromigration limit for {layers!r} at {width} um")
    return sum(LIMITS[name] for name in names) * width


def read_peaks(folder, bench="op"):
    """The laser's peak current of every run of a bench, from laser_peak_ma in each run's command.log."""
    import math
    import re
    from pathlib import Path

    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise ValueError(f"no {bench} run in {folder}")
    peaks = {}
    for run in runs:
        log = run / "command.log"
        if not log.is_file():
            raise ValueError(f"{run} holds no command.log")
        found = re.findall(r"(?m)^laser_peak_ma = (\S+)$", log.read_text())
        if len(found) != 1:
            raise ValueError(f"{log} prints laser_peak_ma {len(found)} times, not once")
        try:
            peak = float(found[0])
        except ValueError:
            peak = math.nan
        if not math.isfinite(peak):
            raise ValueError(f"{log}: laser_peak_ma {found[0]!r} is not a number")
        peaks[run.name] = peak
    return peaks


def greatest_peak(folders):
    """(peak mA, bench, run) of the largest laser_peak_ma over every bench's runs.

    Mismatch samples (tt_sample_1 and so on) count towards the peak, but only the process
    corners must be the same in every bench.
    """
    import re

    found = {bench: read_peaks(folder, bench) for bench, folder in folders.items()}
    corners = {bench: {run for run in peaks if not re.search(r"_sample_\d+$", run)} for bench, peaks in found.items()}
    if len({frozenset(names) for names in corners.values()}) != 1:
        listed = "; ".join(f"{bench}: {', '.join(sorted(names))}" for bench, names in corners.items())
        raise ValueError(f"the benches ran different corners ({listed})")
    candidates = [(peak, bench, run) for bench, peaks in found.items() for run, peak in peaks.items()]
    return max(candidates, key=lambda candidate: candidate[0])


def table(segments, peak):
    """Markdown rows of each segment: width, peak current, limit and their ratio."""
    lines = ["| Segment | Metal | Width (um) | Peak current (mA) | Limit (mA) | Ratio |", "|---|---|---|---|---|---|"]
    worst = 0.0
    for name, layers, width, share in segments:
        current = share * peak
        limit = limit_ma(layers, width)
        worst = max(worst, current / limit)
        lines.append(f"| {name} | {layers} | {width:.2f} | {current:.2f} | {limit:.2f} | {current / limit:.2f} |")
    return lines, worst


def current_paths():
    # imported here, because the summer draws its legs with this module
    from .laser_driver.sizing import load
    from .laser_driver.summer import summer_layout

    return summer_layout(load()).current_paths


def main(arguments=None):
    import argparse

    parser = argparse.ArgumentParser(description="Metal widths of the output legs against the laser's peak current")
    parser.add_argument("--op", required=True, help="folder of the op bench's runs, one per corner")
    parser.add_argument("--twotone", required=True, help="folder of the twotone bench's runs, one per corner")
    arguments = parser.parse_args(arguments)
    try:
        peak, bench, corner = greatest_peak({"op": arguments.op, "twotone": arguments.twotone})
    except ValueError as error:
        raise SystemExit(str(error)) from None
    lines, worst = table(current_paths(), peak)
    print(f"peak {peak:.2f} mA from the {bench} bench at {corner}; worst ratio {worst:.4f}")
    print("\n".join(lines))
    if worst > 1:
        raise SystemExit(f"a segment carries {worst:.4f} times its limit")


if __name__ == "__main__":
    main()
