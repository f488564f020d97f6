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

# chain slice rows, from the vss rail at y = 0
NFET_Y = 0.6
GATE_GAP = 0.64
RES_Y = 1.4
FINGER_MAX = 1.5

# unit rows, from the row's own origin
RAIL = (-0.2, 0.2)
BUS = (0.36, 0.66)
SWITCH_Y = 0.7
UNIT_GATE_X = 0.6
TRACK_PITCH = 0.4
CAP_GAP = 1.34
COLUMNS = 8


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
    devices = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] not in "xX":
            continue
        words = line.split()
        params = dict(w.split("=") for w in words if "=" in w)
        plain = [w for w in words if "=" not in w]
        devices.append({"name": plain[0].lower(), "nodes": plain[1:-1], "model": plain[-1],
                        "params": {k: float(v) for k, v in params.items()}})
    return devices


def plan(devices):
    """Chain order, buffer and units from the schematic."""
    by_drain = {}
    for d in devices:
        if d["model"].endswith(("pfet_01v8", "nfet_01v8")):
            kind = "p" if "pfet" in d["model"] else "n"
            by_drain.setdefault(d["nodes"][0], {})[kind] = d
    resistors = {d["nodes"][0]: d for d in devices if "res_high_po" in d["model"]}

    stages, buffer = [], []
    node = "fb"
    while True:
        pair = next((v for k, v in by_drain.items() if v["n"]["nodes"][1] == node), None)
        if pair is None:
            break
        out = pair["n"]["nodes"][0]
        if out in resistors:
            res = resistors[out]
            stages.append({"pair": pair, "res": res, "a": out, "n": res["nodes"][1]})
            node = res["nodes"][1]
        else:
            buffer.append({"pair": pair, "out": out})
            node = out

    caps = {d["nodes"][0]: d for d in devices if "cap_mim" in d["model"]}
    units = []
    for d in devices:
        if d["model"].endswith("nfet_01v8_lvt"):
            drain, gate, source, _ = d["nodes"]
            units.append({"switch": d, "cap": caps[source], "node": drain, "code": gate})
    units.sort(key=lambda u: int(re.sub(r"\D", "", u["code"])))
    return stages, buffer, units


# ---- chain slices ----

def inverter(cell, x0, pair, fingers, heights):
    """One inverter in a slice; returns its gate contact and drain column."""
    wn = pair["n"]["params"]["w"] / fingers
    wp = pair["p"]["params"]["w"] / fingers
    length = pair["n"]["params"]["l"]
    top_n = NFET_Y + heights["n"]
    y_p = top_n + GATE_GAP
    columns, gates, n_rows = mos(cell, x0, NFET_Y, wn, fingers, length, "nfet")
    _, _, p_rows = mos(cell, x0, y_p, wp, fingers, length, "pfet")

    # gates joined in the gap
    head_y = top_n + 0.31
    head_x = gates[0] - 0.245
    for g in gates:
        rect(cell, "poly", g - length / 2, NFET_Y - 0.13, g + length / 2, y_p + wp + 0.13)
    rect(cell, "poly", head_x - 0.165, head_y - 0.165, gates[-1] + length / 2, head_y + 0.165)
    poly_contact(cell, head_x, head_y)
    rect(cell, "li", head_x - 0.165, head_y - 0.085, head_x + 0.165, head_y + 0.085)

    # sources to the rails, drains joined
    for i, column in enumerate(columns):
        if i % 2 == 0:
            rect(cell, "li", column - 0.085, 0, column + 0.085, n_rows[0])
            rect(cell, "li", column - 0.085, p_rows[-1], column + 0.085, heights["slice"])
        else:
            rect(cell, "li", column - 0.085, n_rows[0] - 0.165, column + 0.085, p_rows[-1] + 0.165)

    return (head_x, head_y), columns[1], columns[-1] + 0.145


def resistor(cell, x0, y, length):
    """A res_high_po_0p35 lying along x; returns its two head centres."""
    head = 2.08
    total = length + 2 * head
    rect(cell, "poly", x0, y - 0.175, x0 + total, y + 0.175)
    rect(cell, "polyres", x0 + head, y - 0.175, x0 + head + length, y + 0.175)
    rect(cell, "rpm", x0 - 0.2, y - 0.635, x0 + total + 0.2, y + 0.635)
    rect(cell, "psdm", x0 - 0.11, y - 0.285, x0 + total + 0.11, y + 0.285)
    rect(cell, "npc", x0 - 0.095, y - 0.27, x0 + total + 0.095, y + 0.27)
    ends = []
    for start in (x0, x0 + head + length):
        rect(cell, "licon", start + (0.08 if start == x0 else 0), y - 0.095,
             start + (2.0 + 0.08 if start == x0 else 2.0), y + 0.095)
        rect(cell, "li", start, y - 0.175, start + head, y + 0.175)
        count = math.floor((head - 0.2 - 0.17) / 0.36) + 1
        for i in range(count):
            square(cell, "mcon", start + 0.185 + 0.36 * i, y, 0.17)
        rect(cell, "met1", start + 0.04, y - 0.125, start + head - 0.04, y + 0.125)
        ends.append(start + head / 2)
    return ends


