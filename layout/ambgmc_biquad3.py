# ambgmc biquad 3 layout

import math
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "cells", "ambgmc_sizes.spice")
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
TRACK_SPACE = 0.5
POWER_TRACK = 0.8
TRUNK = 0.4
TRUNK_GAP = 0.5
STRIP_GAP = 0.8
RING = 0.5
RING_MARGIN = 0.8
SLICE_GAP = 1.5
TAP_BAND = 1.0
BUS_SPACE = 0.7

# Nodes A and B run on 4 um met2 lines, 1.6 um met3 trunks and 0.6 um
# tracks in the rows, which keeps each node's wiring resistance times its
# capacitance at w0 well below 0.02 rad (layout/ambgmc_biquad3_rc.md).
NODES = {"ap", "an", "outp", "outn"}
NODE_LINE = 4.0
NODE_TRUNK = 1.6
NODE_TRACK = 0.6

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NLVT = NFET + "_lvt"
PLVT = PFET + "_lvt"


def snap(value):
    return round(value / GRID) * GRID


# finger table

def read_table():
    table = {}
    with open(SIZES) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line):
                    table[key] = float(eval(value.strip("{}"), {"__builtins__": {}}, dict(table)))
    return table


# cell topology: name, drain gate source bulk, model, L, finger width, count

OTA_PORTS = "inp inn outp outn cmfb"
OTA = [
    ("xm1", "dn inp tm vss", NLVT, 0.25, "wf_pair", "nf_pair*k"),
    ("xm2", "dp inn tn vss", NLVT, 0.25, "wf_pair", "nf_pair*k"),
    ("xt1", "tm nbias vss vss", NFET, 0.5, "wf_tail", "nf_tail*k"),
    ("xt2", "tn nbias vss vss", NFET, 0.5, "wf_tail", "nf_tail*k"),
    ("xk1", "tm inp tn vss", NLVT, 0.25, "wf_degen", "nf_degen*k"),
    ("xk2", "tn inn tm vss", NLVT, 0.25, "wf_degen", "nf_degen*k"),
    ("xc1", "outn ncas dn vss", NLVT, 0.25, "wf_ncas", "nf_ncas*k"),
    ("xc2", "outp ncas dp vss", NLVT, 0.25, "wf_ncas", "nf_ncas*k"),
    ("xb1", "bp pbias vdd vdd", PLVT, 1.0, "wf_bleed", "nf_bleed*k"),
    ("xb2", "bn pbias vdd vdd", PLVT, 1.0, "wf_bleed", "nf_bleed*k"),
    ("xbq1", "dp pcas bp vdd", PLVT, 0.35, "wf_bcas", "nf_bcas*k"),
    ("xbq2", "dn pcas bn vdd", PLVT, 0.35, "wf_bcas", "nf_bcas*k"),
    ("xl1", "lp pbias vdd vdd", PLVT, 1.0, "wf_fixed", "nf_fixed*k"),
    ("xl2", "ln pbias vdd vdd", PLVT, 1.0, "wf_fixed", "nf_fixed*k"),
    ("xl3", "lp cmfb vdd vdd", PLVT, 0.5, "wf_ctrl", "nf_ctrl*k"),
    ("xl4", "ln cmfb vdd vdd", PLVT, 0.5, "wf_ctrl", "nf_ctrl*k"),
    ("xq1", "outp pcas lp vdd", PLVT, 0.6, "wf_pcas", "nf_pcas*k"),
    ("xq2", "outn pcas ln vdd", PLVT, 0.6, "wf_pcas", "nf_pcas*k"),
]

CMFB_PORTS = "outp outn vcm cmfb"
CMFB = [
    ("xa1", "sense outp sa vss", NLVT, 0.5, "wf_cmpair", "n"),
    ("xa2", "cmfb vcm sa vss", NLVT, 0.5, "wf_cmpair", "n"),
    ("xb1", "sense outn sb vss", NLVT, 0.5, "wf_cmpair", "n"),
    ("xb2", "cmfb vcm sb vss", NLVT, 0.5, "wf_cmpair", "n"),
    ("xta", "sa nbias vss vss", NFET, 0.5, "wf_tail", "nf_cmtail*n"),
    ("xtb", "sb nbias vss vss", NFET, 0.5, "wf_tail", "nf_cmtail*n"),
    ("xds", "sm sense vdd vdd", PLVT, 0.5, "wf_cmdiode", "nf_cmdiode*n"),
    ("xdsc", "sense pcas sm vdd", PLVT, 0.6, "wf_pcas", "nf_cmcas*n"),
    ("xdc", "cm cmfb vdd vdd", PLVT, 0.5, "wf_cmdiode", "nf_cmdiode*n"),
    ("xdcc", "cmfb pcas cm vdd", PLVT, 0.6, "wf_pcas", "nf_cmcas*n"),
]

