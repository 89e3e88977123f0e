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
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met2_label": (69, 5), "met2_pin": (69, 16), "met4_label": (71, 5), "met4_pin": (71, 16),
    "boundary": (235, 4),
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
BUS_SPACE = 0.5

# varactor stack spacing
COMB_GAP = 0.11
ROW_GAP = 0.27
SD_ZONE = 1.2
BAR_EDGE = 0.15

# Nodes A and B run on 1.2 um met4 lines, 0.6 um met3 trunks and 0.4 um
# tracks, with quiet space around them. The narrow wiring keeps its
# capacitance low, and its resistance times the node capacitance at w0
# stays below 0.02 rad (layout/ambgmc_biquad3_rc.md).
NODES = {"ap", "an", "outp", "outn"}
NODE_LINE = 1.2
NODE_TRUNK = 0.6
NODE_TRACK = 0.4
NODE_GAP = 1.0
NODE_CONTACT = 4.8
BAND_EDGE = 0.6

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

    def label(self, text, x, y, layer="met2"):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        self.square(layer + "_pin", x, y, TRACK)

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def cuts(self, layer, x, y, width, height):
        """Cuts on a 0.4 um pitch over the crossing of a trunk and a line, and their span"""
        columns = max(1, int((width - 0.4) / 0.4 + 1e-9) + 1)
        rows = max(1, int((height - 0.4) / 0.4 + 1e-9) + 1)
        x0 = snap(x - 0.2 * (columns - 1))
        y0 = snap(y - 0.2 * (rows - 1))
        for i in range(columns):
            for j in range(rows):
                self.square(layer, x0 + 0.4 * i, y0 + 0.4 * j, 0.2)
        return x0, y0, x0 + 0.4 * (columns - 1), y0 + 0.4 * (rows - 1)

    def via2(self, x, y, width=TRUNK, height=TRACK):
        x0, y0, x1, y1 = self.cuts("via2", x, y, width, height)
        self.box("met2", x0 - 0.2, y0 - 0.15, x1 + 0.2, y1 + 0.15)
        self.box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

    def via3(self, x, y, width, height):
        x0, y0, x1, y1 = self.cuts("via3", x, y, width, height)
        self.box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.box("met4", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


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


# rows and their channels

class Row:
    """Strips side by side, gate tracks below them and region tracks above.

    Regions on a down track run to the gate side instead, between the heads.
    """

    def __init__(self, name, strips, gate_tracks, region_tracks, gap=STRIP_GAP, reach=None, paired=False,
                 offset=0.0, down_tracks=()):
        self.name = name
        self.offset = offset
        self.paired = paired
        self.reach = reach
        self.strips = strips
        self.gate_tracks = gate_tracks
        self.region_tracks = region_tracks
        self.down_tracks = list(down_tracks)
        self.down = {net for spec in self.down_tracks for net in track_nets(spec)}
        self.gaps = gap if isinstance(gap, list) else [gap] * (len(strips) - 1)
        self.width = sum(strip_width(s) for s in strips) + sum(self.gaps)
        self.extent = self.width / 2 + abs(offset)
        self.diff_height = max(s["w"] for s in strips)
        self.kind, self.lvt = flavour(strips[0]["model"])
        self.height = (TAP_BAND + self.span(gate_tracks) + self.span(self.down_tracks) + 0.4 + HEAD_HEIGHT
                       + HEAD_GAP + self.diff_height + 0.6 + self.span(region_tracks))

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
    if isinstance(row, Stack):
        row.draw(canvas, x_center, y0 + TAP_BAND, tracks)
        return
    x_center += row.offset
    y0 += TAP_BAND
    gate_y = row.centres(row.gate_tracks, y0 + 0.15)
    gate_y.update(row.centres(row.down_tracks, y0 + 0.15 + row.span(row.gate_tracks)))
    head_bottom = y0 + row.span(row.gate_tracks) + row.span(row.down_tracks) + 0.4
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


def places(item, x):
    """Centres of the regions and gates of a strip that starts at x."""
    regions, gates = [], []
    cursor = x
    last = len(item["regions"]) - 1
    for i, net in enumerate(item["regions"]):
        span = END_REGION if i in (0, last) else INNER_REGION
        if i == 0:
            centre = cursor + span - GATE_SPACE - CONTACT / 2
        elif i == last:
            centre = cursor + GATE_SPACE + CONTACT / 2
        else:
            centre = cursor + span / 2
        regions.append((centre, net))
        cursor += span
        if i < len(item["gates"]):
            gates.append((cursor + item["l"] / 2, item["gates"][i]))
            cursor += item["l"]
    return regions, gates


def draw_strip(canvas, item, x, yb, head_bottom, gate_y, region_y, tracks, row):
    length, width = item["l"], item["w"]
    yt = yb + width
    x_end = x + strip_width(item)
    canvas.box("diff", x, yb, x_end, yt)

    regions, gates = places(item, x)

    # contact each region and strap it up to its track
    count = max(1, int((width - 0.12 - CONTACT) / 0.34 + 1e-9) + 1)
    span = CONTACT + 0.34 * (count - 1)
    first = snap(yb + (width - span) / 2)
    for centre, net in regions:
        down = net in row.down

        # Contact a wide node drain on the half nearest its track only. The
        # short li keeps the node off the gate and the source beside it, and
        # the diffusion beyond drops under 20 mV at the cascode's current.
        lowest, highest = 0, count
        if net in NODES and width > NODE_CONTACT:
            keep = int(count * NODE_CONTACT / width)
            lowest, highest = (0, keep) if down else (count - keep, count)
        for k in range(lowest, highest):
            canvas.square("licon", centre, first + CONTACT / 2 + 0.34 * k, CONTACT)
        li_low = first + 0.34 * lowest - 0.08
        li_high = first + 0.34 * (highest - 1) + CONTACT + 0.08
        if highest - lowest == count:
            li_low, li_high = min(li_low, yb + width / 2 - 0.17), max(li_high, yb + width / 2 + 0.17)
        canvas.box("li", centre - 0.085, li_low, centre + 0.085, li_high)

        # Strap only the part nearest the track in metal where the row allows
        # it. li carries the rest of the finger's current, which keeps drain
        # and source metal from running side by side over the whole finger.
        if down:
            mcon_low, mcon_high = li_low, li_high if row.reach is None else min(li_high, li_low + row.reach)
        else:
            mcon_low, mcon_high = li_low if row.reach is None else max(li_low, li_high - row.reach), li_high
        mcons = max(1, int((mcon_high - mcon_low - CONTACT) / 0.36 + 1e-9) + 1)
        mcon_first = snap((mcon_low + mcon_high) / 2 - 0.18 * (mcons - 1))
        for k in range(mcons):
            canvas.square("mcon", centre, mcon_first + 0.36 * k, CONTACT)
        if down:
            track, track_width = gate_y[net]
            canvas.box("met1", centre - STRIPE / 2, track - 0.16, centre + STRIPE / 2,
                       mcon_first + 0.36 * (mcons - 1) + 0.145)
        else:
            track, track_width = region_y[net]
            canvas.box("met1", centre - STRIPE / 2, mcon_first - 0.145, centre + STRIPE / 2, track + 0.16)
        canvas.via1(centre, track)
        tracks.connect(track, net, centre, track_width)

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


# varactor stacks

class Stack:
    """Varactor units of four rows about a shared poly comb, between shared sd bars.

    The two rows on each side of a comb share their gate stripes, which run
    from the outer row's far edge through both rows to the comb. columns
    holds (sd net, room) from left to right, where room is the most fingers
    that a row puts in the column, and the first column starts at left, in um
    from the slice axis. units holds, from the bottom, (gate net, fingers a
    column for each of the four rows from the bottom). Every row spans the
    full room, and a row with fewer fingers leaves its last gates out, so an
    outer row may not hold a gate that its inner row lacks. taps maps a net
    to the x of its trunk, where a comb or a bar is joined to it.
    """

    def __init__(self, name, device, columns, units, left):
        self.name = name
        self.device = device
        self.columns = columns
        self.units = units
        self.kind, self.lvt = flavour(device["model"])
        self.taps = {}
        self.slots = []
        x = left
        for i, (sd, room) in enumerate(columns):
            gates = [None] * (i == 0) + ["comb"] * room + [None] * (i == len(columns) - 1)
            item = strip(device, gates, [sd] * (len(gates) + 1))
            self.slots.append((x, item))
            x += strip_width(item) + STRIP_GAP
        self.left, self.right = left, x - STRIP_GAP
        self.width = self.right - self.left
        self.extent = max(abs(self.left), abs(self.right))
        self.pitch = SD_ZONE + 4 * device["w"] + 2 * (ROW_GAP + COMB_GAP) + HEAD_HEIGHT
        self.height = TAP_BAND + 2 * BAR_EDGE + len(units) * self.pitch

    def combs(self):
        """The x range of the gates that the combs may join, in um from the slice axis."""
        centres = [c for x, item in self.slots for c, gate in places(item, x)[1] if gate]
        return min(centres), max(centres)

    def draw(self, canvas, x_center, y0, tracks):
        width, length = self.device["w"], self.device["l"]
        head = max(length, HEAD_WIDTH)
        bar_y = [y0 + BAR_EDGE + self.pitch * i for i in range(len(self.units) + 1)]

        # every row spans the full room of each column, its regions contacted at mid-row
        for index in range(len(self.units)):
            bottom = bar_y[index] + SD_ZONE / 2
            rows = [bottom, bottom + width + ROW_GAP]
            comb_bottom = rows[1] + width + COMB_GAP
            comb_y = comb_bottom + HEAD_HEIGHT / 2
            rows += [comb_bottom + HEAD_HEIGHT + COMB_GAP]
            rows += [rows[2] + width + ROW_GAP]
            net, counts = self.units[index]
            real, dummies = set(), {}
            for x, item in self.slots:
                x += x_center
                regions, gates = places(item, x)
                for base in rows:
                    canvas.box("diff", x, base, x + strip_width(item), base + width)
                    for centre, _ in regions:
                        canvas.square("licon", centre, base + width / 2, CONTACT)

                # li from each bar through the outer row to the inner row's contact
                for centre, _ in regions:
                    canvas.box("li", centre - 0.085, bar_y[index] - 0.115, centre + 0.085,
                               rows[1] + width / 2 + 0.165)
                    canvas.box("li", centre - 0.085, rows[2] + width / 2 - 0.165, centre + 0.085,
                               bar_y[index + 1] + 0.115)

            # gate stripes on each side, from the outer row's far edge or the inner row's to the comb
            for column, (x, item) in enumerate(self.slots):
                regions, gates = places(item, x + x_center)
                first = 1 if column == 0 else 0
                for side, (outer, inner) in enumerate(((0, 1), (3, 2))):
                    for i, (centre, gate) in enumerate(gates):
                        slot = i - first
                        if gate:
                            held = [slot < counts[row][column] for row in (outer, inner)]
                            if held[0] and not held[1]:
                                raise SystemExit("layout: an outer row of %s holds a gate its inner row lacks"
                                                 % self.name)
                            if not held[1]:
                                continue
                            real.add(round(centre, 4))
                        else:
                            held = [True, True]
                            dummies[round(centre, 4)] = regions[0][0] if i == 0 else regions[-1][0]
                        far = rows[outer if held[0] else inner]
                        if side == 0:
                            canvas.box("poly", centre - length / 2, far - 0.13, centre + length / 2, comb_bottom)
                        else:
                            canvas.box("poly", centre - length / 2, comb_bottom + HEAD_HEIGHT, centre + length / 2,
                                       far + width + 0.13)

            # Each end dummy has one head on the comb's line, tied in li to its
            # outer region on both sides of the comb.
            for centre, outer in dummies.items():
                canvas.box("poly", centre - head / 2, comb_bottom, centre + head / 2, comb_bottom + HEAD_HEIGHT)
                canvas.square("licon", centre, comb_y, CONTACT)
                canvas.box("li", min(centre, outer) - 0.085, comb_bottom, max(centre, outer) + 0.085,
                           comb_bottom + HEAD_HEIGHT)
                canvas.box("li", outer - 0.085, rows[1] + width / 2, outer + 0.085, rows[2] + width / 2)

            # poly comb under a met1 strap, contacted at every gate
            first, last = min(real), max(real)
            canvas.box("poly", first - length / 2, comb_bottom, last + length / 2, comb_bottom + HEAD_HEIGHT)
            for centre in real:
                canvas.square("licon", centre, comb_y, CONTACT)
                canvas.square("mcon", centre, comb_y, CONTACT)
            canvas.box("li", first - 0.165, comb_y - 0.085, last + 0.165, comb_y + 0.085)
            canvas.box("met1", first - 0.145, comb_y - 0.13, last + 0.145, comb_y + 0.13)
            heads = list(real) + list(dummies)
            canvas.box("npc", min(heads) - head / 2 - 0.1, comb_bottom - 0.1, max(heads) + head / 2 + 0.1,
                       comb_bottom + HEAD_HEIGHT + 0.1)
            for x in self.taps.get(net, ()):
                if not first - 0.015 <= x_center + x <= last + 0.015:
                    raise SystemExit("layout: trunk %s misses a comb of %s" % (net, self.name))
                canvas.via1(x_center + x, comb_y)
                tracks.connect(comb_y, net, x_center + x)

        # sd bars in met1, each shared by the units either side
        for y in bar_y:
            for (sd, _), (x, item) in zip(self.columns, self.slots):
                centres = [c for c, _ in places(item, x + x_center)[0]]
                for centre in centres:
                    canvas.square("mcon", centre, y, CONTACT)
                taps = [x_center + t for t in self.taps.get(sd, ())]
                canvas.box("met1", min(centres + taps) - 0.145, y - 0.13, max(centres + taps) + 0.145, y + 0.13)
                for t in taps:
                    canvas.via1(t, y)
                    tracks.connect(y, sd, t)

        canvas.box("nsdm", x_center + self.left - 0.2, bar_y[0] + SD_ZONE / 2 - 0.2,
                   x_center + self.right + 0.2, bar_y[-1] - SD_ZONE / 2 + 0.2)


# channel tracks

class Tracks:
    """Met2 track segments, one per block, net and track height."""

    def __init__(self):
        self.points = {}
        self.widths = {}
        self.layers = {}
        self.scope = None

    def connect(self, y, net, x, width=TRACK, scope="", layer="met2"):
        key = (self.scope if scope == "" else scope, round(y, 4), net)
        self.points.setdefault(key, []).append(x)
        self.widths[key] = max(self.widths.get(key, width), width)
        self.layers[key] = layer

    def heights(self, net):
        return [(y, self.widths[(scope, y, name)]) for (scope, y, name) in self.points
                if scope == self.scope and name == net]

    def draw(self, canvas):
        spans = {}
        for key, xs in self.points.items():
            _, y, net = key
            half = self.widths[key] / 2
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            canvas.box(self.layers[key], x0, y - half, x1, y + half)
            spans.setdefault((self.layers[key], y), []).append((x0, x1, net))
        for (_, y), items in spans.items():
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
        self.width = snap(2 * max([r.extent for r in rows] + [trunk_span]) + 2 * (RING_MARGIN + RING))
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

    # draw the rows below the node lines, the last one nearest to them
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

    # draw the rows above the node lines, in the n-well
    ring_low = bus_high
    y = ring_low + RING + RING_MARGIN
    for row in block.above:
        draw_row(canvas, row, centre, y, tracks)
        tap_band(canvas, x0, x1, y, "n")
        spans[row.name] = (y, y + row.height)
        y += row.height
    ring_high = ring_low + block.height_above
    ring(canvas, x0, ring_low, x1, ring_high, "n")

    # join the rows, the rings and the lines with met3 trunks
    rings = {"vss": ring_top - RING / 2, "vdd": ring_low + RING / 2}
    for net, offset, rows, width in block.trunks:
        x = snap(centre + offset)
        joints = [(y, height, "met2") for y, height in tracks.heights(net)
                  if any(spans[r][0] < y < spans[r][1] for r in rows if r in spans)]
        for y, _, _ in joints:
            tracks.connect(y, net, x)
        if net in bus and "bus" in rows:
            joints.append(bus[net])
            tracks.connect(bus[net][0], net, x, bus[net][1], scope=None, layer=bus[net][2])
        if net in rings and "ring" in rows:
            canvas.via1(x, rings[net])
            joints.append((rings[net], TRACK, "met2"))
        if len(joints) < 2:
            raise SystemExit("layout: trunk %s in %s joins nothing" % (net, block.name))
        ys = [y for y, _, _ in joints]
        canvas.box("met3", x - width / 2, min(ys) - 0.2, x + width / 2, max(ys) + 0.2)
        # Give a node's joints at least two cuts, since the whole node current
        # crosses the joint at the OTA that drives it.
        for y, height, layer in joints:
            if net in NODES:
                height = max(height, 0.8)
            if layer == "met4":
                canvas.via3(x, y, width, height)
            else:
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
        node = left in NODES or right in NODES
        edge += (NODE_GAP - TRUNK_GAP) * (node and edge > start)
        offset = edge + width / 2
        trunks += [(left, -offset, rows, width), (right, offset, rows, width)]
        edge += width + (NODE_GAP if node else TRUNK_GAP)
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
               tracks("inp", "", "inn"), tracks("tm", "tn", "dn", "", "dp"), paired=True)
    cascode = Row("cascode", [run(d("xc1"), d("xc1")["m"]), run(d("xc2"), d("xc2")["m"], mirror=True)],
                  tracks("ncas"), tracks("dn|dp", "outn|outp"), reach=1.2)

    # Output cascodes lie nearest the node lines, with their drains run down
    # to a track on the gate side, away from the sources' straps and track.
    # The bleed cascodes take a row of their own.
    pcascode = Row("pcascode", [run(d("xq2"), d("xq2")["m"]), run(d("xq1"), d("xq1")["m"], mirror=True)],
                   tracks("pcas"), tracks("ln|lp"), reach=1.2, down_tracks=tracks("outn|outp"))
    bleed = Row("bleed", [run(d("xbq2"), d("xbq2")["m"]), run(d("xbq1"), d("xbq1")["m"], mirror=True)],
                tracks("pcas"), tracks("dn|dp", "bn|bp"), reach=1.2)

    # The two sides of a pair lie either side of the axis, and every node
    # trunk has quiet neighbours. The damping cell's inputs are its own
    # outputs, so one trunk a side serves both.
    crossed = nets["inp"] == nets["outn"] and nets["inn"] == nets["outp"]
    outputs = ("cascode", "pcascode", "bus") + (("pair",) if crossed else ())
    inputs = () if crossed else ("pair", "bus")

    def route(tails, loads):
        pairs = [
            ("tm", "tn", tails + ("pair",)),
            ("dn", "dp", ("pair", "cascode", "bleed")),
            ("ln", "lp", ("pcascode",) + loads),
            ("bn", "bp", ("bleed",) + loads),
            ("vss", "vss", tails + ("ring", "bus")),
            ("nbias", "nbias", tails + ("bus",)),
            ("ncas", "ncas", ("cascode", "bus")),
            ("outn", "outp", outputs),
            ("pcas", "pcas", ("pcascode", "bleed", "bus")),
            ("inn", "inp", inputs),
            ("pbias", "pbias", loads + ("bus",)),
            ("cmfb", "cmfb", loads + ("bus",)),
            ("vdd", "vdd", loads + ("ring", "bus"))]
        return mirrored([(nets[a], nets[b], rows) for a, b, rows in pairs if rows])

    # Fold the tails, loads and bleeds into rows as wide as the trunks or the
    # cascodes, so the block, and the bus of nodes A and B along it, stays short.
    span = max(abs(x) + width / 2 for _, x, _, width in route(("tail",), ("load",))) + TRUNK
    room = (max(pcascode.width, pair.width, 2 * span) - STRIP_GAP) / 2
    tails = mirrored_rows("tail", [(d("xt1"), d("xt2"))], room, reach=1.2)
    loads = mirrored_rows("load", [(d("xl4"), d("xl3")), (d("xl2"), d("xl1")), (d("xb2"), d("xb1"))],
                          room, reach=1.2)
    trunks = route(tuple(row.name for row in tails), tuple(row.name for row in loads))
    return Slice(inst, tails + [pair, cascode], [pcascode, bleed] + loads, trunks)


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