def chain_heights(stages, buffer):
    pairs = [s["pair"] for s in stages] + [b["pair"] for b in buffer]
    fingers = [max(1, math.ceil(p["p"]["params"]["w"] / FINGER_MAX - 1e-9)) for p in pairs]
    n = max(p["n"]["params"]["w"] / f for p, f in zip(pairs, fingers))
    p = max(p["p"]["params"]["w"] / f for p, f in zip(pairs, fingers))
    slice_height = snap(NFET_Y + n + GATE_GAP + p + 0.5)
    return {"n": n, "p": p, "slice": slice_height}, fingers


def rails(cell, width, heights, right):
    """Substrate taps under vss, well taps under vdd, and the pull-up well."""
    top = heights["slice"]
    tap_strip(cell, 0, width, 0, "p")
    tap_strip(cell, 0, width, top, "n")
    rect(cell, "nwell", 0, top - 0.43, width, top + 0.43)
    well_bottom = NFET_Y + heights["n"] + GATE_GAP - 0.18
    rect(cell, "nwell", 0.6 - 0.18, well_bottom, right + 0.18, top)


def stage_cell(lib, index, stage, fingers, heights, width):
    cell = lib.new_cell(f"dtc_stage{index}")
    gate, drain, right = inverter(cell, 0.6, stage["pair"], fingers, heights)
    rails(cell, width, heights, right)
    near, far = resistor(cell, right + 0.8, RES_Y, stage["res"]["params"]["l"])
    rect(cell, "li", drain - 0.085, RES_Y - 0.085, near, RES_Y + 0.085)
    return cell, gate, far


def stage_width(stages, heights):
    longest = max(s["res"]["params"]["l"] for s in stages)
    return snap(0.6 + 0.73 + 0.8 + longest + 4.16 + 0.9)


def buffer_cell(lib, buffer, fingers, heights, width):
    cell = lib.new_cell("dtc_buffer")
    x = 0.6
    gates, drains = [], []
    for stage, count in zip(buffer, fingers):
        gate, drain, right = inverter(cell, x, stage["pair"], count, heights)
        gates.append(gate)
        drains.append(drain)
        x = right + 0.8
    rails(cell, width, heights, right)

    # each inverter drives the next gate in li
    for drain, gate in zip(drains, gates[1:]):
        rect(cell, "li", drain - 0.085, gate[1] - 0.085, gate[0], gate[1] + 0.085)
    return cell, gates[0], drains[-1]


# ---- units ----