BANK_PORTS = "p n"
BANK = []
for bit in range(4):
    BANK += [
        ("xv%dp" % bit, "sd%d p sd%d vss" % (bit, bit), NFET, 1.0, "wf_var", "nv*%d" % 2 ** bit),
        ("xv%dn" % bit, "sd%d n sd%d vss" % (bit, bit), NFET, 1.0, "wf_var", "nv*%d" % 2 ** bit),
        ("xd%dn" % bit, "sd%d code%d vss vss" % (bit, bit), NFET, 0.15, "wf_drvn", "%d" % 2 ** bit),
        ("xd%dp" % bit, "sd%d code%d vdd vdd" % (bit, bit), PFET, 0.15, "wf_drvp", "%d" % 2 ** bit),
    ]

# cell: its scale parameter, ports and devices
CELLS = {"ota": ("k", OTA_PORTS, OTA), "cmfb": ("n", CMFB_PORTS, CMFB), "bank": ("nv", BANK_PORTS, BANK)}

# instance, cell, nets on its ports, scale (k, n or nv)
BIQUAD = [
    ("xv2i", "ota", "inp inn ap an cmfba", 1),
    ("xfb", "ota", "outn outp ap an cmfba", 1),
    ("xq", "ota", "an ap ap an cmfba", "kq3"),
    ("xcma", "cmfb", "ap an vcm drivea", "ncm3"),
    ("xba", "bank", "ap an", "nv_bq3a"),
    ("xfw", "ota", "ap an outp outn cmfbb", 1),
    ("xcmb", "cmfb", "outp outn vcm driveb", 2),
    ("xbb", "bank", "outp outn", "nv_bq3b"),
]
PORTS = ("inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas "
         "cmfba drivea cmfbb driveb vdd vss").split()
GLOBAL = {"vdd", "vss", "nbias", "pbias", "ncas", "pcas", "vcm", "code0", "code1", "code2", "code3"}


def whole(value, what):
    if abs(value - round(value)) > 1e-6 or round(value) < 1:
        raise SystemExit("layout: %s is %g, not a whole number of fingers" % (what, value))
    return int(round(value))


def flatten(table):
    """Every device of the biquad as one finger width, length and count, and each instance's nets."""
    devices, nets = {}, {}
    for inst, cell, ports, scale in BIQUAD:
        parameter, names, items = CELLS[cell]
        scope = dict(table, **{parameter: table[scale] if isinstance(scale, str) else scale})
        mapping = dict(zip(names.split(), ports.split()))
        local = nets.setdefault(inst, {"": ""})
        for name, pins, model, length, finger, count in items:
            for pin in pins.split():
                local[pin] = mapping.get(pin, pin if pin in GLOBAL else "%s_%s" % (inst, pin))
            terminal = [local[pin] for pin in pins.split()]
            width = table[finger]
            if abs(snap(width) - width) > 1e-9:
                raise SystemExit("layout: %s = %g is off the %g um grid" % (finger, width, GRID))
            key = "%s.%s" % (inst, name)
            copies = eval(count, {"__builtins__": {}}, scope)
            devices[key] = {
                "model": model, "d": terminal[0], "g": terminal[1], "s": terminal[2], "b": terminal[3],
                "w": width, "l": length, "m": whole(copies, key),
            }
    return devices, nets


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

    def via2(self, x, y, width=TRUNK, height=TRACK):
        """via2 cuts on a 0.4 um pitch over the crossing of a trunk and a line"""
        columns = max(1, int((width - 0.4) / 0.4 + 1e-9) + 1)
        rows = max(1, int((height - 0.4) / 0.4 + 1e-9) + 1)
        x0 = snap(x - 0.2 * (columns - 1))
        y0 = snap(y - 0.2 * (rows - 1))
        for i in range(columns):
            for j in range(rows):
                self.square("via2", x0 + 0.4 * i, y0 + 0.4 * j, 0.2)
        x1, y1 = x0 + 0.4 * (columns - 1), y0 + 0.4 * (rows - 1)
        self.box("met2", x0 - 0.2, y0 - 0.15, x1 + 0.2, y1 + 0.15)
        self.box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