def spread(count, rows, order):
    """count fingers over rows, the odd ones to the rows in order."""
    share = [count // rows] * rows
    for row in order[:count % rows]:
        share[row] += 1
    return share


def free(obstacles, width, reach):
    """The x in [1, reach] where a trunk at x and its mirror at -x keep clearest of every obstacle."""
    best, found = 0.3, None
    for step in range(int((reach - 1.0) / GRID) + 1):
        x = snap(1.0 + step * GRID)
        clear = min(abs(side * x - at) - (size + width) / 2 for side in (-1, 1) for at, size in obstacles)
        if clear >= best:
            best, found = clear, x
    if found is None:
        raise SystemExit("layout: no room for the node trunks of a bank")
    return found


def bank(devices, inst, nets):
    def d(name):
        return devices["%s.%s" % (inst, name)]

    p, n = nets["p"], nets["n"]
    bits = [nets["sd%d" % k] for k in range(4)]
    codes = [nets["code%d" % k] for k in range(4)]
    counts = [d("xv%dp" % k)["m"] for k in range(4)]
    if any(d("xv%dn" % k)["m"] != counts[k] or counts[k] != counts[0] << k for k in range(4)):
        raise SystemExit("layout: %s is no binary bank of equal sides" % inst)
    varactor = d("xv0p")

    # Bit 3 fills a stack of four units in rows of bit 0's count, and bits 0
    # to 2 share a second stack in three columns. Both run ABBA by units, the
    # second mirrored, and bit 3, the largest load, lies nearest the nodes.
    # A side holds eight rows of the shared stack. The odd fingers of a bit
    # go to inner rows first, and to rows in pairs that sit alike about the
    # stack's middle, which keeps both sides' centroids together.
    order = [1, 6, 2, 5, 0, 7, 3, 4]
    shares = [spread(counts[k], 8, order) for k in range(3)]
    columns = [(bits[k], max(shares[k])) for k in range(3)]
    left = -Stack("probe", varactor, columns, [], 0.0).width / 2
    shared = Stack("probe", varactor, columns, [], left)
    full = Stack("probe", varactor, [(bits[3], counts[0])], [], 0.0).width

    # drivers under their sd trunks, each shared bit's trunk over its own column
    spans = [(x + 0.6, x + strip_width(item) - 0.6) for x, item in shared.slots]
    lower = [run(d("xd%dn" % k), d("xd%dn" % k)["m"], mirror=True) for k in range(4)]
    upper = [run(d("xd%dp" % k), d("xd%dp" % k)["m"], mirror=True) for k in range(4)]
    widths = [strip_width(item) for item in lower]
    place = []
    for k, wanted in enumerate([spans[0][1], spans[1][1], spans[2][0], spans[2][0]]):
        wanted += 0.45
        if place:
            wanted = max(wanted, place[-1] + (widths[k - 1] + widths[k]) / 2 + STRIP_GAP)
        place.append(snap(wanted))
    for k in range(3):
        if not spans[k][0] <= place[k] - 0.45 <= spans[k][1]:
            raise SystemExit("layout: the sd%d trunk of %s misses its column" % (k, inst))
    gaps = [place[k + 1] - place[k] - (widths[k] + widths[k + 1]) / 2 for k in range(3)]
    offset = place[0] - widths[0] / 2 + (sum(widths) + sum(gaps)) / 2
    lower = Row("lower", lower, ["|".join(codes)], ["vss", "|".join(bits)], gap=gaps, offset=offset)
    upper = Row("upper", upper, ["|".join(codes)], ["vdd", "|".join(bits)], gap=gaps, offset=offset)

    def unit(net, rows):
        return net, [[shares[k][row] for k in range(3)] for row in rows]

    low = Stack("low", varactor, columns,
                [unit(p, [0, 1, 2, 3]), unit(n, [0, 1, 2, 3]), unit(n, [4, 5, 6, 7]), unit(p, [4, 5, 6, 7])], left)
    high = Stack("high", varactor, [(bits[3], counts[0])],
                 [(net, [[counts[0]]] * 4) for net in (n, p, p, n)], -full / 2)

    trunks = []
    for k in range(4):
        trunks += [(bits[k], place[k] - 0.45, ("lower", "upper", "low" if k < 3 else "high"), TRUNK),
                   (codes[k], place[k] + 0.45, ("lower", "upper", "bus"), TRUNK)]
    edge = max(low.extent, high.extent, lower.extent) + 0.5
    trunks += [("vss", -edge, ("lower", "ring", "bus"), TRUNK), ("vss", edge, ("lower", "ring", "bus"), TRUNK),
               ("vdd", -edge - 0.9, ("upper", "ring", "bus"), TRUNK),
               ("vdd", edge + 0.9, ("upper", "ring", "bus"), TRUNK)]

    # one node trunk a side, mirrored, clear of the drivers' trunks and on every comb
    reach = min(min(-stack.combs()[0], stack.combs()[1]) for stack in (low, high))
    x = free([(x, size) for _, x, _, size in trunks], NODE_TRUNK, reach)
    node = {p: -x, n: x}
    for stack in (low, high):
        stack.taps = {net: [x] for net, x in node.items()}
        stack.taps.update({bits[k]: [place[k] - 0.45] for k in range(4)})
    trunks += [(net, x, ("low", "high", "bus"), NODE_TRUNK) for net, x in node.items()]
    return Slice(inst, [lower, low, high], [upper], trunks)


# top cell

# Only the node lines run between the two halves, so the trunks that join
# the n-channel and p-channel drains of a node stay short, and few other
# trunks cross them. The quiet lines run outside the halves, from the block
# outwards. A quiet line sits between the two sides of the input, and the
# CMFB line of each node faces its own drive line, which the filter joins to
# it.
NODE_LINES = [("ap", 0.0), ("outp", 2.2), ("outn", 2.6), ("an", 2.2)]
LOW_BUS = ["code3", "code2", "code1", "code0", "inn", "ncas", "inp", "vcm", "nbias", "vss"]
HIGH_BUS = ["pcas", "pbias", "cmfba", "drivea", "driveb", "cmfbb", "vdd"]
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

    # lay the node lines in met4, alone between the n-channel and p-channel halves
    bus, y = {}, 0.0
    for net, gap in NODE_LINES:
        y += gap + NODE_LINE / 2
        bus[net] = (snap(y), NODE_LINE, "met4")
        y += NODE_LINE / 2
    bus_low, bus_high = -BAND_EDGE, y + BAND_EDGE

    # stack the quiet met2 lines below the lowest n-channel half and above the highest p-channel half
    for lines, start, step in ((LOW_BUS, bus_low - max(block.height_below for block in blocks), -1),
                               (HIGH_BUS, bus_high + max(block.height_above for block in blocks), 1)):
        y = start
        for net in lines:
            width = POWER_TRACK if net in ("vdd", "vss") else TRACK
            y += step * (width / 2 + BUS_SPACE)
            bus[net] = (snap(y), width, "met2")
            y += step * width / 2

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
    bottom = min([bottom] + [y - width for y, width, _ in bus.values()])
    top = max([top] + [y + width for y, width, _ in bus.values()])

    # run both lines of a node over the same length, so the two sides load alike
    for pair in MATCHED:
        points = [tracks.points[(None, round(bus[net][0], 4), net)] for net in pair]
        ends = (min(min(xs) for xs in points), max(max(xs) for xs in points))
        for net in pair:
            for x in ends:
                tracks.connect(bus[net][0], net, x, bus[net][1], scope=None, layer=bus[net][2])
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
        canvas.label(net, min(xs), bus[net][0], bus[net][2])

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    canvas.layout.write(OUT)
    area = (right + 2.0) * (top - bottom + 2.0)
    print("layout: wrote %s, %.1f x %.1f um, %.0f um2" % (OUT, right + 2.0, top - bottom + 2.0, area))


if __name__ == "__main__":
    main()
