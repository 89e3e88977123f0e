# ambgmc biquad 3 layout

import math
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["ambgmc_sizes", "ambgmc_ota", "ambgmc_cmfb", "ambgmc_bank", "ambgmc_biquad3"]
TOP = "ambgmc_biquad3"
OUT = os.path.join(ROOT, "build", "gds", TOP + ".gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met2_label": (69, 5), "met2_pin": (69, 16), "boundary": (235, 4),
}

# Geometry in um. Track, trunk and ring sizes are kept above the minimum
# rules to leave room for vias and to keep coupling between tracks low.
GRID = 0.005
CONTACT = 0.17
GATE_SPACE = 0.055
END_REGION = 0.29
INNER_REGION = 2 * GATE_SPACE + CONTACT
HEAD_HEIGHT = 0.33
HEAD_WIDTH = 0.27
HEAD_GAP = 0.25
STRIPE = 0.26
TRACK = 0.3
TRACK_PITCH = 0.8
POWER_TRACK = 0.8
TRUNK = 0.4
TRUNK_PITCH = 0.9
STRIP_GAP = 0.8
RING = 0.5
RING_MARGIN = 0.8
SLICE_GAP = 1.5
TAP_BAND = 1.0


def snap(value):
    return round(value / GRID) * GRID


# cell netlists

def read_netlists():
    params = {}
    subckts = {}
    current = None
    for name in CELLS:
        with open(os.path.join(ROOT, "cells", name + ".spice")) as handle:
            lines = []
            for raw in handle:
                line = raw.split(";")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    lines.append(line)
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".param":
                for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                    params[key] = evaluate(value, params)
            elif keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(re.findall(r"(\w+)=(\S+)", line))
                current = {"ports": ports, "defaults": defaults, "items": []}
                subckts[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] in "xc":
                nets = [word for word in words[1:] if "=" not in word]
                values = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line))
                current["items"].append((words[0], nets[:-1], nets[-1], values))
    return params, subckts


def evaluate(text, scope):
    text = text.strip("{}")
    return float(eval(text, {"__builtins__": {}}, dict(scope)))


def flatten(params, subckts):
    """Devices of the top cell, named inst.dev, with nets on the top level."""
    devices = {}
    top = subckts[TOP]
    for inst, nets, ref, values in top["items"]:
        if inst.lower().startswith("c"):
            raise SystemExit("layout: ideal capacitor %s left in %s" % (inst, TOP))
        sub = subckts[ref]
        scope = dict(params)
        scope.update({k: evaluate(v, params) for k, v in sub["defaults"].items()})
        scope.update({k: evaluate(v, params) for k, v in values.items()})
        mapping = dict(zip(sub["ports"], nets))
        for name, pins, model, sizes in sub["items"]:
            if not model.startswith("sky130_fd_pr__"):
                continue
            terminal = [mapping.get(pin, "%s_%s" % (inst, pin)) for pin in pins]
            devices["%s.%s" % (inst, name)] = {
                "model": model,
                "d": terminal[0], "g": terminal[1], "s": terminal[2], "b": terminal[3],
                "w": evaluate(sizes["w"], scope), "l": evaluate(sizes["l"], scope),
            }
    return devices