def unit_cell(lib, unit, rows):
    """Switch and MIM of one code bit; the row's bus, rail and plate run through it."""
    cell = lib.new_cell("dtc_unit")
    width = unit_width(rows)
    switch = unit["switch"]["params"]
    side = unit["cap"]["params"]["w"]
    length = unit["cap"]["params"]["l"]

    # substrate taps under the rail
    rect(cell, "tap", 0, -0.205, width, 0.205)
    rect(cell, "psdm", -0.125, RAIL[0] - 0.13, width + 0.125, RAIL[1] + 0.13)
    rect(cell, "li", 0, -0.1, width, 0.1)
    count = math.floor((width - 0.5) / 0.5) + 1
    for i in range(count):
        x = width / 2 + 0.5 * (i - (count - 1) / 2)
        square(cell, "licon", x, 0, 0.17)
        square(cell, "mcon", x, 0, 0.17)
    rect(cell, "met1", 0, RAIL[0], width, RAIL[1])
    rect(cell, "met1", 0, BUS[0], width, BUS[1])

    # switch
    x0 = UNIT_GATE_X - 0.22 - 0.145
    w = switch["w"]
    columns, gates, rows_y = mos(cell, x0, SWITCH_Y, w, 1, switch["l"], "lvt")
    gate = gates[0]
    source, drain = columns
    middle = (rows_y[0] + rows_y[-1]) / 2
    for y in cut_rows(rows_y[0] - 0.08, rows_y[-1] + 0.08):
        square(cell, "mcon", source, y, 0.17)
        square(cell, "mcon", drain, y, 0.17)
    rect(cell, "met1", drain - 0.115, BUS[0], drain + 0.115, rows_y[-1] + 0.145)
    rect(cell, "met1", source - 0.16, rows_y[0] - 0.145, source + 0.16, rows_y[-1] + 0.145)
    stack(cell, source, middle, "met1", "met4")

    # gate contact above the diffusion
    head_y = SWITCH_Y + w + 0.275
    rect(cell, "poly", gate - 0.075, SWITCH_Y - 0.13, gate + 0.075, head_y)
    poly_contact(cell, gate, head_y)
    rect(cell, "li", gate - 0.165, head_y - 0.085, gate + 0.165, head_y + 0.085)

    # MIM above, its top plate reached from the source stack
    bottom = middle + 0.25 + CAP_GAP + 0.01
    cap_x = 0.2
    rect(cell, "capm", cap_x, bottom, cap_x + side, bottom + length)
    rect(cell, "met3", -0.005, bottom - 0.2, width + 0.005, bottom + length + 0.2)
    rect(cell, "met4", cap_x + 0.195, bottom + 0.195, cap_x + side - 0.195, bottom + length - 0.195)
    rect(cell, "met4", source - 0.25, middle - 0.25, source + 0.25, bottom + 0.5)
    across = math.floor((side - 0.75 + 0.2) / 0.4 + 1e-9)
    up = math.floor((length - 0.75 + 0.2) / 0.4 + 1e-9)
    x_start = cap_x + (side - 0.4 * across + 0.2) / 2
    y_start = bottom + (length - 0.4 * up + 0.2) / 2
    for i in range(across):
        for j in range(up):
            rect(cell, "via3", x_start + 0.4 * i, y_start + 0.4 * j, x_start + 0.4 * i + 0.2, y_start + 0.4 * j + 0.2)
    return cell, {"gate": gate, "head_y": head_y, "top": bottom + length + 0.2,
                  "island": middle - 0.25, "plate": (bottom - 0.2, bottom + length + 0.2)}


def unit_width(rows):
    return snap(max(UNIT_GATE_X + 0.5 + (rows - 1) * TRACK_PITCH + 0.16 + 0.34, 3.0))


def row_pitch(unit_info):
    return snap(unit_info["top"] - 0.2 - unit_info["island"] + CAP_GAP + 0.01)


# ---- block ----