# strips: one diffusion each, with its gates and the regions between them

def flavour(model):
    return {NFET: ("n", False), NLVT: ("n", True), PFET: ("p", False), PLVT: ("p", True)}[model]


def strip(device, gates, regions):
    return {"model": device["model"], "l": device["l"], "w": device["w"], "gates": gates, "regions": regions}


def run(device, count, mirror=False):
    """count fingers of one device, sources at the ends where the count is even"""
    regions = [device["s"] if i % 2 == 0 else device["d"] for i in range(count + 1)]
    if mirror:
        regions.reverse()
    return strip(device, [device["g"]] * count, regions)


def split_pair(a, b):
    """Two devices on their own sources, common centroid in ABBA order.

    Fingers go in units of two around a drain when the count a side is a
    multiple of four, else one by one, so the order is a palindrome.
    """
    count = a["m"]
    if b["m"] != count or count % 2 or a["w"] != b["w"] or a["l"] != b["l"]:
        raise SystemExit("layout: pair of %d and %d fingers cannot be common centroid" % (a["m"], b["m"]))
    unit = 2 if count % 4 == 0 else 1
    order = "".join(key * unit for key in "ABBA" * (count // (2 * unit)))
    pick = {"A": a, "B": b}

    # neighbouring fingers of one device share a diffusion
    strips = []
    start = 0
    while start < len(order):
        end = start
        while end < len(order) and order[end] == order[start]:
            end += 1
        strips.append(run(pick[order[start]], end - start, mirror=start >= len(order) / 2))
        start = end
    return strips


def common_source(a, b):
    """Two devices on one source, one finger each in ABBA order, drains at the ends."""
    count = a["m"]
    if b["m"] != count or a["s"] != b["s"] or a["w"] != b["w"] or a["l"] != b["l"]:
        raise SystemExit("layout: %s and %s share no source" % (a["d"], b["d"]))
    order = ("ABBA" * count)[:2 * count]
    pick = {"A": a, "B": b}
    gates, regions = [], [pick[order[0]]["d"]]
    for i, key in enumerate(order):
        gates.append(pick[key]["g"])
        regions.append(a["s"] if i % 2 == 0 else pick[key]["d"])
    return strip(a, gates, regions)


def cross_gated(a, b):
    """Two triode devices between the same two nodes, halves ABBA either side of the pair."""
    count = a["m"]
    if a["d"] != b["s"] or a["s"] != b["d"] or b["m"] != count or a["w"] != b["w"]:
        raise SystemExit("layout: %s and %s are no cross-gated pair" % (a["g"], b["g"]))
    order = [{"A": a["g"], "B": b["g"]}[key] for key in ("ABBA" * count)[:2 * count]]
    regions = [a["d"] if i % 2 == 0 else a["s"] for i in range(count + 1)]
    return [strip(a, order[:count], regions), strip(a, order[count:], regions[::-1])]


def varactor_rows(devices, bank, capacity):
    """Gates of each bit in rows of up to capacity fingers, rows ABBA and BAAB by turns."""
    rows = []
    for bit in range(4):
        p, n = devices["%s.xv%dp" % (bank, bit)], devices["%s.xv%dn" % (bank, bit)]
        parts = math.ceil(2 * p["m"] / capacity)
        pairs, extra = divmod(p["m"], parts)
        for part in range(parts):
            gates = 2 * (pairs + (part < extra))
            pattern = "ABBA" if len(rows) % 2 == 0 else "BAAB"
            order = (pattern * gates)[:gates]
            pick = {"A": p["g"], "B": n["g"]}
            net = [None] + [pick[key] for key in order] + [None]
            rows.append(("bit%d.%d" % (bit, part), p["d"],
                         strip(p, net, [p["d"]] * (len(net) + 1))))
    return rows


# rows and their channels

class Row:
    """Strips side by side, gate tracks below them and region tracks above."""

    def __init__(self, name, strips, gate_tracks, region_tracks, strap=False, gap=STRIP_GAP, reach=None,
                 paired=False):
        self.name = name
        self.paired = paired
        self.reach = reach
        self.strips = strips
        self.gate_tracks = gate_tracks
        self.region_tracks = region_tracks
        self.strap = strap
        self.gaps = gap if isinstance(gap, list) else [gap] * (len(strips) - 1)
        self.width = sum(strip_width(s) for s in strips) + sum(self.gaps)
        self.diff_height = max(s["w"] for s in strips)
        self.kind, self.lvt = flavour(strips[0]["model"])
        self.height = (TAP_BAND + self.span(gate_tracks) + 0.4 + HEAD_HEIGHT + HEAD_GAP
                       + self.diff_height + 0.6 + self.span(region_tracks))

    def width_of(self, spec):
        return NODE_TRACK if set(track_nets(spec)) & NODES else TRACK

    def span(self, specs):
        return sum(self.width_of(spec) + TRACK_SPACE for spec in specs)

    def centres(self, specs, base):
        """Track centres from base up, each track's own width apart."""
        found, edge = {}, base
        for spec in specs:
            width = self.width_of(spec)
            for net in track_nets(spec):
                found[net] = (edge + TRACK_SPACE / 2 + width / 2, width)
            edge += width + TRACK_SPACE
        return found


def strip_width(item):
    gates = len(item["gates"])
    return 2 * END_REGION + gates * item["l"] + (gates - 1) * INNER_REGION


def track_nets(spec):
    return [net for net in spec.split("|") if net]


def draw_row(canvas, row, x_center, y0, tracks):
    """Draw a row above its tap band and connect it to its tracks."""
    y0 += TAP_BAND
    gate_y = row.centres(row.gate_tracks, y0 + 0.15)
    head_bottom = y0 + row.span(row.gate_tracks) + 0.4
    yb = head_bottom + HEAD_HEIGHT + HEAD_GAP
    yt = yb + row.diff_height
    region_y = row.centres(row.region_tracks, yt + 0.6 + 0.15)

    x = snap(x_center - row.width / 2)
    for item, gap in zip(row.strips, row.gaps + [0.0]):
        x = draw_strip(canvas, item, x, yb, head_bottom, gate_y, region_y, tracks, row)
        x += gap

    # cover the whole row with its implant and threshold adjust
    x0, x1 = x_center - row.width / 2, x_center + row.width / 2
    implant = "nsdm" if row.kind == "n" else "psdm"
    canvas.box(implant, x0 - 0.2, yb - 0.2, x1 + 0.2, yt + 0.2)
    if row.lvt:
        canvas.box("lvtn", x0 - 0.2, yb - 0.2, x1 + 0.2, yt + 0.2)


def draw_strip(canvas, item, x, yb, head_bottom, gate_y, region_y, tracks, row):
    length, width = item["l"], item["w"]
    yt = yb + width
    x_end = x + strip_width(item)
    canvas.box("diff", x, yb, x_end, yt)

    # place the regions and gates along the strip
    regions, gates = [], []
    cursor = x
    for i, net in enumerate(item["regions"]):
        span = END_REGION if i in (0, len(item["regions"]) - 1) else INNER_REGION
        if i == 0:
            centre = cursor + span - GATE_SPACE - CONTACT / 2
        elif i == len(item["regions"]) - 1:
            centre = cursor + GATE_SPACE + CONTACT / 2
        else:
            centre = cursor + span / 2
        regions.append((centre, net))
        cursor += span
        if i < len(item["gates"]):
            gates.append((cursor + length / 2, item["gates"][i]))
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
        mcon_low = li_low if row.reach is None else max(li_low, li_high - row.reach)
        mcons = max(1, int((li_high - mcon_low - CONTACT) / 0.36 + 1e-9) + 1)
        mcon_first = snap((mcon_low + li_high) / 2 - 0.18 * (mcons - 1))
        for k in range(mcons):
            canvas.square("mcon", centre, mcon_first + 0.36 * k, CONTACT)
        track, track_width = region_y[net]
        canvas.box("met1", centre - STRIPE / 2, mcon_first - 0.145, centre + STRIPE / 2, track + 0.16)
        canvas.via1(centre, track)
        tracks.connect(track, net, centre, track_width)
    if row.strap:
        canvas.box("met1", regions[0][0] - STRIPE / 2, yt + 0.25, regions[-1][0] + STRIPE / 2, yt + 0.55)

    # draw the gates with their heads, and tie each dummy to its outer region in li
    head_top = head_bottom + HEAD_HEIGHT
    contact_y = head_bottom + HEAD_HEIGHT / 2
    head = max(length, HEAD_WIDTH)
    contacts = []
    for i, (centre, net) in enumerate(gates):
        canvas.box("poly", centre - length / 2, head_top, centre + length / 2, yt + 0.13)
        canvas.box("poly", centre - head / 2, head_bottom, centre + head / 2, head_top)
        if net is None:
            outer = regions[0][0] if i == 0 else regions[-1][0]
            canvas.square("licon", centre, contact_y, CONTACT)
            canvas.box("li", min(centre, outer) - 0.085, head_bottom, max(centre, outer) + 0.085, head_top)
            canvas.box("li", outer - 0.085, head_bottom, outer + 0.085, yb + width / 2)
        elif row.paired and contacts and contacts[-1][1] == net and contacts[-1][2] == i - 1:
            canvas.box("poly", gates[i - 1][0], head_bottom, centre, head_top)
            contacts[-1] = ((gates[i - 1][0] + centre) / 2, net, None)
        else:
            contacts.append((centre, net, i))

    # contact each head, or each bridged pair of heads, and strap it down to its track
    for centre, net, _ in contacts:
        canvas.square("licon", centre, contact_y, CONTACT)
        canvas.box("li", centre - 0.085, head_bottom, centre + 0.085, head_top)
        canvas.square("mcon", centre, contact_y, CONTACT)
        track, track_width = gate_y[net]
        canvas.box("met1", centre - STRIPE / 2, track - 0.16, centre + STRIPE / 2, contact_y + 0.145)
        canvas.via1(centre, track)
        tracks.connect(track, net, centre, track_width)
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
        return [(y, self.widths[(scope, y, name)]) for (scope, y, name) in self.points
                if scope == self.scope and name == net]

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
        trunk_span = max(abs(x) + width / 2 for _, x, _, width in trunks) + TRUNK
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
    """Tap strip under a row, joined to both sides of the ring in tap, li and met1."""
    low, high = y + 0.2, y + 0.61
    canvas.box("psdm" if kind == "p" else "nsdm", x0, low - 0.125, x1, high + 0.125)
    for layer in ("tap", "li", "met1"):
        canvas.box(layer, x0, low, x1, high)
    count = int((x1 - x0 - 2 * RING) / 0.51)
    start = snap((x0 + x1) / 2 - 0.255 * (count - 1))
    for k in range(count):
        canvas.square("licon", start + 0.51 * k, (low + high) / 2, CONTACT)
        canvas.square("mcon", start + 0.51 * k, (low + high) / 2, CONTACT)


def draw_slice(canvas, block, x0, bus_low, bus_high, tracks, bus):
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
    for net, offset, rows, width in block.trunks:
        x = snap(centre + offset)
        joints = [(y, height) for y, height in tracks.heights(net)
                  if any(spans[r][0] < y < spans[r][1] for r in rows if r in spans)]
        for y, _ in joints:
            tracks.connect(y, net, x)
        if net in bus and "bus" in rows:
            joints.append(bus[net])
            tracks.connect(bus[net][0], net, x, bus[net][1], scope=None)
        if net in rings and "ring" in rows:
            canvas.via1(x, rings[net])
            joints.append((rings[net], TRACK))
        if len(joints) < 2:
            raise SystemExit("layout: trunk %s in %s joins nothing" % (net, block.name))
        ys = [y for y, _ in joints]
        canvas.box("met3", x - width / 2, min(ys) - 0.2, x + width / 2, max(ys) + 0.2)
        for y, height in joints:
            canvas.via2(x, y, width, height)
    return ring_bottom, ring_high


def trunk_width(net):
    return NODE_TRUNK if net in NODES else TRUNK


def mirrored(pairs, start=0.4):
    """Trunk pairs from the axis outwards, the first net of each on the left."""
    trunks = []
    edge = start
    for left, right, rows in pairs:
        width = max(trunk_width(left), trunk_width(right))
        offset = edge + width / 2
        trunks += [(left, -offset, rows, width), (right, offset, rows, width)]
        edge += width + TRUNK_GAP
    return trunks


def side_tracks(pairs):
    """Track specs for nets that pair up across the axis, each once."""
    specs = []
    for left, right in pairs:
        spec = left if left == right else "%s|%s" % (left, right)
        if spec not in specs:
            specs.append(spec)
    return specs


def run_width(device, count):
    return 2 * END_REGION + count * device["l"] + (count - 1) * INNER_REGION


def fill(items, limit):
    """Split (device, count) items, in order, into rows up to limit um, splitting at even counts."""
    packed, used = [[]], 0.0
    for device, count in items:
        while count:
            gap = STRIP_GAP if packed[-1] else 0.0
            fit = count
            while fit and used + gap + run_width(device, fit) > limit:
                fit -= 1
            if fit < count:
                fit -= fit % 2
            if not fit:
                if not packed[-1]:
                    raise SystemExit("layout: rows of %.1f um hold no two fingers of L = %g" % (limit, device["l"]))
                packed.append([])
                used = 0.0
                continue
            packed[-1].append((device, fit))
            used += gap + run_width(device, fit)
            count -= fit
    return packed


def pack(items, room):
    """The fewest rows of about equal width, none wider than room."""
    total = sum(run_width(device, count) + STRIP_GAP for device, count in items)
    for rows in range(max(1, math.ceil(total / room)), 50):
        limit = total / rows
        while limit <= room:
            packed = fill(items, limit)
            if len(packed) <= rows:
                return packed
            limit += 0.1
    raise SystemExit("layout: devices do not fit rows of %.1f um" % room)


def mirrored_rows(name, pairs, room, **options):
    """Device pairs in rows of about equal width, the first of each pair left and mirrored on the right."""
    twin = {id(right): left for left, right in pairs}
    rows = []
    for i, part in enumerate(pack([(right, right["m"]) for _, right in pairs], room)):
        left = [run(twin[id(device)], count) for device, count in reversed(part)]
        right = [run(device, count, mirror=True) for device, count in part]
        couples = [(twin[id(device)], device) for device, _ in part]
        gates = side_tracks((a["g"], b["g"]) for a, b in couples)
        regions = side_tracks([(a["s"], b["s"]) for a, b in couples] + [(a["d"], b["d"]) for a, b in couples])
        rows.append(Row("%s%d" % (name, i), left + right, gates, regions, **options))
    return rows


# cells of the biquad

def ota(devices, inst, nets):
    def d(name):
        return devices["%s.%s" % (inst, name)]

    def tracks(*specs):
        return ["|".join(nets[part] for part in spec.split("|")) for spec in specs]

    # degeneration halves either side of the input pair, which is common centroid
    degeneration = cross_gated(d("xk1"), d("xk2"))
    pair = Row("pair", degeneration[:1] + split_pair(d("xm1"), d("xm2")) + degeneration[1:],
               tracks("inp", "", "inn"), tracks("tm", "tn", "dn", "", "dp"))
    cascode = Row("cascode", [run(d("xc1"), d("xc1")["m"]), run(d("xc2"), d("xc2")["m"], mirror=True)],
                  tracks("ncas"), tracks("dn|dp", "outn|outp"), reach=1.2)

    # bleed cascodes outside the output cascodes, to keep the output tracks short
    cascodes = [run(d("xbq2"), d("xbq2")["m"]), run(d("xq2"), d("xq2")["m"]),
                run(d("xq1"), d("xq1")["m"], mirror=True), run(d("xbq1"), d("xbq1")["m"], mirror=True)]
    pcascode = Row("pcascode", cascodes, tracks("pcas"), tracks("outn|outp", "ln|lp", "dn|dp", "bn|bp"), reach=1.2)

    # Fold the tails, loads and bleeds into rows no wider than the cascodes,
    # so the block, and the bus of nodes A and B along it, stays short.
    room = (max(pcascode.width, pair.width) - STRIP_GAP) / 2
    tails = mirrored_rows("tail", [(d("xt1"), d("xt2"))], room, reach=1.2)
    loads = mirrored_rows("load", [(d("xl4"), d("xl3")), (d("xl2"), d("xl1")), (d("xb2"), d("xb1"))],
                          room, reach=1.2)
    below, above = tails + [pair, cascode], [pcascode] + loads
    tails = tuple(row.name for row in tails)
    loads = tuple(row.name for row in loads)

    # Single nets lie nearest the axis, so the two sides of a pair lie far
    # apart. The input tracks span the whole pair row, so each is also tapped
    # from the far side, which halves its run.
    crossed = nets["inp"] == nets["outn"] and nets["inn"] == nets["outp"]
    outputs = ("cascode", "pcascode", "bus") + (("pair",) if crossed else ())
    inputs = () if crossed else ("pair", "bus")
    pairs = [
        ("tm", "tn", tails + ("pair",)),
        ("vss", "vss", tails + ("ring", "bus")),
        ("nbias", "nbias", tails + ("bus",)),
        ("ncas", "ncas", ("cascode", "bus")),
        ("outn", "outp", outputs),
        ("dn", "dp", ("pair", "cascode", "pcascode")),
        ("pcas", "pcas", ("pcascode", "bus")),
        ("inn", "inp", ("pair", "bus")),
        ("inp", "inn", inputs),
        ("pbias", "pbias", loads + ("bus",)),
        ("ln", "lp", ("pcascode",) + loads),
        ("bn", "bp", ("pcascode",) + loads),
        ("cmfb", "cmfb", loads + ("bus",)),
        ("vdd", "vdd", loads + ("ring", "bus"))]
    trunks = mirrored([(nets[a], nets[b], rows) for a, b, rows in pairs if rows])
    return Slice(inst, below, above, trunks)


def cmfb(devices, inst, nets):
    def d(name):
        return devices["%s.%s" % (inst, name)]

    def tracks(*specs):
        return ["|".join(nets[part] for part in spec.split("|")) for spec in specs]

    pair = Row("pair", [common_source(d("xa1"), d("xa2")), common_source(d("xb1"), d("xb2"))],
               tracks("outp|outn", "vcm"), tracks("sa|sb", "sense", "cmfb"))
    cascode = Row("cascode", [run(d("xdsc"), d("xdsc")["m"]), run(d("xdcc"), d("xdcc")["m"], mirror=True)],
                  tracks("pcas"), tracks("sm|cm", "sense|cmfb"), reach=1.2)
    diode = Row("diode", [run(d("xds"), d("xds")["m"]), run(d("xdc"), d("xdc")["m"], mirror=True)],
                tracks("sense|cmfb"), tracks("vdd", "sm|cm"), reach=1.2)
    room = (max(pair.width, cascode.width, diode.width) - STRIP_GAP) / 2
    tails = mirrored_rows("tail", [(d("xta"), d("xtb"))], room, reach=1.2)
    names = tuple(row.name for row in tails)
    trunks = mirrored([(nets[a], nets[b], rows) for a, b, rows in [
        ("vcm", "vcm", ("pair", "bus")),
        ("nbias", "nbias", names + ("bus",)),
        ("vss", "vss", names + ("ring", "bus")),
        ("sa", "sb", names + ("pair",)),
        ("sense", "cmfb", ("pair", "cascode", "diode", "bus")),
        ("sm", "cm", ("cascode", "diode")),
        ("pcas", "pcas", ("cascode", "bus")),
        ("vdd", "vdd", ("diode", "ring", "bus")),
        ("outp", "outn", ("pair", "bus"))]])
    return Slice(inst, tails + [pair], [cascode, diode], trunks)


def bank(devices, inst, nets):
    def d(name):
        return devices["%s.%s" % (inst, name)]

    p, n = nets["p"], nets["n"]
    bits = [nets["sd%d" % k] for k in range(4)]
    codes = [nets["code%d" % k] for k in range(4)]

    # Rows hold the fingers of bit 1, and bit 3, the largest load, lies
    # nearest the bus. Neighbouring gates of one side share a head and its
    # contact, which halves the straps that load the node.
    rows = [Row(name, [item], [p, n], [sd], strap=True, paired=True)
            for name, sd, item in varactor_rows(devices, inst, 2 * d("xv1p")["m"])]
    names = {k: tuple(row.name for row in rows if row.name.startswith("bit%d." % k)) for k in range(4)}

    # drivers of each bit under its sd and code trunks, near the axis
    lower = [run(d("xd%dn" % k), d("xd%dn" % k)["m"], mirror=True) for k in range(4)]
    upper = [run(d("xd%dp" % k), d("xd%dp" % k)["m"], mirror=True) for k in range(4)]
    widths = [strip_width(item) for item in lower]
    gaps = [max(STRIP_GAP, 2.0 - (widths[k] + widths[k + 1]) / 2) for k in range(3)]
    lower = Row("lower", lower, ["|".join(codes)], ["vss", "|".join(bits)], gap=gaps)
    upper = Row("upper", upper, ["|".join(codes)], ["vdd", "|".join(bits)], gap=gaps)
    place = [-lower.width / 2 + widths[0] / 2]
    for k in range(3):
        place.append(place[-1] + (widths[k] + widths[k + 1]) / 2 + gaps[k])

    trunks = []
    for k in range(4):
        trunks += [(bits[k], place[k] - 0.45, names[k] + ("lower", "upper"), TRUNK),
                   (codes[k], place[k] + 0.45, ("lower", "upper", "bus"), TRUNK)]

    # two trunks a side over the varactors, p and n mirrored
    varactors = tuple(row.name for row in rows) + ("bus",)
    width = max(row.width for row in rows)
    quarter = snap(width / 4)
    step = (NODE_TRUNK + TRUNK_GAP) / 2
    for x in (quarter - step, -quarter - step):
        trunks += [(p, x, varactors, NODE_TRUNK), (n, -x, varactors, NODE_TRUNK)]
    edge = width / 2 - 1.0
    trunks += [("vss", -edge, ("lower", "ring", "bus"), TRUNK), ("vss", edge, ("lower", "ring", "bus"), TRUNK),
               ("vdd", -edge + 0.9, ("upper", "ring", "bus"), TRUNK),
               ("vdd", edge - 0.9, ("upper", "ring", "bus"), TRUNK)]
    return Slice(inst, [lower] + rows, [upper], trunks)


# top cell

# Quiet lines sit between the two sides of every differential pair, and the
# order mirrors about vcm, so each line couples alike to the two sides of a
# pair. The CMFB line of each node faces its own drive line, which the
# filter joins to it.
BUS = ["vss", "code0", "cmfbb", "code1", "cmfba", "inp", "ncas", "outp", "nbias", "ap", "vcm",
       "an", "pbias", "outn", "pcas", "inn", "drivea", "code2", "driveb", "code3", "vdd"]
MATCHED = [("ap", "an"), ("outp", "outn")]
ORDER = ["xcma", "xv2i", "xba", "xq", "xfw", "xfb", "xbb", "xcmb"]


def main():
    table = read_table()
    devices, nets = flatten(table)
    fingers = sum(device["m"] for device in devices.values())
    print("layout: %d devices, %d fingers from the finger table" % (len(devices), fingers))

    builders = {"ota": ota, "cmfb": cmfb, "bank": bank}
    cells = {inst: cell for inst, cell, _, _ in BIQUAD}
    blocks = [builders[cells[inst]](devices, inst, nets[inst]) for inst in ORDER]

    canvas = Canvas()
    tracks = Tracks()

    # stack the bus lines between the n-channel and p-channel halves
    bus, y = {}, 0.0
    for net in BUS:
        width = NODE_LINE if net in NODES else POWER_TRACK if net in ("vdd", "vss") else TRACK
        y += width / 2 + BUS_SPACE
        bus[net] = (y, width)
        y += width / 2
    bus_high = y + 1.0
    bus_low = -1.0

    # place the blocks left to right
    x = 0.0
    bottom, top = 0.0, 0.0
    for block in blocks:
        tracks.scope = block.name
        low, high = draw_slice(canvas, block, x, bus_low, bus_high, tracks, bus)
        bottom, top = min(bottom, low), max(top, high)
        print("layout: %s drawn, %.1f um wide" % (block.name, block.width))
        x += block.width + SLICE_GAP
    right = x - SLICE_GAP

    # run both lines of a node over the same length, so the two sides load alike
    for pair in MATCHED:
        points = [tracks.points[(None, round(bus[net][0], 4), net)] for net in pair]
        ends = (min(min(xs) for xs in points), max(max(xs) for xs in points))
        for net in pair:
            for x in ends:
                tracks.connect(bus[net][0], net, x, bus[net][1], scope=None)
        print("layout: node %s runs %.1f um of bus" % ("/".join(pair), ends[1] - ends[0]))
    tracks.draw(canvas)

    # cover every p-channel half with one n-well
    canvas.box("nwell", -0.4, bus_high - 0.4, right + 0.4, top + 0.4)
    canvas.box("boundary", -1.0, bottom - 1.0, right + 1.0, top + 1.0)

    # label every port on its bus line
    for net in PORTS:
        if net not in bus:
            raise SystemExit("layout: port %s has no line on the bus" % net)
        xs = tracks.points[(None, round(bus[net][0], 4), net)]
        canvas.label(net, min(xs), bus[net][0])

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    canvas.layout.write(OUT)
    area = (right + 2.0) * (top - bottom + 2.0)
    print("layout: wrote %s, %.1f x %.1f um, %.0f um2" % (OUT, right + 2.0, top - bottom + 2.0, area))


if __name__ == "__main__":
    main()
