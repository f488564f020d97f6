#!/usr/bin/env python3
# Converter layout
import math
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "dtc.sp"
OUTPUT = ROOT / "build" / "gds" / "dtc.gds"
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# core rows, from the vss rail at y = 0
DIFF_Y = 0.9
FINGER_MAX = 2.0
TRACK_STEP = 0.8

# unit rows, from the centre of the bus that two mirrored rows share
BUS = 0.07
SWITCH_Y = 0.3
UNIT_GATE_X = 0.6
TRACK_PITCH = 0.4
COLUMNS = 8

# Magic and the KLayout deck keep met3 that is not a MIM's own plate 1.34 um from its capm
# (capm.11, capm.2b), which sets the gap between a unit's source island and the MIM above it.
CAP_GAP = 1.34


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def stack(cell, x, y, low, high):
    """Vias from layer low up to layer high at one point, with their pads."""
    order = ["li", "met1", "met2", "met3", "met4"]
    cut = {"li": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
    pad = {"met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}
    if low in pad:
        square(cell, low, x, y, pad[low])
    for lower, upper in zip(order[order.index(low):order.index(high)], order[order.index(low) + 1:order.index(high) + 1]):
        layer, size = cut[lower]
        square(cell, layer, x, y, size)
        square(cell, upper, x, y, pad[upper])


def diff_contacts(width):
    count = max(1, math.floor((width - 0.08 + 0.17) / 0.34 + 1e-9))
    first = (width - 0.34 * (count - 1)) / 2
    return [first + 0.34 * i for i in range(count)]


def mos(cell, x0, y0, width, fingers, length, kind):
    """Fingers side by side from x0, diffusion from y0; returns column and gate centres."""
    columns = [x0 + 0.145 + i * (0.29 + length) for i in range(fingers + 1)]
    gates = [c + 0.145 + length / 2 for c in columns[:-1]]
    right = columns[-1] + 0.145
    rect(cell, "diff", x0, y0, right, y0 + width)

    # source and drain contacts
    centres = [y0 + c for c in diff_contacts(width)]
    for column in columns:
        for y in centres:
            square(cell, "licon", column, y, 0.17)
        rect(cell, "li", column - 0.085, centres[0] - 0.165, column + 0.085, centres[-1] + 0.165)

    # implant and threshold
    implant = "psdm" if kind == "pfet" else "nsdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    if kind == "lvt":
        rect(cell, "lvtn", gates[0] - length / 2 - 0.18, y0 - 0.18, gates[-1] + length / 2 + 0.18, y0 + width + 0.18)
    return columns, gates, centres


def pin(cell, x, y):
    """li up to met2 with pads narrow enough for a 0.44 um column pitch."""
    square(cell, "mcon", x, y, 0.17)
    rect(cell, "met1", x - 0.13, y - 0.165, x + 0.13, y + 0.165)
    square(cell, "via", x, y, 0.15)
    rect(cell, "met2", x - 0.13, y - 0.165, x + 0.13, y + 0.165)


def drop(cell, x, y):
    """met2 down onto a met3 track."""
    square(cell, "via2", x, y, 0.2)
    rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    square(cell, "met3", x, y, 0.4)


def cut_rows(low, high):
    """mcon centres at their own pitch between two heights."""
    count = max(1, math.floor((high - low - 0.17) / 0.36 + 1e-9) + 1)
    middle = (low + high) / 2
    return [middle + 0.36 * (i - (count - 1) / 2) for i in range(count)]


def poly_contact(cell, x, y):
    rect(cell, "poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    square(cell, "licon", x, y, 0.17)
    square(cell, "npc", x, y, 0.37)


def tap_strip(cell, x0, x1, y, kind):
    rect(cell, "tap", x0 + 0.2, y - 0.205, x1 - 0.2, y + 0.205)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 + 0.075, y - 0.33, x1 - 0.075, y + 0.33)
    rect(cell, "li", x0, y - 0.1, x1, y + 0.1)
    count = max(1, math.floor((x1 - x0 - 0.74) / 0.5) + 1)
    start = (x0 + x1) / 2 - 0.25 * (count - 1)
    for i in range(count):
        square(cell, "licon", start + 0.5 * i, y, 0.17)
        square(cell, "mcon", start + 0.5 * i, y, 0.17)
    rect(cell, "met1", x0, y - 0.24, x1, y + 0.24)


# ---- netlist ----

def read_schematic(path):
    text = path.read_text().replace("\n+", " ")
    if not re.search(r"^\.subckt\s+dtc\s", text, re.M | re.I):
        sys.exit(f"dtc.py: no dtc subcircuit in {path}")
    devices = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] not in "xX":
            continue
        words = line.split()
        if len(words) < 3:
            sys.exit(f"dtc.py: cannot read the line '{line}'")
        plain = [w for w in words if "=" not in w]
        try:
            params = {k: float(v) for k, v in (w.split("=") for w in words if "=" in w)}
        except ValueError:
            sys.exit(f"dtc.py: cannot read the sizes in '{line}'")
        devices.append({"name": plain[0].lower(), "nodes": plain[1:-1], "model": plain[-1], "params": params,
                        "index": len(devices)})
    return devices


def split(devices):
    """Units (switch and MIM) apart from the rest of the block."""
    caps = {d["nodes"][0]: d for d in devices if "cap_mim" in d["model"]}
    units, core = [], []
    for d in devices:
        if d["model"].endswith("nfet_01v8_lvt"):
            drain, gate, source, _ = d["nodes"]
            if source not in caps:
                sys.exit(f"dtc.py: switch {d['name']} has no MIM unit on {source}")
            units.append({"switch": d, "cap": caps[source], "node": drain, "code": gate})
        elif "cap_mim" not in d["model"]:
            core.append(d)
    units.sort(key=lambda u: int(re.sub(r"\D", "", u["code"]) or -1))
    for d in core:
        kind = d["model"].rsplit("__", 1)[-1]
        if kind not in ("nfet_01v8", "pfet_01v8", "res_high_po_0p35"):
            sys.exit(f"dtc.py: no drawing for {d['name']} ({d['model']})")
        body = {"nfet_01v8": "vss", "pfet_01v8": "vdd", "res_high_po_0p35": "vss"}[kind]
        if d["nodes"][-1] != body:
            sys.exit(f"dtc.py: {d['name']} has its body on {d['nodes'][-1]}, not {body}")
        d["kind"] = kind
    return core, units


# ---- transistors, resistors and their tracks ----

def fingers(device):
    w = device["params"]["w"]
    count = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    return count, snap(w / count)


def transistor(cell, device, left, levels, pins):
    """One device from x = left, gate contact at its left; returns its right edge."""
    count, width = fingers(device)
    length = device["params"]["l"]
    drain, gate_net, source, _ = device["nodes"]
    kind = "pfet" if device["kind"] == "pfet_01v8" else "nfet"
    rail = "vdd" if kind == "pfet" else "vss"
    contact_x = left + 0.3
    columns, gates, centres = mos(cell, left + 0.605, DIFF_Y, width, count, length, kind)
    bar = levels["gate"]

    # gate fingers joined above the diffusion
    for g in gates:
        rect(cell, "poly", g - length / 2, DIFF_Y - 0.13, g + length / 2, bar)
    rect(cell, "poly", contact_x - 0.165, bar - 0.165, gates[-1] + length / 2, bar + 0.165)
    poly_contact(cell, contact_x, bar)
    rect(cell, "li", contact_x - 0.165, bar - 0.085, contact_x + 0.165, bar + 0.085)
    if gate_net in ("vdd", "vss"):
        sys.exit(f"dtc.py: {device['name']} has its gate on a supply")
    pin(cell, contact_x, bar)
    pins.setdefault(gate_net, []).append((contact_x, bar))

    # sources on the own rail in li, every other column up to its track
    middle = DIFF_Y + width / 2
    for i, column in enumerate(columns):
        net = source if i % 2 == 0 else drain
        if net == rail:
            end = levels["vdd"] if kind == "pfet" else 0
            rect(cell, "li", column - 0.085, min(end, middle), column + 0.085, max(end, middle))
        elif net in ("vdd", "vss"):
            sys.exit(f"dtc.py: {device['name']} has a {kind} terminal on {net}")
        else:
            pin(cell, column, middle)
            pins.setdefault(net, []).append((column, middle))

    # pull-up well up to the tap strip, across the whole device so that neighbours share it
    right = columns[-1] + 0.145 + 0.4
    if kind == "pfet":
        rect(cell, "nwell", left, DIFF_Y - 0.18, right, levels["vdd"])
    return right


def resistor(cell, device, left, bottom, pins):
    """A res_high_po_0p35 standing in the row above the tracks; returns its right edge."""
    head = 2.08
    length = device["params"]["l"]
    top = bottom + length + 2 * head
    x = left + 1.055
    rect(cell, "poly", x - 0.175, bottom, x + 0.175, top)
    rect(cell, "polyres", x - 0.175, bottom + head, x + 0.175, top - head)
    rect(cell, "rpm", x - 0.635, bottom - 0.2, x + 0.635, top + 0.2)
    rect(cell, "psdm", x - 0.285, bottom - 0.11, x + 0.285, top + 0.11)
    rect(cell, "npc", x - 0.27, bottom - 0.095, x + 0.27, top + 0.095)

    # contact heads
    for low, high in ((bottom, bottom + head), (top - head, top)):
        rect(cell, "licon", x - 0.095, max(low, bottom + 0.08), x + 0.095, min(high, top - 0.08))
        rect(cell, "li", x - 0.175, low, x + 0.175, high)
        count = math.floor((head - 0.37) / 0.36) + 1
        for i in range(count):
            square(cell, "mcon", x, low + 0.185 + 0.36 * i + (0.08 if low == bottom else 0), 0.17)
        rect(cell, "met1", x - 0.125, low + 0.04, x + 0.125, high - 0.04)

    # bottom head down at the centre, top head down beside the body
    first, second, _ = device["nodes"]
    pin_y = bottom + 0.3
    rect(cell, "met1", x - 0.13, pin_y - 0.165, x + 0.13, pin_y + 0.165)
    square(cell, "via", x, pin_y, 0.15)
    rect(cell, "met2", x - 0.13, pin_y - 0.165, x + 0.13, pin_y + 0.165)
    pins.setdefault(first, []).append((x, pin_y))
    side = x + 0.45
    pin_y = top - 0.3
    rect(cell, "met1", x - 0.125, pin_y - 0.165, side + 0.13, pin_y + 0.165)
    square(cell, "via", side, pin_y, 0.15)
    rect(cell, "met2", side - 0.13, pin_y - 0.165, side + 0.13, pin_y + 0.165)
    pins.setdefault(second, []).append((side, pin_y))
    return left + 2.11


def assign_tracks(spans):
    """Lowest free track for each net, taken from the left."""
    ends, tracks = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for t, end in enumerate(ends):
            if end + 0.6 <= low:
                ends[t] = high
                tracks[net] = t
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks, len(ends)


def stage_groups(core, loaded):
    """Core devices split into one group per loaded node, each to be placed beside its own pair.

    A stage is its resistor, the pull-up feeding it, the pull-down on its node and the inverter
    that drives both. The set pulse and latch go ahead of the first stage, and whatever the last
    node drives goes ahead of the last, the clear chain outermost, so that the clear leaves
    both groups on the left while the nodes leave on the right.
    """
    stages, inputs = [], []
    for node in loaded:
        found = [d for d in core if d["kind"] == "res_high_po_0p35" and d["nodes"][1] == node]
        if len(found) != 1:
            sys.exit(f"dtc.py: {len(found)} resistors end on {node}")
        fed = found[0]["nodes"][0]
        pull_up = [d for d in core if d["kind"] == "pfet_01v8" and d["nodes"][0] == fed]
        if len(pull_up) != 1:
            sys.exit(f"dtc.py: no single pull-up on {fed}")
        drive = pull_up[0]["nodes"][1]
        role = {drive: 0, node: 1, fed: 2}
        inputs += [d["nodes"][1] for d in core if d["nodes"][0] == drive]
        members = [d for d in core if d["nodes"][0] in role and d["kind"] != "res_high_po_0p35"] + found
        stages.append(sorted(members, key=lambda d: (3 if d["kind"] == "res_high_po_0p35" else role[d["nodes"][0]], d["index"])))

    # devices after the last node, by their depth along the chain
    taken = {d["name"] for stage in stages for d in stage}
    rest = [d for d in core if d["name"] not in taken]
    back, reached, depth = {}, {loaded[-1]}, 0
    while True:
        depth += 1
        found = [d for d in rest if d["name"] not in back and d["nodes"][1] in reached and d["nodes"][0] != inputs[0]]
        if not found:
            break
        for d in found:
            back[d["name"]] = depth
            reached.add(d["nodes"][0])
    front = [d for d in rest if d["name"] not in back]
    tail = sorted((d for d in rest if d["name"] in back), key=lambda d: (-back[d["name"]], d["index"]))
    stages[0] = front + stages[0]
    stages[-1] = tail + stages[-1]
    return stages


def row_width(devices):
    x = 0.2
    for device in devices:
        if device["kind"] == "res_high_po_0p35":
            x += 2.11
        else:
            count, _ = fingers(device)
            x += 1.295 + count * (0.29 + device["params"]["l"])
    return x + 0.2


def core_cell(lib, name, devices, exits):
    """Devices of one group in a row, wired by one met3 track per net, with exits to risers beside the row."""
    cell = lib.new_cell(name)
    widths = [fingers(d)[1] for d in devices if d["kind"] != "res_high_po_0p35"]
    levels = {"gate": DIFF_Y + max(widths) + 0.33}
    levels["vdd"] = levels["gate"] + 0.6

    # place the devices in one row, resistors in their own columns
    pins, resistors, x = {}, [], 0.2
    for device in devices:
        if device["kind"] == "res_high_po_0p35":
            resistors.append((device, x))
            x += 2.11
        else:
            x = transistor(cell, device, x, levels, pins)
    right = x + 0.2
    if abs(right - row_width(devices)) > 1e-6:
        sys.exit(f"dtc.py: row {name} came out {right:.3f} um wide, not {row_width(devices):.3f}")

    # tracks, then the resistor row above them
    risers = {net: right + offset for net, offset in exits.items()}
    spans = {}
    for device, left in resistors:
        for net, centre in zip(device["nodes"][:2], (left + 1.055, left + 1.505)):
            spans.setdefault(net, []).append(centre)
    for net, places in pins.items():
        spans.setdefault(net, []).extend(p[0] for p in places)
    for net, x in risers.items():
        spans.setdefault(net, []).append(x)
    spans = {net: (min(xs) - 0.25, max(xs) + 0.25) for net, xs in spans.items()}
    tracks, count = assign_tracks(spans)
    bottom = levels["vdd"] + count * TRACK_STEP + 0.6
    height = bottom
    for device, left in resistors:
        resistor(cell, device, left, bottom, pins)
        height = max(height, bottom + device["params"]["l"] + 2 * 2.08 + 0.2)

    # tracks and the drops onto them
    track_y = {net: levels["vdd"] + t * TRACK_STEP for net, t in tracks.items()}
    for net, (low, high) in spans.items():
        y = track_y[net]
        rect(cell, "met3", low, y - 0.15, high, y + 0.15)
        for px, py in pins[net]:
            rect(cell, "met2", px - 0.07, min(py, y), px + 0.07, max(py, y))
            drop(cell, px, y)

    # supply rails with their taps
    tap_strip(cell, 0, right, 0, "p")
    tap_strip(cell, 0, right, levels["vdd"], "n")
    rect(cell, "nwell", 0, levels["vdd"] - 0.43, right, levels["vdd"] + 0.43)
    return cell, {"right": right, "tracks": track_y, "spans": spans, "risers": risers, "vdd": levels["vdd"],
                  "height": height}


# ---- units ----

def unit_cell(lib, unit, rows):
    """Switch and MIM of one code bit above the node bus at y = 0, up to the vss rail.

    The row below the bus is this cell mirrored, so both rows share one bus.
    """
    cell = lib.new_cell("dtc_unit")
    width = unit_width(rows, unit)
    switch = unit["switch"]["params"]
    side = unit["cap"]["params"]["w"]
    length = unit["cap"]["params"]["l"]
    rect(cell, "met1", 0, -BUS, width, BUS)

    # switch, drain down into the bus
    x0 = UNIT_GATE_X - 0.22 - 0.145
    w = switch["w"]
    columns, gates, rows_y = mos(cell, x0, SWITCH_Y, w, 1, switch["l"], "lvt")
    rect(cell, "lvtn", gates[0] - 0.255, 0, gates[0] + 0.255, SWITCH_Y)
    rect(cell, "nsdm", x0 - 0.125, 0, columns[-1] + 0.27, SWITCH_Y)
    gate = gates[0]
    source, drain = columns
    middle = (rows_y[0] + rows_y[-1]) / 2
    for y in cut_rows(rows_y[0] - 0.08, rows_y[-1] + 0.08):
        square(cell, "mcon", source, y, 0.17)
        square(cell, "mcon", drain, y, 0.17)
    rect(cell, "met1", drain - 0.115, 0, drain + 0.115, rows_y[-1] + 0.145)
    rect(cell, "met1", source - 0.16, rows_y[0] - 0.145, source + 0.16, rows_y[-1] + 0.145)
    stack(cell, source, middle, "met1", "met4")

    # gate contact above the diffusion
    head_y = SWITCH_Y + w + 0.275
    rect(cell, "poly", gate - 0.075, SWITCH_Y - 0.13, gate + 0.075, head_y)
    poly_contact(cell, gate, head_y)
    rect(cell, "li", gate - 0.165, head_y - 0.085, gate + 0.165, head_y + 0.085)

    # MIM above, its top plate reached from the source stack
    bottom = middle + 0.25 + CAP_GAP + 0.01
    top = bottom + length
    cap_x = 0.2
    rail = top + 0.6
    rect(cell, "capm", cap_x, bottom, cap_x + side, top)
    rect(cell, "met3", -0.005, bottom - 0.2, width + 0.005, rail)
    rect(cell, "met4", cap_x + 0.195, bottom + 0.195, cap_x + side - 0.195, top - 0.195)
    rect(cell, "met4", source - 0.25, middle - 0.25, source + 0.25, bottom + 0.5)
    across = math.floor((side - 0.75 + 0.2) / 0.4 + 1e-9)
    up = math.floor((length - 0.75 + 0.2) / 0.4 + 1e-9)
    x_start = cap_x + (side - 0.4 * across + 0.2) / 2
    y_start = bottom + (length - 0.4 * up + 0.2) / 2
    for i in range(across):
        for j in range(up):
            rect(cell, "via3", x_start + 0.4 * i, y_start + 0.4 * j, x_start + 0.4 * i + 0.2, y_start + 0.4 * j + 0.2)

    # substrate taps under the rail, shared with the next pair, and the plate on the rail
    rect(cell, "tap", 0, rail - 0.205, width, rail + 0.205)
    rect(cell, "psdm", -0.125, rail - 0.33, width + 0.125, rail + 0.33)
    rect(cell, "li", 0, rail - 0.1, width, rail + 0.1)
    count = math.floor((width - 0.5) / 0.5) + 1
    for i in range(count):
        x = width / 2 + 0.5 * (i - (count - 1) / 2)
        square(cell, "licon", x, rail, 0.17)
        square(cell, "mcon", x, rail, 0.17)
    rect(cell, "met1", 0, rail - 0.24, width, rail + 0.24)
    stack(cell, source, rail, "met1", "met3")
    return cell, {"gate": gate, "head_y": head_y, "rail": rail}


def unit_width(rows, unit):
    tracks = UNIT_GATE_X + 0.5 + (rows - 1) * TRACK_PITCH + 0.5
    return snap(max(tracks, unit["cap"]["params"]["w"] + 0.84))


# ---- block ----

def build(schematic=SCHEMATIC):
    if not pathlib.Path(schematic).is_file():
        sys.exit(f"dtc.py: no schematic at {schematic}")
    devices = read_schematic(pathlib.Path(schematic))
    core_devices, units = split(devices)
    if not units or not core_devices:
        sys.exit(f"dtc.py: no units or no core devices in {schematic}")
    lib = gdstk.Library("dtc", unit=1e-6, precision=1e-9)
    top = lib.new_cell("dtc")

    # loaded nodes in the order their resistors appear
    order = [d["nodes"][1] for d in core_devices if d["kind"] == "res_high_po_0p35"]
    loaded = sorted({u["node"] for u in units}, key=lambda n: order.index(n) if n in order else len(order))
    groups = stage_groups(core_devices, loaded)

    # loaded nodes leave their groups on the right, towards the array, and other nets on the left
    where = {}
    for g, group in enumerate(groups):
        for device in group:
            for net in device["nodes"][:3]:
                if net not in ("vdd", "vss"):
                    where.setdefault(net, set()).add(g)
    crossing = sorted(net for net, seen in where.items() if len(seen) > 1 and net not in loaded)
    widest = max(row_width(group) for group in groups)
    exits = {net: -widest - 2.4 - 0.8 * j for j, net in enumerate(crossing)}
    exits.update({net: 0.8 + 1.0 * j for j, net in enumerate(loaded)})

    # one cell a group, their right edges aligned
    cells = []
    for g, group in enumerate(groups):
        used = {net: offset for net, offset in exits.items() if g in where.get(net, ())}
        cells.append(core_cell(lib, f"dtc_stage{g + 1}", group, used))
    edge = max(info["right"] for _, info in cells)

    # unit rows in mirrored pairs, one pair per node
    pairs = []
    for node in loaded:
        members = [u for u in units if u["node"] == node]
        if len(members) % (2 * COLUMNS):
            sys.exit(f"dtc.py: {len(members)} units on {node} do not fill pairs of rows of {COLUMNS}")
        pairs += [(node, members[i:i + 2 * COLUMNS]) for i in range(0, len(members), 2 * COLUMNS)]
    rows = 2 * len(pairs)
    unit, unit_info = unit_cell(lib, units[0], rows)
    unit_w = unit_width(rows, units[0])
    pitch = 2 * unit_info["rail"]

    # groups stacked from the array's bottom rail, each beside its own pair
    tracks, base, left = {}, 0.0, edge
    for g, (cell, info) in enumerate(cells):
        x = edge - info["right"]
        top.add(gdstk.Reference(cell, (x, base)))
        info["origin"] = (x, base)
        for net, y in info["tracks"].items():
            tracks.setdefault(net, []).append(y + base)
        left = min(left, x)
        base += info["height"] + 1.0

    # ports
    for net in ("fb", "fbd"):
        owner = [info for _, info in cells if net in info["tracks"]]
        if not owner:
            sys.exit(f"dtc.py: no {net} in the core")
        x, y = owner[0]["origin"]
        label(top, "met3", net, x + owner[0]["spans"][net][0] + 0.2, y + owner[0]["tracks"][net])
    first = cells[0][1]
    label(top, "met1", "vss", first["origin"][0] + 0.2, 0)
    label(top, "met1", "vdd", first["origin"][0] + 0.2, first["vdd"])

    array_x = snap(edge + max(exits.values()) + 2.2)
    array_right = array_x + COLUMNS * unit_w
    array_top = len(pairs) * pitch + 0.4
    spine_x = array_right + 0.5
    buses = {node: [] for node in loaded}
    for p, (node, members) in enumerate(pairs):
        bus = unit_info["rail"] + p * pitch
        buses[node].append(bus)
        for i, member in enumerate(members):
            c, upper = i % COLUMNS, i >= COLUMNS
            r = 2 * p + (1 if upper else 0)
            sign = 1 if upper else -1
            x = array_x + c * unit_w
            top.add(gdstk.Reference(unit, (x, bus), x_reflection=not upper))

            # code line from the gate to the top edge, or to the bottom edge from a mirrored row
            track = x + unit_info["gate"] + 0.5 + r * TRACK_PITCH
            head = bus + sign * unit_info["head_y"]
            end = array_top if upper else -0.4
            rect(top, "li", x + unit_info["gate"], head - 0.085, track + 0.085, head + 0.085)
            stack(top, track, head, "li", "met2")
            rect(top, "met2", track - 0.07, head, track + 0.07, end)
            label(top, "met2", member["code"], track, end - sign * 0.1)

    # rails to the right-hand spine
    rails = [p * pitch for p in range(len(pairs) + 1)]
    for y in rails:
        rect(top, "met1", array_right, y - 0.24, spine_x + 0.2, y + 0.24)
        stack(top, spine_x, y, "met1", "met2")
    rect(top, "met2", spine_x - 0.2, 0, spine_x + 0.2, rails[-1])

    # first group's vss rail joins the array's bottom rail
    rect(top, "met1", edge - 0.1, -0.24, array_x, 0.24)

    # supply spines left of the groups
    vss_x, vdd_x = left - 1.6, left - 0.8
    for _, info in cells:
        x, y = info["origin"]
        for spine, rail in ((vss_x, y), (vdd_x, y + info["vdd"])):
            rect(top, "met1", spine - 0.16, rail - 0.24, x + 0.1, rail + 0.24)
            stack(top, spine, rail, "met1", "met2")
    for spine, rails_at in ((vss_x, [info["origin"][1] for _, info in cells]),
                            (vdd_x, [info["origin"][1] + info["vdd"] for _, info in cells])):
        rect(top, "met2", spine - 0.2, min(rails_at), spine + 0.2, max(rails_at))

    # risers from the groups' tracks to each other and to the node buses
    for net, offset in exits.items():
        x = edge + offset
        for y in tracks[net]:
            drop(top, x, y)
        for bus in buses.get(net, []):
            rect(top, "met1", x - 0.16, bus - BUS, array_x, bus + BUS)
            stack(top, x, bus, "met1", "met2")
        ys = sorted(tracks[net] + buses.get(net, []))
        rect(top, "met2", x - 0.07, ys[0], x + 0.07, ys[-1])

        # fill between pads that would leave a notch narrower than met2 spacing
        for low, high in zip(ys, ys[1:]):
            if high - low < 0.8:
                rect(top, "met2", x - 0.14, low, x + 0.14, high)

    top.flatten()
    return lib, top, core_devices, pairs


if __name__ == "__main__":
    lib, top, core_devices, pairs = build()
    flat = gdstk.Library("dtc", unit=1e-6, precision=1e-9)
    flat.add(top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    flat.write_gds(OUTPUT)
    print(f"dtc.py: wrote {OUTPUT.relative_to(ROOT)} with {len(core_devices)} core devices and {len(pairs)} pairs of unit rows")