# shapes on the kit layers

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.index["met2_label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        self.square("met2_pin", x, y, TRACK)

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# fingers

def flavour(model):
    return {
        "sky130_fd_pr__nfet_01v8": ("n", False),
        "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
        "sky130_fd_pr__pfet_01v8": ("p", False),
        "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
    }[model]


def folded(devices, name, width_max, parts=1, mirror=False):
    """A device folded into fingers with sources at both ends, or parts of it."""
    device = devices[name]
    width = device["w"] / parts
    fingers = math.ceil(width / width_max - 1e-9)
    if fingers > 1 and fingers % 2:
        fingers += 1
    regions = [device["s"] if i % 2 == 0 else device["d"] for i in range(fingers + 1)]
    if mirror:
        regions.reverse()
    strips = []
    for _ in range(parts):
        strips.append({
            "model": device["model"], "l": device["l"], "w": snap(width / fingers),
            "gates": [device["g"]] * fingers, "regions": list(regions),
        })
    return strips


def centroid(devices, first, second, units, drain_ends=False):
    """Two devices on one common source, fingers in ABBA order."""
    a, b = devices[first], devices[second]
    if a["s"] != b["s"] or a["l"] != b["l"] or a["w"] != b["w"]:
        raise SystemExit("layout: %s and %s are no source-coupled pair" % (first, second))
    order = ("ABBA" * units)[:2 * units]
    pick = {"A": a, "B": b}
    if drain_ends:
        # one finger a unit, drains at the ends
        gates, regions = [], [pick[order[0]]["d"]]
        for i, key in enumerate(order):
            gates.append(pick[key]["g"])
            regions.append(a["s"] if i % 2 == 0 else pick[key]["d"])
        fingers = units
    else:
        # two fingers a unit around a shared drain
        gates, regions = [], [a["s"]]
        for key in order:
            gates += [pick[key]["g"]] * 2
            regions += [pick[key]["d"], a["s"]]
        fingers = 2 * units
    strip = {"model": a["model"], "l": a["l"], "w": snap(a["w"] / fingers)}
    return [dict(strip, gates=gates, regions=regions)]


def split_centroid(devices, first, second, units):
    """Two devices on their own sources, in units of two fingers around a drain, ABBA order."""
    a, b = devices[first], devices[second]
    if a["l"] != b["l"] or a["w"] != b["w"] or a["s"] == b["s"]:
        raise SystemExit("layout: %s and %s are no split-source pair" % (first, second))
    order = ("ABBA" * units)[:2 * units]
    pick = {"A": a, "B": b}
    width = snap(a["w"] / (2 * units))

    # neighbouring units of one device share their source
    strips = []
    for i, key in enumerate(order):
        device = pick[key]
        if i and order[i - 1] == key:
            strips[-1]["gates"] += [device["g"]] * 2
            strips[-1]["regions"] += [device["d"], device["s"]]
            continue
        strips.append({"model": device["model"], "l": device["l"], "w": width,
                       "gates": [device["g"]] * 2, "regions": [device["s"], device["d"], device["s"]]})
    return strips


def cross_gated(devices, first, second):
    """Two triode devices between the same two nodes, halves ABBA around another strip."""
    a, b = devices[first], devices[second]
    if a["d"] != b["s"] or a["s"] != b["d"] or a["l"] != b["l"] or a["w"] != b["w"]:
        raise SystemExit("layout: %s and %s are no cross-gated pair" % (first, second))
    strip = {"model": a["model"], "l": a["l"], "w": snap(a["w"] / 2),
             "regions": [a["d"], a["s"], a["d"]]}
    return [dict(strip, gates=[a["g"], b["g"]]), dict(strip, gates=[b["g"], a["g"]])]


def varactors(devices, bank, bit):
    """Varactor pair of one bank bit, interdigitated, with a dummy at each end."""
    p, n = devices["%s.xv%dp" % (bank, bit)], devices["%s.xv%dn" % (bank, bit)]
    unit = devices["%s.xv0p" % bank]["w"]
    fingers = max(1, round(p["w"] / unit * 2))
    order = ("ABBA" * fingers)[:fingers * 2]
    pick = {"A": p["g"], "B": n["g"]}
    gates = [None] + [pick[key] for key in order] + [None]
    return [{
        "model": p["model"], "l": p["l"], "w": snap(p["w"] / fingers),
        "gates": gates, "regions": [p["d"]] * (len(gates) + 1),
    }]


# rows and their channels

class Row:
    """Strips side by side, gate tracks below them and region tracks above."""

    def __init__(self, name, strips, gate_tracks, region_tracks, strap=False, gap=STRIP_GAP, reach=None):
        self.name = name
        self.reach = reach
        self.strips = strips
        self.gate_tracks = gate_tracks
        self.region_tracks = region_tracks
        self.strap = strap
        self.gaps = gap if isinstance(gap, list) else [gap] * (len(strips) - 1)
        self.width = sum(strip_width(s) for s in strips) + sum(self.gaps)
        self.diff_height = max(s["w"] for s in strips)
        self.kind, self.lvt = flavour(strips[0]["model"])
        self.height = (TAP_BAND + TRACK_PITCH * len(gate_tracks) + 0.4 + HEAD_HEIGHT + HEAD_GAP
                       + self.diff_height + 0.6 + TRACK_PITCH * len(region_tracks))


def strip_width(strip):
    gates = len(strip["gates"])
    return 2 * END_REGION + gates * strip["l"] + (gates - 1) * INNER_REGION


def track_nets(spec):
    return [net for net in spec.split("|") if net]


def draw_row(canvas, row, x_center, y0, tracks):
    """Draw a row above its tap band and connect it to its tracks."""
    y0 += TAP_BAND
    gate_y = {}
    for i, spec in enumerate(row.gate_tracks):
        for net in track_nets(spec):
            gate_y[net] = y0 + 0.4 + TRACK_PITCH * i
    head_bottom = y0 + TRACK_PITCH * len(row.gate_tracks) + 0.4
    yb = head_bottom + HEAD_HEIGHT + HEAD_GAP
    yt = yb + row.diff_height
    region_y = {}
    for i, spec in enumerate(row.region_tracks):
        for net in track_nets(spec):
            region_y[net] = yt + 0.6 + 0.4 + TRACK_PITCH * i

    x = snap(x_center - row.width / 2)
    for strip, gap in zip(row.strips, row.gaps + [0.0]):
        x = draw_strip(canvas, strip, x, yb, head_bottom, gate_y, region_y, tracks, row.strap, row.reach)
        x += gap

    # cover the whole row with its implant and threshold adjust
    x0, x1 = x_center - row.width / 2, x_center + row.width / 2
    implant = "nsdm" if row.kind == "n" else "psdm"
    canvas.box(implant, x0 - 0.2, yb - 0.2, x1 + 0.2, yt + 0.2)
    if row.lvt:
        canvas.box("lvtn", x0 - 0.2, yb - 0.2, x1 + 0.2, yt + 0.2)


def draw_strip(canvas, strip, x, yb, head_bottom, gate_y, region_y, tracks, strap, reach):
    length, width = strip["l"], strip["w"]
    yt = yb + width
    x_end = x + strip_width(strip)
    canvas.box("diff", x, yb, x_end, yt)

    # place the regions and gates along the strip
    regions, gates = [], []
    cursor = x
    for i, net in enumerate(strip["regions"]):
        span = END_REGION if i in (0, len(strip["regions"]) - 1) else INNER_REGION
        if i == 0:
            centre = cursor + span - GATE_SPACE - CONTACT / 2
        elif i == len(strip["regions"]) - 1:
            centre = cursor + GATE_SPACE + CONTACT / 2
        else:
            centre = cursor + span / 2
        regions.append((centre, net))
        cursor += span
        if i < len(strip["gates"]):
            gates.append((cursor + length / 2, strip["gates"][i]))
            cursor += length

    # contact each region and strap it up to its track
    count = max(1, int((width - 0.12 - CONTACT) / 0.34 + 1e-9) + 1)
    span = CONTACT + 0.34 * (count - 1)
    first = snap(yb + (width - span) / 2)
    for centre, net in regions:
        for k in range(count):
            canvas.square("licon", centre, first + CONTACT / 2 + 0.34 * k, CONTACT)
        li_low = min(first - 0.08, yb + width / 2 - 0.17)
        li_high = max(first + span + 0.08, yb + width / 2 + 0.17)
        canvas.box("li", centre - 0.085, li_low, centre + 0.085, li_high)
        # Strap only the upper part in metal where the row allows it. li carries
        # the rest of the finger's current, which keeps drain and source metal
        # from running side by side over the whole finger.
        mcon_low = li_low if reach is None else max(li_low, li_high - reach)
        mcons = max(1, int((li_high - mcon_low - CONTACT) / 0.36 + 1e-9) + 1)
        mcon_first = snap((mcon_low + li_high) / 2 - 0.18 * (mcons - 1))
        for k in range(mcons):
            canvas.square("mcon", centre, mcon_first + 0.36 * k, CONTACT)
        track = region_y[net]
        canvas.box("met1", centre - STRIPE / 2, mcon_first - 0.145, centre + STRIPE / 2, track + 0.16)
        canvas.via1(centre, track)
        tracks.connect(track, net, centre)
    if strap:
        canvas.box("met1", regions[0][0] - STRIPE / 2, yt + 0.25, regions[-1][0] + STRIPE / 2, yt + 0.55)

    # draw the gates with their heads, and tie each dummy to its outer region in li
    head_top = head_bottom + HEAD_HEIGHT
    contact_y = head_bottom + HEAD_HEIGHT / 2
    head = max(length, HEAD_WIDTH)
    for i, (centre, net) in enumerate(gates):
        canvas.box("poly", centre - length / 2, head_top, centre + length / 2, yt + 0.13)
        canvas.box("poly", centre - head / 2, head_bottom, centre + head / 2, head_top)
        canvas.square("licon", centre, contact_y, CONTACT)
        canvas.box("li", centre - 0.085, head_bottom, centre + 0.085, head_top)
        if net is None:
            outer = regions[0][0] if i == 0 else regions[-1][0]
            canvas.box("li", min(centre, outer) - 0.085, head_bottom, max(centre, outer) + 0.085, head_top)
            canvas.box("li", outer - 0.085, head_bottom, outer + 0.085, yb + width / 2)
            continue
        canvas.square("mcon", centre, contact_y, CONTACT)
        track = gate_y[net]
        canvas.box("met1", centre - STRIPE / 2, track - 0.16, centre + STRIPE / 2, contact_y + 0.145)
        canvas.via1(centre, track)
        tracks.connect(track, net, centre)
    if len({net for _, net in gates}) == 1 and len(gates) > 1:
        canvas.box("poly", gates[0][0] - head / 2, head_bottom, gates[-1][0] + head / 2, head_top)
    canvas.box("npc", gates[0][0] - head / 2 - 0.1, head_bottom - 0.1,
               gates[-1][0] + head / 2 + 0.1, head_top + 0.1)
    return x_end


# channel tracks

class Tracks:
    """Met2 track segments, one per block, net and track height."""

    def __init__(self):
        self.points = {}
        self.widths = {}
        self.scope = None

    def connect(self, y, net, x, width=TRACK, scope=""):
        key = (self.scope if scope == "" else scope, round(y, 4), net)
        self.points.setdefault(key, []).append(x)
        self.widths[key] = max(self.widths.get(key, width), width)

    def heights(self, net):
        return [y for (scope, y, name) in self.points if scope == self.scope and name == net]

    def draw(self, canvas):
        spans = {}
        for key, xs in self.points.items():
            _, y, net = key
            half = self.widths[key] / 2
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            canvas.box("met2", x0, y - half, x1, y + half)
            spans.setdefault(y, []).append((x0, x1, net))
        for y, items in spans.items():
            items.sort()
            for (a0, a1, first), (b0, b1, second) in zip(items, items[1:]):
                if b0 < a1 + 0.3:
                    raise SystemExit("layout: %s and %s overlap on the track at %.2f" % (first, second, y))


# blocks

class Slice:
    """One block: rows below the bus in a p-tap ring, rows above it in n-well."""

    def __init__(self, name, below, above, trunks):
        self.name = name
        self.below = below
        self.above = above
        self.trunks = trunks
        rows = below + above
        trunk_span = max(abs(x) for _, x, _ in trunks) + TRUNK
        self.width = snap(max([r.width for r in rows] + [2 * trunk_span]) + 2 * (RING_MARGIN + RING))
        self.height_below = sum(r.height for r in below) + 2 * (RING_MARGIN + RING)
        self.height_above = sum(r.height for r in above) + 2 * (RING_MARGIN + RING)


def ring(canvas, x0, y0, x1, y1, kind):
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + RING + 0.125)
    canvas.box(implant, x0 - 0.125, y1 - RING - 0.125, x1 + 0.125, y1 + 0.125)
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + RING + 0.125, y1 + 0.125)
    canvas.box(implant, x1 - RING - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for layer in ("tap", "li", "met1"):
        canvas.box(layer, x0, y0, x1, y0 + RING)
        canvas.box(layer, x0, y1 - RING, x1, y1)
        canvas.box(layer, x0, y0, x0 + RING, y1)
        canvas.box(layer, x1 - RING, y0, x1, y1)
    middle = RING / 2
    for y in (y0 + middle, y1 - middle):
        count = int((x1 - x0 - 2 * RING) / 0.51)
        start = (x0 + x1) / 2 - 0.255 * (count - 1)
        for k in range(count):
            canvas.square("licon", start + 0.51 * k, y, CONTACT)
            canvas.square("mcon", start + 0.51 * k, y, CONTACT)
    for x in (x0 + middle, x1 - middle):
        count = int((y1 - y0 - 2 * RING) / 0.51)
        start = (y0 + y1) / 2 - 0.255 * (count - 1)
        for k in range(count):
            canvas.square("licon", x, start + 0.51 * k, CONTACT)
            canvas.square("mcon", x, start + 0.51 * k, CONTACT)


def tap_band(canvas, x0, x1, y, kind):
    """Tap strip under a row, joined to the ring at both ends."""
    low, high = y + 0.2, y + 0.61
    canvas.box("psdm" if kind == "p" else "nsdm", x0, low - 0.125, x1, high + 0.125)
    canvas.box("tap", x0, low, x1, high)
    canvas.box("li", x0, low, x1, high)
    count = int((x1 - x0 - 2 * RING) / 0.51)
    start = snap((x0 + x1) / 2 - 0.255 * (count - 1))
    for k in range(count):
        canvas.square("licon", start + 0.51 * k, (low + high) / 2, CONTACT)


def draw_slice(canvas, block, x0, bus_low, bus_high, tracks, bus_y):
    centre = snap(x0 + block.width / 2)
    x1 = x0 + block.width

    # draw the rows below the bus, the last one nearest to it
    ring_top = bus_low
    ring_bottom = ring_top - block.height_below
    y = ring_bottom + RING + RING_MARGIN
    spans = {}
    for row in block.below:
        draw_row(canvas, row, centre, y, tracks)
        tap_band(canvas, x0, x1, y, "p")
        spans[row.name] = (y, y + row.height)
        y += row.height
    ring(canvas, x0, ring_bottom, x1, ring_top, "p")

    # draw the rows above the bus, in the n-well
    ring_low = bus_high
    y = ring_low + RING + RING_MARGIN
    for row in block.above:
        draw_row(canvas, row, centre, y, tracks)
        tap_band(canvas, x0, x1, y, "n")
        spans[row.name] = (y, y + row.height)
        y += row.height
    ring_high = ring_low + block.height_above
    ring(canvas, x0, ring_low, x1, ring_high, "n")

    # join the rows, the rings and the bus with met3 trunks
    rings = {"vss": ring_top - RING / 2, "vdd": ring_low + RING / 2}
    for net, offset, rows in block.trunks:
        if not rows:
            continue
        x = snap(centre + offset)
        ys = [y for y in tracks.heights(net) if any(spans[r][0] < y < spans[r][1] for r in rows if r in spans)]
        for y in ys:
            tracks.connect(y, net, x)
        if net in bus_y and "bus" in rows:
            ys.append(bus_y[net])
            tracks.connect(bus_y[net], net, x, scope=None)
        if net in rings and "ring" in rows:
            canvas.via1(x, rings[net])
            ys.append(rings[net])
        if len(ys) < 2:
            raise SystemExit("layout: trunk %s in %s joins nothing" % (net, block.name))
        canvas.box("met3", x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2)
        for y in ys:
            canvas.via2(x, y)
    return ring_bottom, ring_high


def mirrored(pairs, start=0.6):
    trunks = []
    for i, (left, right, rows) in enumerate(pairs):
        offset = start + TRUNK_PITCH * i
        trunks += [(left, -offset, rows), (right, offset, rows)]
    return trunks


# cells of the biquad

def ota(devices, inst):
    def d(name):
        return devices["%s.%s" % (inst, name)]

    def dev(name):
        return "%s.%s" % (inst, name)

    nets = {
        "dn": d("xm1")["d"], "dp": d("xm2")["d"], "tm": d("xm1")["s"], "tn": d("xm2")["s"],
        "inp": d("xm1")["g"], "inn": d("xm2")["g"], "outn": d("xc1")["d"], "outp": d("xc2")["d"],
        "lp": d("xl1")["d"], "ln": d("xl2")["d"], "bp": d("xb1")["d"], "bn": d("xb2")["d"],
        "cmfb": d("xl3")["g"], "": "",
        "nbias": "nbias", "pbias": "pbias", "ncas": "ncas", "pcas": "pcas", "vdd": "vdd", "vss": "vss",
    }

    def tracks(*specs):
        return ["|".join(nets[part] for part in spec.split("|")) for spec in specs]

    # degeneration halves either side of the input pair, both in common centroid
    units = max(1, math.ceil(d("xm1")["w"] / 8.0))
    degeneration = cross_gated(devices, dev("xk1"), dev("xk2"))
    pair = split_centroid(devices, dev("xm1"), dev("xm2"), units)
    rows_below = [
        Row("tail", folded(devices, dev("xt1"), 6.0) + folded(devices, dev("xt2"), 6.0, mirror=True),
            tracks("nbias"), tracks("vss", "tm|tn"), reach=1.2),
        Row("pair", degeneration[:1] + pair + degeneration[1:], tracks("inp", "", "inn"),
            tracks("tm", "tn", "dn", "", "dp")),
        Row("cascode", folded(devices, dev("xc1"), 6.0) + folded(devices, dev("xc2"), 6.0, mirror=True),
            tracks("ncas"), tracks("dn|dp", "outn|outp"), reach=1.2),
    ]

    # Fold the fixed loads into two rows, which keeps the block, and so the
    # bus that nodes A and B run along, short.
    fixed_left = folded(devices, dev("xl2"), 6.0, parts=2)
    fixed_right = folded(devices, dev("xl1"), 6.0, parts=2, mirror=True)

    # bleed cascodes outside the output cascodes, to keep the output tracks short
    rows_above = [
        Row("pcascode", folded(devices, dev("xbq2"), 6.0) + folded(devices, dev("xq2"), 6.0)
            + folded(devices, dev("xq1"), 6.0, mirror=True) + folded(devices, dev("xbq1"), 6.0, mirror=True),
            tracks("pcas"), tracks("outn|outp", "ln|lp", "dn|dp", "bn|bp"), reach=1.2),
        Row("load", fixed_left[:1] + folded(devices, dev("xl4"), 6.0)
            + folded(devices, dev("xl3"), 6.0, mirror=True) + fixed_right[:1],
            tracks("pbias", "cmfb"), tracks("vdd", "ln|lp"), reach=1.2),
        Row("fixed", fixed_left[1:] + fixed_right[1:], tracks("pbias"), tracks("vdd", "ln|lp"), reach=1.2),
        Row("bleed", folded(devices, dev("xb2"), 6.0) + folded(devices, dev("xb1"), 6.0, mirror=True),
            tracks("pbias"), tracks("vdd", "bn|bp"), reach=1.2),
    ]

    # single nets nearest the axis, so the two sides of a pair lie far apart
    crossed = nets["inp"] == nets["outn"] and nets["inn"] == nets["outp"]
    outputs = ("cascode", "pcascode", "bus") + (("pair",) if crossed else ())
    inputs = () if crossed else ("pair", "bus")
    trunks = mirrored([(nets[a], nets[b], rows) for a, b, rows in [
        ("tm", "tn", ("tail", "pair")),
        ("vss", "vss", ("tail", "ring", "bus")),
        ("nbias", "nbias", ("tail", "bus")),
        ("ncas", "ncas", ("cascode", "bus")),
        ("outn", "outp", outputs),
        ("dn", "dp", ("pair", "cascode", "pcascode")),
        ("pcas", "pcas", ("pcascode", "bus")),
        ("inp", "inn", inputs),
        ("pbias", "pbias", ("load", "fixed", "bleed", "bus")),
        ("ln", "lp", ("pcascode", "load", "fixed")),
        ("bn", "bp", ("pcascode", "bleed")),
        ("cmfb", "cmfb", ("load", "bus")),
        ("vdd", "vdd", ("load", "fixed", "bleed", "ring", "bus"))]])
    return Slice(inst, rows_below, rows_above, trunks)


def cmfb(devices, inst):
    def d(name):
        return devices["%s.%s" % (inst, name)]

    def dev(name):
        return "%s.%s" % (inst, name)

    nets = {
        "outp": d("xa1")["g"], "outn": d("xb1")["g"], "vcm": d("xa2")["g"], "cmfb": d("xa2")["d"],
        "sense": d("xa1")["d"], "sa": d("xa1")["s"], "sb": d("xb1")["s"], "": "",
        "nbias": "nbias", "vdd": "vdd", "vss": "vss",
    }

    def tracks(*specs):
        return ["|".join(nets[part] for part in spec.split("|")) for spec in specs]

    rows_below = [
        Row("tail", folded(devices, dev("xta"), 5.0) + folded(devices, dev("xtb"), 5.0, mirror=True),
            tracks("nbias"), tracks("vss", "sa|sb"), reach=1.2),
        Row("pair", centroid(devices, dev("xa1"), dev("xa2"), 2, drain_ends=True)
            + centroid(devices, dev("xb1"), dev("xb2"), 2, drain_ends=True),
            tracks("outp|outn", "vcm"), tracks("sa|sb", "sense", "cmfb")),
    ]
    rows_above = [
        Row("diode", folded(devices, dev("xds"), 5.0) + folded(devices, dev("xdc"), 5.0, mirror=True),
            tracks("sense|cmfb"), tracks("vdd", "sense|cmfb"), reach=1.2),
    ]
    trunks = mirrored([(nets[a], nets[b], rows) for a, b, rows in [
        ("vcm", "vcm", ("pair", "bus")),
        ("nbias", "nbias", ("tail", "bus")),
        ("vss", "vss", ("tail", "ring", "bus")),
        ("sa", "sb", ("tail", "pair")),
        ("sense", "cmfb", ("pair", "diode", "bus")),
        ("vdd", "vdd", ("diode", "ring", "bus")),
        ("outp", "outn", ("pair", "bus"))]])
    return Slice(inst, rows_below, rows_above, trunks)


def bank(devices, inst):
    def d(name):
        return devices["%s.%s" % (inst, name)]

    p, n = d("xv0p")["g"], d("xv0n")["g"]
    bits = [d("xv%dp" % k)["d"] for k in range(4)]
    codes = [d("xd%dn" % k)["g"] for k in range(4)]
    rows = []
    for k in (3, 2, 1, 0):
        rows.append(Row("bit%d" % k, varactors(devices, inst, k), [p, "", n], [bits[k]], strap=True))

    # inverters driving sd, between the trunks of the two sides
    drivers_n, drivers_p = [], []
    for k in range(4):
        drivers_n += folded(devices, "%s.xd%dn" % (inst, k), 9.0, mirror=True)
        drivers_p += folded(devices, "%s.xd%dp" % (inst, k), 9.0, mirror=True)
    place = [-4.5, -1.5, 1.5, 4.5]
    gaps = [place[k + 1] - place[k] - strip_width(drivers_n[k]) for k in range(3)]
    lower = Row("lower", drivers_n, ["|".join(codes)], ["vss", "|".join(bits)], gap=gaps)
    upper = Row("upper", drivers_p, ["|".join(codes)], ["vdd", "|".join(bits)], gap=gaps)
    varactor_rows = tuple(r.name for r in rows)
    trunks = []
    for k in range(4):
        trunks += [(bits[k], place[k] - 0.6, ("bit%d" % k, "lower", "upper")),
                   (codes[k], place[k] + 0.6, ("lower", "upper", "bus"))]
    trunks += [(p, -6.3, varactor_rows + ("bus",)), (n, 6.3, varactor_rows + ("bus",))]
    edge = max(r.width for r in rows) / 2 - 1.0
    trunks += [("vss", -edge, ("lower", "ring", "bus")), ("vss", edge, ("lower", "ring", "bus")),
               ("vdd", -edge + TRUNK_PITCH, ("upper", "ring", "bus")),
               ("vdd", edge - TRUNK_PITCH, ("upper", "ring", "bus"))]
    return Slice(inst, rows + [lower], [upper], trunks)


# top cell

# Quiet lines sit between the two sides of every differential pair, to keep
# the pair's coupling, which counts twice for the differential signal, low.
# Two of them part node A from node B, because a single one still let an
# couple to outp alone.
BUS = ["vss", "code0", "code1", "inp", "code2", "inn", "code3", "ap", "nbias", "an", "ncas",
       "pbias", "outp", "pcas", "outn", "vcm", "cmfba", "cmfbb", "vdd"]
MATCHED = ["ap", "an", "outp", "outn"]
ORDER = ["xba", "xcma", "xq", "xv2i", "xfb", "xfw", "xcmb", "xbb"]


def main():
    params, subckts = read_netlists()
    devices = flatten(params, subckts)
    print("layout: %d devices read from the cell netlists" % len(devices))

    blocks = []
    for inst in ORDER:
        ref = next(item[2] for item in subckts[TOP]["items"] if item[0] == inst)
        builder = {"ambgmc_ota": ota, "ambgmc_cmfb": cmfb, "ambgmc_bank": bank}[ref]
        blocks.append(builder(devices, inst))

    canvas = Canvas()
    tracks = Tracks()

    # stack the bus lines between the n-channel and p-channel halves
    bus_y, y = {}, 0.0
    for net in BUS:
        width = POWER_TRACK if net in ("vdd", "vss") else TRACK
        y += width / 2 + 0.7
        bus_y[net] = y
        y += width / 2
    bus_high = y + 1.0
    bus_low = -1.0

    # place the blocks left to right
    x = 0.0
    bottom, top = 0.0, 0.0
    for block in blocks:
        tracks.scope = block.name
        low, high = draw_slice(canvas, block, x, bus_low, bus_high, tracks, bus_y)
        bottom, top = min(bottom, low), max(top, high)
        print("layout: %s drawn, %.1f um wide" % (block.name, block.width))
        x += block.width + SLICE_GAP
    right = x - SLICE_GAP

    # Both node pairs run the same length of bus, so the fixed wiring load
    # of node B follows that of node A as closely as the placement allows.
    ends = [x for net in MATCHED for x in tracks.points[(None, round(bus_y[net], 4), net)]]
    for net in MATCHED:
        tracks.connect(bus_y[net], net, min(ends), scope=None)
        tracks.connect(bus_y[net], net, max(ends), scope=None)

    for net, y in bus_y.items():
        if net in ("vdd", "vss"):
            tracks.widths[(None, round(y, 4), net)] = POWER_TRACK
    tracks.draw(canvas)

    # cover every p-channel half with one n-well
    canvas.box("nwell", -0.4, bus_high - 0.4, right + 0.4, top + 0.4)
    canvas.box("boundary", -1.0, bottom - 1.0, right + 1.0, top + 1.0)

    # label every port of the subcircuit on its bus line
    for net in subckts[TOP]["ports"]:
        if net not in bus_y:
            raise SystemExit("layout: port %s has no line on the bus" % net)
        xs = tracks.points[(None, round(bus_y[net], 4), net)]
        canvas.label(net, min(xs), bus_y[net])

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    canvas.layout.write(OUT)
    area = (right + 2.0) * (top - bottom + 2.0)
    print("layout: wrote %s, %.1f x %.1f um, %.0f um2" % (OUT, right + 2.0, top - bottom + 2.0, area))


if __name__ == "__main__":
    main()