def build():
    devices = read_schematic(SCHEMATIC)
    stages, buffer, units = plan(devices)
    if not stages or not buffer or not units:
        sys.exit("dtc.py: no chain, buffer or units found in spice/dtc.sp")
    lib = gdstk.Library("dtc", unit=1e-6, precision=1e-9)
    top = lib.new_cell("dtc")

    # chain slices, every other one turned over so that neighbours share a rail
    heights, fingers = chain_heights(stages, buffer)
    slice_h = heights["slice"]
    width = stage_width(stages, heights)
    slices = []
    for k, stage in enumerate(stages):
        slices.append(stage_cell(lib, k + 1, stage, fingers[k], heights, width))
    buf, buf_gate, buf_out = buffer_cell(lib, buffer, fingers[len(stages):], heights, width)
    slices.append((buf, buf_gate, None))

    # turn the slices so that most loaded nodes leave on the array side
    order = [s["n"] for s in stages]
    loaded = sorted({u["node"] for u in units}, key=order.index)
    odd = sum(order.index(n) % 2 for n in loaded)
    first = 1 if odd > len(loaded) / 2 else 0

    def turned(k):
        return (k + first) % 2 == 1

    def place(k, x, y):
        if turned(k):
            return width - x, (k + 1) * slice_h - y
        return x, k * slice_h + y

    for k, (cell, _, _) in enumerate(slices):
        if turned(k):
            top.add(gdstk.Reference(cell, (width, (k + 1) * slice_h), rotation=math.pi))
        else:
            top.add(gdstk.Reference(cell, (0, k * slice_h)))

    # input gate
    gx, gy = place(0, *slices[0][1])
    stack(top, gx, gy, "li", "met2")
    label(top, "met1", "fb", gx, gy)

    # each node to the next gate, in met2 beside the turned slice's inverter
    heads = {}
    for k, stage in enumerate(stages):
        hx, hy = place(k, slices[k][2], RES_Y)
        nx, ny = place(k + 1, *slices[k + 1][1])
        heads[stage["n"]] = (hx, hy)
        stack(top, nx, ny, "li", "met2")
        rect(top, "met1", min(hx, nx) - 0.16, hy - 0.125, max(hx, nx) + 0.16, hy + 0.125)
        stack(top, nx, hy, "met1", "met2")
        rect(top, "met2", nx - 0.07, min(hy, ny), nx + 0.07, max(hy, ny))

    # output
    ox, oy = place(len(stages), buf_out, NFET_Y + heights["n"] + GATE_GAP / 2)
    stack(top, ox, oy, "li", "met1")
    label(top, "met1", "fbd", ox, oy)

    # unit rows, grouped by node in chain order
    rows = []
    for node in loaded:
        members = [u for u in units if u["node"] == node]
        if len(members) % COLUMNS:
            sys.exit(f"dtc.py: {len(members)} units on {node} do not fill rows of {COLUMNS}")
        rows += [(node, members[i:i + COLUMNS]) for i in range(0, len(members), COLUMNS)]
    unit, info = unit_cell(lib, units[0], len(rows))
    unit_w = unit_width(len(rows))
    pitch = row_pitch(info)
    riser_x = [width + 0.8 + 0.6 * j for j in range(len(loaded))]
    array_x = snap(riser_x[-1] + 2.2)
    array_y = 0 if not turned(0) else slice_h
    array_right = array_x + COLUMNS * unit_w
    array_top = array_y + len(rows) * pitch + RAIL[0]
    spine_x = array_right + 0.5
    buses = {node: [] for node in loaded}
    for r, (node, members) in enumerate(rows):
        y = array_y + r * pitch
        buses[node].append(y + sum(BUS) / 2)
        for c, member in enumerate(members):
            x = array_x + c * unit_w
            top.add(gdstk.Reference(unit, (x, y)))

            # code line from the gate up to the top edge
            track = x + info["gate"] + 0.5 + r * TRACK_PITCH
            rect(top, "li", x + info["gate"], y + info["head_y"] - 0.085, track + 0.085, y + info["head_y"] + 0.085)
            stack(top, track, y + info["head_y"], "li", "met2")
            rect(top, "met2", track - 0.07, y + info["head_y"], track + 0.07, array_top)
            label(top, "met2", member["code"], track, array_top - 0.1)

        # rail and plate to the right-hand spine
        rect(top, "met1", array_right, y + RAIL[0], spine_x + 0.2, y + RAIL[1])
        stack(top, spine_x, y, "met1", "met2")
        low, high = info["plate"]
        rect(top, "met3", array_right, y + low, spine_x + 0.25, y + high)
        stack(top, spine_x, y + (low + high) / 2, "met2", "met3")
    rect(top, "met2", spine_x - 0.2, array_y, spine_x + 0.2, array_y + (len(rows) - 1) * pitch + info["plate"][1] - 0.3)

    # first row's rail joins the chain's vss rail at the same height
    rect(top, "met1", width, array_y + RAIL[0], array_x, array_y + RAIL[1])

    # node risers from each loaded head to its rows' buses
    for j, node in enumerate(loaded):
        hx, hy = heads[node]
        x = riser_x[j]
        stack(top, hx, hy, "met1", "met3")
        rect(top, "met3", hx, hy - 0.2, x, hy + 0.2)
        stack(top, x, hy, "met2", "met3")
        for bus in buses[node]:
            rect(top, "met1", x - 0.16, bus - 0.15, array_x, bus + 0.15)
            stack(top, x, bus, "met1", "met2")
        ys = [hy] + buses[node]
        rect(top, "met2", x - 0.2, min(ys), x + 0.2, max(ys))

    # chain rails to the supply spines on the left
    vss_rails, vdd_rails = set(), set()
    for k in range(len(slices)):
        low, high = k * slice_h, (k + 1) * slice_h
        (vdd_rails if not turned(k) else vss_rails).add(round(high, 4))
        (vss_rails if not turned(k) else vdd_rails).add(round(low, 4))
    for y, x in [(y, -0.6) for y in vss_rails] + [(y, -1.4) for y in vdd_rails]:
        rect(top, "met1", x - 0.2, y - 0.24, 0, y + 0.24)
        stack(top, x, y, "met1", "met2")
    for x, ys, name in ((-0.6, vss_rails, "vss"), (-1.4, vdd_rails, "vdd")):
        rect(top, "met2", x - 0.2, min(ys), x + 0.2, max(ys))
        label(top, "met2", name, x, min(ys))

    # one vss: the right spine joins the left one through the first row's rail
    top.flatten()
    return lib, top, stages, rows


if __name__ == "__main__":
    lib, top, stages, rows = build()
    flat = gdstk.Library("dtc", unit=1e-6, precision=1e-9)
    flat.add(top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    flat.write_gds(OUTPUT)
    print(f"dtc.py: wrote {OUTPUT.relative_to(ROOT)} with {len(stages)} stages and {len(rows)} unit rows")
