#!/usr/bin/env python3
"""Draw the comparator, the end dummy and the fine bank of nine comparators into build/layout."""

import argparse
import math
import os
import subprocess
from pathlib import Path

import gdstk

# device sizes, as in netlist/comparator.spice: total width, length and fingers of each device
SIZES = {
    "tap": dict(w=6, l=0.15, nf=1),
    "held": dict(w=2, l=0.15, nf=1),
    "replica": dict(w=6, l=0.15, nf=1),
    "replica_r": dict(w=1.41, l=5),
    "cap": dict(w=6.9, l=6.9),
    "fb": dict(w=2, l=0.15, nf=1),
    "pair": dict(w=16, l=0.3, nf=2),
    "casc": dict(w=16, l=0.15, nf=2),
    "load": dict(w=0.35, l=20),
    "tail": dict(w=4, l=1, nf=2),
    "amp": dict(w=8, l=0.5, nf=2),
    "load2": dict(w=0.35, l=48),
    "stage2_tail": dict(w=4, l=1, nf=2),
    "sa_tail": dict(w=4, l=0.15, nf=2),
    "sa_in": dict(w=4, l=0.3, nf=2),
    "sa_n": dict(w=2, l=0.15, nf=2),
    "sa_p": dict(w=2, l=0.15, nf=2),
    "sa_reset": dict(w=1, l=0.15, nf=1),
}
TAIL_UNITS = 6
# the loads are split into series segments so that the two sides interleave
LOAD_SEGMENTS = 2
LOAD2_SEGMENTS = 4

STANDARD_WIDTH = {"tapvpwrvgnd_1": 0.46, "inv_1": 1.38, "inv_2": 1.38, "nor2_1": 1.38}
# pin contacts on the cells' li, from the kit's LEF
STANDARD_PINS = {"inv_1": dict(A=0.485, Y=0.935), "inv_2": dict(A=0.27, Y=0.73), "nor2_1": dict(A=1.12, B=0.26, Y=0.69)}
CELL_KIND = {"set_inv": "inv_1", "reset_inv": "inv_1", "sr_q": "nor2_1", "sr_q_n": "nor2_1", "out_inv": "inv_2"}

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
STANDARD_CELLS = KIT / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
HERE = Path(__file__).resolve().parent

POLY, LI, MCON = (66, 20), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NWELL = (64, 20)
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16), LI: (67, 16)}
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), LI: (67, 5)}


def grid(value):
    return round(value * 200) / 200


# generator cells


def generator_list():
    """Kit generator calls, one a cell: (cell, device, parameters)."""
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

    def mos(name, device, fingers, width=None, **extra):
        size = SIZES[name]
        width = width or size["w"] / size["nf"]
        parameters = dict(w=width, l=size["l"], nf=fingers, guard=1, **extra)
        return (name, device, parameters)

    def resistor(name, device, segments, strips, **extra):
        size = SIZES[name]
        return (name, device, dict(w=size["w"], l=size["l"] / segments, nx=strips, guard=1, **extra))

    if SIZES["stage2_tail"] != SIZES["tail"]:
        raise SystemExit("stage2_tail shares the tail's diffusion, so it must keep the tail's size")

    switch = dict(topc=1, botc=0, viagb=100)
    return [
        # the wide switches in two fingers, so that they fit under the capacitors
        mos("tap", nfet, 2, width=SIZES["tap"]["w"] / 2, **switch),
        mos("held", nfet, 1, **switch),
        mos("replica", nfet, 2, width=SIZES["replica"]["w"] / 2, **switch),
        resistor("replica_r", "sky130_fd_pr__res_high_po_1p41", 1, 1, viagb=100),
        ("cap", "sky130_fd_pr__cap_mim_m3_1", dict(w=SIZES["cap"]["w"], l=SIZES["cap"]["l"])),
        mos("fb", pfet, 1, topc=1, botc=0, viagt=100),
        # both pairs in one diffusion: fingers A B B A
        mos("pair", nfet, 2 * SIZES["pair"]["nf"], viagb=100),
        mos("casc", nfet, SIZES["casc"]["nf"], viagb=100),
        # the six tail units and the second stage's tail unit at the right end
        mos("tail", nfet, (TAIL_UNITS + 1) * SIZES["tail"]["nf"], botc=0, viagb=100),
        mos("amp", nfet, SIZES["amp"]["nf"], viagt=100),
        resistor("load", "sky130_fd_pr__res_high_po_0p35", LOAD_SEGMENTS, 2 * LOAD_SEGMENTS, viagt=100),
        resistor("load2", "sky130_fd_pr__res_high_po_0p35", LOAD2_SEGMENTS, 2 * LOAD2_SEGMENTS, viagt=100),
        mos("sa_tail", nfet, SIZES["sa_tail"]["nf"], viagb=100),
        mos("sa_in", nfet, SIZES["sa_in"]["nf"], viagb=100),
        mos("sa_n", nfet, SIZES["sa_n"]["nf"], viagb=100),
        mos("sa_p", pfet, SIZES["sa_p"]["nf"], viagt=100),
        # two reset switches share a source: sa_out and sa_x of one side
        mos("sa_reset", pfet, 2, viagt=100),
    ]


def draw_devices(folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()
    listing = folder / "devices.txt"
    lines = []
    for cell, device, parameters in generator_list():
        pairs = " ".join(f"{key} {value:g}" for key, value in parameters.items())
        lines.append(f"comparator_{cell} {device} {pairs}")
    listing.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, DEVICE_LIST=str(listing), DEVICE_DIR=str(folder))
    rc_file = KIT / "libs.tech/magic/sky130A.magicrc"
    log = folder / "magic.log"
    with open(log, "w") as output:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), str(HERE / "devices.tcl")],
                       cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT, check=True)
    cells = {}
    for cell, _, _ in generator_list():
        path = folder / f"comparator_{cell}.gds"
        if not path.exists():
            raise SystemExit(f"magic drew no {path} (see {log})")
        cells[cell] = gdstk.read_gds(str(path)).cells[0]
    return cells


# placed devices


class Device:
    """A generator cell placed at (x, y), optionally mirrored left to right or turned by 90 degrees."""

    def __init__(self, cell, x, y, mirror=False, turn=False):
        self.cell, self.x, self.y, self.mirror, self.turn = cell, x, y, mirror, turn
        if turn:
            self.reference = gdstk.Reference(cell, (x, y), rotation=math.pi / 2)
        elif mirror:
            self.reference = gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True)
        else:
            self.reference = gdstk.Reference(cell, (x, y))
        self.m1 = [box_of(polygon) for polygon in cell.polygons if (polygon.layer, polygon.datatype) == M1]

    def place(self, u, v):
        if self.mirror:
            u = -u
        if self.turn:
            u, v = -v, u
        return (self.x + u, self.y + v)

    def rect(self, box):
        (x0, y0), (x1, y1) = self.place(box[0], box[1]), self.place(box[2], box[3])
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def bbox(self):
        (u0, v0), (u1, v1) = self.cell.bounding_box()
        return self.rect((u0, v0, u1, v1))

    # transistor terminals, in local order from left to right

    def stripes(self):
        local = sorted((b for b in self.m1 if b[3] - b[1] > 0.5 and b[2] - b[0] < 0.3), key=lambda b: b[0])
        return [self.rect(b) for b in local]

    def pads(self, side):
        stripes = sorted((b for b in self.m1 if b[3] - b[1] > 0.5 and b[2] - b[0] < 0.3), key=lambda b: b[0])
        middle = (stripes[0][1] + stripes[0][3]) / 2
        found = {}
        for b in self.m1:
            if b[3] - b[1] > 0.3 or b[2] - b[0] > 1.2:
                continue
            centre = (b[0] + b[2]) / 2
            finger = sum(1 for s in stripes if (s[0] + s[2]) / 2 < centre) - 1
            if (side == "top") == ((b[1] + b[3]) / 2 > middle):
                found[finger] = self.rect(b)
        return found

    def guard(self):
        widest = max(self.m1, key=lambda b: b[2] - b[0])
        return self.rect(widest)

    # resistor heads: (bottom, top) of each strip, left to right

    def heads(self):
        local = sorted((b for b in self.m1 if b[3] - b[1] > 1.0), key=lambda b: (b[0], b[1]))
        return [(self.rect(local[i]), self.rect(local[i + 1])) for i in range(0, len(local), 2)]


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


class Canvas:
    """Rectangles, wires, vias and pins drawn into one cell."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def pad(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, layer, points, width):
        """Manhattan wire through the points, square ends reaching half a width past them."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via1(self, x, y, across=False):
        width, height = (0.32, 0.26) if across else (0.26, 0.32)
        self.pad(M1, x, y, width, height)
        self.pad(VIA1, x, y, 0.15, 0.15)
        self.pad(M2, x, y, width, height)

    def via2(self, x, y, across=False):
        width, height = (0.37, 0.28) if across else (0.28, 0.37)
        self.pad(M2, x, y, width, height)
        self.pad(VIA2, x, y, 0.2, 0.2)
        self.pad(M3, x, y, 0.5, 0.5)

    def via3(self, x, y):
        self.pad(M3, x, y, 0.5, 0.5)
        self.pad(VIA3, x, y, 0.2, 0.2)
        self.pad(M4, x, y, 0.5, 0.5)

    def stack(self, x, y, top, across=False):
        """Vias from metal 1 at (x, y) up to metal `top` (2, 3 or 4)."""
        self.via1(x, y, across)
        if top >= 3:
            self.via2(x, y, across)
        if top >= 4:
            self.via3(x, y)

    def pin(self, layer, name, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(PIN[layer], x0, y0, x1, y1)
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        self.cell.add(gdstk.Label(name, (grid(x), grid(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# comparator

WIDTH = 22.0
MIDDLE = WIDTH / 2
RAIL = 0.5
STRAP = 0.32
# latch nodes are drawn narrow, since their capacitance sets the resolve time
LATCH = 0.2
LATCH_COLUMN = 0.3


def poly_bars(canvas, device):
    """Join the gate fingers of a short device, whose generator puts one contact on each finger alternately."""
    local = [box_of(p) for p in device.cell.polygons if (p.layer, p.datatype) == POLY]
    fingers = [b for b in local if b[3] - b[1] > 0.5]
    heads = [b for b in local if b[3] - b[1] <= 0.5]
    left, right = min(b[0] for b in fingers + heads), max(b[2] for b in fingers + heads)
    for side in (1, -1):
        ends = [b for b in heads if (b[1] + b[3]) * side > 0]
        if side > 0:
            bottom, top = min(ends[0][1], min(b[3] for b in fingers)), ends[0][3]
        else:
            bottom, top = ends[0][1], max(ends[0][3], max(b[1] for b in fingers))
        canvas.box(POLY, *device.rect((left, bottom, right, top)))


def fill_pads(canvas, device):
    """The generator's gate contacts are under metal 1's minimum area."""
    for side in ("top", "bottom"):
        for pad in device.pads(side).values():
            if pad[2] - pad[0] < 0.32:
                canvas.pad(M1, *centre(pad), 0.32, 0.26)


def rail(canvas, y):
    canvas.box(M4, 0, y - RAIL / 2, WIDTH, y + RAIL / 2)


def draw_comparator(cell, devices):
    """Comparator body: every device and wire, no labels. Returns the places of ports, rails and dummies' neighbours."""
    canvas = Canvas(cell)
    ports = {}
    plan = dict(rails=[], ports=ports)

    def put(name, x, y, **options):
        device = Device(devices[name], x, y, **options)
        cell.add(device.reference)
        if "nf" in SIZES.get(name, {}):
            fill_pads(canvas, device)
        return device

    def column(x, y0, y1, width=0.5):
        canvas.wire(M3, [(x, y0), (x, y1)], width)

    def stripe_x(device):
        return [centre(s)[0] for s in device.stripes()]

    def guard_to_rail(guard, strap_x, via_x, rail_y):
        """A guard ring strapped across the axis on metal 1 and stacked at both sides to a vss rail of its own."""
        canvas.box(M1, strap_x, guard[1], mirror_x(strap_x), guard[3])
        for x in (via_x, mirror_x(via_x)):
            canvas.stack(x, rail_y, 4, across=True)
        rail(canvas, rail_y)
        plan["rails"].append(rail_y)

    def to_rail(x, y, rail_y):
        """From metal 1 at (x, y) through a metal 3 column to the rail at rail_y."""
        canvas.stack(x, y, 3, across=True)
        column(x, rail_y, y)
        canvas.via3(x, rail_y)

    # rails along the bank, bottom group
    # held at the edge, with vss between it and the phase rails: next to held_on it took 24 fF from held_on
    # in the bank and rang 2.6 mV at 27 ns (held_settling, ss, extracted)
    rails = dict(held=0.5, vss=1.4, held_on=2.3, tap_on=3.2, vdda=4.1)

    # input switches and the replica path of plate B
    row_y = 2.6
    tap = put("tap", 1.6, row_y)
    held = put("held", 4.25, row_y)
    replica_r = put("replica_r", 11.0, row_y, turn=True)
    replica = put("replica", 18.0, row_y)
    line_x, plate_a_tap, line_other = stripe_x(tap)
    plate_a_held, held_x = stripe_x(held)
    replica_x, plate_b_x, replica_other = stripe_x(replica)

    canvas.stack(line_x, 1.75, 3)
    canvas.via1(line_other, 1.75)
    canvas.wire(M2, [(line_x, 1.75), (line_other, 1.75)], STRAP)
    canvas.box(M3, line_x - 0.15, 0, line_x + 0.15, 1.75)
    ports["line"] = (M3, line_x - 0.15, 0, line_x + 0.15, 0.6)

    for device in (tap, replica):
        poly_bars(canvas, device)
    # Gates of the wide switches drop on metal 2 first, so that their metal 3 keeps 1.34 um off the capacitors.
    for device, net in ((tap, "tap_on"), (held, "held_on"), (replica, "vdda")):
        x, y = centre(next(iter(device.pads("top").values())))
        low = min(y, 3.85)
        canvas.via1(x, y, across=True)
        canvas.wire(M2, [(x, y), (x, low)], STRAP)
        canvas.via2(x, low, across=True)
        column(x, rails[net], low)
        canvas.via3(x, rails[net])

    canvas.via1(held_x, 1.9)
    canvas.wire(M2, [(held_x, 1.9), (5.0, 1.9), (5.0, rails["held"])], STRAP)
    canvas.via2(5.0, rails["held"])
    canvas.via3(5.0, rails["held"])

    for x in (plate_a_tap, plate_a_held, plate_b_x):
        canvas.via1(x, 3.0)
    canvas.wire(M2, [(plate_a_tap, 3.0), (plate_a_held, 3.0)], STRAP)

    canvas.via1(replica_x, 2.0)
    canvas.via1(replica_other, 2.0)
    heads = sorted(replica_r.heads()[0], key=lambda b: b[0])
    canvas.via1(heads[1][2] - 0.3, 2.0, across=True)
    canvas.wire(M2, [(heads[1][2] - 0.3, 2.0), (replica_other, 2.0)], STRAP)
    to_rail(heads[0][0] + 0.3, row_y, rails["vss"])

    for device, offset in ((tap, 0.6), (held, -0.6), (replica, 0.6)):
        to_rail(device.x + offset, centre(device.guard())[1], rails["vss"])
    guard = replica_r.guard()
    canvas.wire(M1, [(centre(guard)[0], rails["vss"]), (centre(guard)[0], guard[1])], 0.26)
    canvas.stack(centre(guard)[0], rails["vss"], 4)

    for y in rails.values():
        rail(canvas, y)
        plan["rails"].append(y)

    # coupling capacitors, bottom plates outward; other metal 3 keeps 1.2 um off the plates
    cap_y = 5.75 + 3.65
    put("cap", 0.6 + 4.38, cap_y, mirror=True)
    put("cap", WIDTH - 0.6 - 4.38, cap_y)
    cap_top = cap_y + 3.65
    canvas.wire(M2, [(plate_a_held, 3.0), (2.85, 3.0), (2.85, 6.4), (1.5, 6.4)], STRAP)
    canvas.via2(1.5, 6.4)
    canvas.wire(M2, [(plate_b_x, 3.0), (20.5, 3.0), (20.5, 6.4)], STRAP)
    canvas.via2(20.5, 6.4)

    # top plates up to metal 3 above the capacitors
    island_y = cap_top + 1.5
    gate_a_x, gate_b_x = 8.6, 13.4
    for x in (gate_a_x, gate_b_x):
        canvas.box(M4, x - 0.25, cap_y + 3.0, x + 0.25, island_y + 0.25)
        canvas.via3(x, island_y)

    # supplies past the capacitors, vss on metal 3 under vdda on metal 4, both on the axis so that the two
    # top plates see the same neighbours
    upper = dict(vdda=island_y + 0.85, vss=island_y + 1.65)
    canvas.box(M3, MIDDLE - 0.3, rails["vss"], MIDDLE + 0.3, upper["vss"])
    canvas.via3(MIDDLE, rails["vss"])
    canvas.via3(MIDDLE, upper["vss"])
    canvas.box(M4, MIDDLE - 0.3, rails["vdda"], MIDDLE + 0.3, upper["vdda"])

    # tail: six units in one diffusion, sources on the guard ring
    tail_y = upper["vss"] + 1.63
    tail = put("tail", MIDDLE, tail_y)
    tail_x = stripe_x(tail)
    guard = tail.guard()
    for stripe in tail.stripes()[::2]:
        canvas.box(M1, stripe[0], guard[3] - 0.05, stripe[2], stripe[1] + 0.05)
    for x in (guard[0] + 0.3, guard[2] - 0.3):
        canvas.stack(x, upper["vss"], 4, across=True)
    source_y = tail_y + 0.1
    for x in tail_x[1::2]:
        canvas.via1(x, source_y)
    canvas.wire(M2, [(tail_x[1], source_y), (tail_x[-4], source_y)], STRAP)
    source2_x = 20.2
    canvas.via1(tail_x[-2], source_y)
    canvas.wire(M2, [(tail_x[-2], source_y), (source2_x, source_y)], STRAP)
    canvas.via2(source2_x, source_y)
    pads = tail.pads("top")
    nbias_y = centre(pads[0])[1]
    canvas.box(M1, pads[0][0], pads[0][1], pads[max(pads)][2], pads[0][3])
    for x in (5.2, 16.8):
        canvas.stack(x, nbias_y, 4, across=True)
    upper["nbias"] = nbias_y

    for name, y in upper.items():
        rail(canvas, y)
        plan["rails"].append(y)

    # input pair A B B A between the cascodes, feedback switches outside
    pair_y = tail_y + 1.84 + 0.6 + 4.995
    pair = put("pair", MIDDLE, pair_y)
    casc_a = put("casc", MIDDLE - 3.74, pair_y)
    casc_b = put("casc", MIDDLE + 3.74, pair_y)
    fb_a = put("fb", 4.0, pair_y)
    fb_b = put("fb", WIDTH - 4.0, pair_y)
    for device in (casc_a, casc_b):
        poly_bars(canvas, device)

    # Both gates leave the pair downwards, so that their columns pass the same rails. A gate column that
    # ran up past the az_b rail took 0.12 fF more from az_b and left 2 mV of offset.
    bottom = pair.pads("bottom")
    gate_y = centre(bottom[0])[1]
    outer = [centre(bottom[finger])[0] for finger in (0, 3)]
    for x in outer:
        canvas.stack(x, gate_y, 4, across=True)
    canvas.via3(gate_a_x, gate_y)
    canvas.wire(M4, [(gate_a_x, gate_y), (outer[1], gate_y)], 0.3)
    column(gate_a_x, island_y, gate_y)

    gate_b_y = gate_y - 0.55
    canvas.box(M1, bottom[1][0], bottom[1][1], bottom[2][2], bottom[2][3])
    canvas.via1(MIDDLE, gate_y, across=True)
    canvas.wire(M2, [(MIDDLE, gate_y), (MIDDLE, gate_b_y), (gate_b_x, gate_b_y)], STRAP)
    canvas.via2(gate_b_x, gate_b_y)
    column(gate_b_x, island_y, gate_y)

    # vss rail between the gate_a bridge and the az_b rail, which Magic couples across 5 um of open metal 4
    shield_y = gate_y + 0.8
    rail(canvas, shield_y)
    plan["rails"].append(shield_y)

    # pair sources down to the tail
    y = pair_y - 3.0
    for x in (stripe_x(pair)[1], stripe_x(pair)[3]):
        canvas.via1(x, y)
    canvas.wire(M2, [(stripe_x(pair)[1], y), (stripe_x(pair)[3], y)], STRAP)
    canvas.via2(MIDDLE, y)
    column(MIDDLE, source_y, y)
    canvas.via2(MIDDLE, source_y)

    # pair drains to the cascode sources
    y = pair_y + 2.0
    for x in (stripe_x(pair)[0], stripe_x(pair)[4], stripe_x(casc_a)[0], stripe_x(casc_a)[2]):
        canvas.via1(x, y)
    canvas.wire(M2, [(stripe_x(casc_a)[0], y), (stripe_x(pair)[4], y)], STRAP)
    y = pair_y + 1.0
    for x in (stripe_x(pair)[2], stripe_x(casc_b)[0], stripe_x(casc_b)[2]):
        canvas.via1(x, y)
    canvas.wire(M2, [(stripe_x(pair)[2], y), (stripe_x(casc_b)[2], y)], STRAP)

    # cascode drains to the feedback switches; drain_a and drain_b leave upwards
    drain_y = pair_y - 0.3
    for casc, fb, side in ((casc_a, fb_a, -1), (casc_b, fb_b, 1)):
        fb_drain = stripe_x(fb)[1] if side < 0 else stripe_x(fb)[0]
        canvas.via1(stripe_x(casc)[1], drain_y)
        canvas.via1(fb_drain, drain_y)
        canvas.wire(M2, [(fb_drain, drain_y), (stripe_x(casc)[1], drain_y)], STRAP)
    riser_a, riser_b = 5.5, WIDTH - 5.5
    for x in (riser_a, riser_b):
        canvas.via2(x, drain_y)

    # feedback switch gates on az_b, sources out to the loop-break ports
    az_y = centre(fb_a.pads("top")[0])[1]
    for fb in (fb_a, fb_b):
        canvas.stack(centre(fb.pads("top")[0])[0], az_y, 4, across=True)
    rail(canvas, az_y)
    plan["rails"].append(az_y)
    upper["az_b"] = az_y
    fb_y = pair_y - 0.8
    for fb, side, gate_x in ((fb_a, -1, gate_a_x), (fb_b, 1, gate_b_x)):
        x = stripe_x(fb)[0] if side < 0 else stripe_x(fb)[1]
        canvas.stack(x, fb_y, 3)
        end = gate_x + side * 0.85
        canvas.wire(M3, [(x, fb_y), (x, gate_y), (end, gate_y)], 0.5)
        name = "fb_a" if side < 0 else "fb_b"
        ports[name] = (M3, end - 0.25, gate_y - 0.25, end + 0.25, gate_y + 0.25)
        gate_name = "gate_a" if side < 0 else "gate_b"
        ports[gate_name] = (M3, gate_x - 0.25, gate_y - 0.25, gate_x + 0.25, gate_y + 0.25)

    # cascode gates and the switches' n-wells on vdda
    vdda_y = pair_y + 5.3
    for casc in (casc_a, casc_b):
        pad = casc.pads("top")[1]
        canvas.via1(*centre(pad), across=True)
        canvas.wire(M2, [centre(pad), (centre(pad)[0], vdda_y)], STRAP)
        canvas.via2(centre(pad)[0], vdda_y)
        canvas.via3(centre(pad)[0], vdda_y)
    for fb, x in ((fb_a, 3.4), (fb_b, WIDTH - 3.4)):
        guard = fb.guard()
        canvas.via1(x, centre(guard)[1], across=True)
        canvas.wire(M2, [(x, centre(guard)[1]), (x, vdda_y)], STRAP)
        canvas.via2(x, vdda_y)
        canvas.via3(x, vdda_y)
    rail(canvas, vdda_y)
    plan["rails"].append(vdda_y)

    # pair and cascode guard rings to vss, down onto a vss stripe of the tail, since metal 3 has no room here
    guard_y = centre(pair.guard())[1]
    canvas.box(M1, casc_a.guard()[0], pair.guard()[1], casc_b.guard()[2], pair.guard()[3])
    tail_vss_x = tail_x[6]
    canvas.via1(tail_vss_x, guard_y, across=True)
    canvas.via1(tail_vss_x, tail_y + 0.67)
    canvas.wire(M2, [(tail_vss_x, guard_y), (tail_vss_x, tail_y + 0.67)], 0.26)

    # first-stage loads A B A B on the left; drain_a and drain_b on two tracks below, then up the risers
    track_b, track_a = vdda_y + 1.2, vdda_y + 1.8
    load = put("load", 3.0, vdda_y + 7.0)
    heads = load.heads()
    strip_x = [centre(bottom)[0] for bottom, _ in heads]
    canvas.box(M1, heads[0][0][0], heads[0][0][1] - 0.1, heads[1][0][2], heads[0][0][1] + 0.2)
    canvas.stack((strip_x[0] + strip_x[1]) / 2, vdda_y, 4, across=True)
    canvas.via1(strip_x[2], track_a)
    canvas.via1(strip_x[3], track_b)
    canvas.wire(M2, [(strip_x[2], track_a), (riser_a, track_a)], STRAP)
    canvas.wire(M2, [(strip_x[3], track_b), (riser_b, track_b)], STRAP)
    canvas.via2(riser_a, track_a)
    canvas.via2(riser_b, track_b)
    for pair_of_strips, y in (((0, 2), load.y + 5.5), ((1, 3), load.y + 6.3)):
        for strip in pair_of_strips:
            canvas.via1(strip_x[strip], y)
        canvas.wire(M2, [(strip_x[pair_of_strips[0]], y), (strip_x[pair_of_strips[1]], y)], STRAP)

    # The second stage, its loads and the latch are mirrored about the axis, because an imbalance of 1 fF
    # on stage2_a against stage2_b moves the comparator's trip point by about 1 mV.
    def mirror_x(x):
        return WIDTH - x

    # second-stage loads: one block on the axis, strips A B A B A B A B so that each side mirrors the other;
    # both ends of each chain are on the top heads, vdda on the inner strips, stage2 on the outer ones
    load2 = put("load2", MIDDLE, vdda_y + 0.35 + 8.855)
    heads = load2.heads()
    load2_x = [centre(bottom)[0] for bottom, _ in heads]
    head_bottom, head_top = heads[0][1][1], heads[0][1][3]
    bottom_rows = (track_a + 0.25, track_a + 0.95)
    jumpers = [((2, 0), bottom_rows[0]), ((5, 7), bottom_rows[0]), ((6, 4), bottom_rows[1]), ((1, 3), bottom_rows[1]),
               ((4, 2), head_bottom + 0.2), ((3, 5), head_bottom + 0.75)]
    for (first, second), y in jumpers:
        for strip in (first, second):
            canvas.via1(load2_x[strip], y)
        canvas.wire(M2, [(load2_x[first], y), (load2_x[second], y)], STRAP)
    vdda_load2 = head_top - 0.28
    for strip in (1, 6):
        canvas.stack(load2_x[strip], vdda_load2, 4, across=True)
    rail(canvas, vdda_load2)
    plan["rails"].append(vdda_load2)
    vss_load2 = centre(load2.guard())[1]
    canvas.stack(MIDDLE, vss_load2, 4, across=True)
    load_guard = centre(load.guard())
    canvas.stack(load_guard[0], load_guard[1], 3, across=True)
    column(load_guard[0], load_guard[1], vss_load2)
    canvas.via3(load_guard[0], vss_load2)
    rail(canvas, vss_load2)
    plan["rails"].append(vss_load2)

    # second stage: two mirrored halves beside the load block, each with its drain on the middle stripe
    amp_y = load.y + 7.855 + 0.45 + 2.995
    amp_a = put("amp", 5.1, amp_y)
    amp_b = put("amp", mirror_x(5.1), amp_y, mirror=True)
    stage2_y = head_top - 0.63
    source2_y = amp_y + 1.0
    for amp, riser, stage2_x, side in ((amp_a, riser_a, load2_x[0], 1), (amp_b, riser_b, load2_x[7], -1)):
        bottom = amp.pads("bottom")
        gate_y = centre(bottom[0])[1]
        canvas.box(M1, *amp.rect((-0.6, gate_y - amp.y - 0.115, 0.6, gate_y - amp.y + 0.115)))
        canvas.stack(riser, gate_y, 2, across=True)
        canvas.via2(riser, gate_y, across=True)
        column(riser, drain_y, gate_y, LATCH_COLUMN)
        source, drain, other = stripe_x(amp)
        canvas.via1(drain, stage2_y)
        canvas.via1(stage2_x, stage2_y)
        canvas.wire(M2, [(drain, stage2_y), (stage2_x, stage2_y)], LATCH)
        canvas.via2(stage2_x, stage2_y)
        for x in (source, other):
            canvas.via1(x, source2_y)
        guard = amp.guard()
        x = amp.x - side * 1.3
        canvas.via1(x, centre(guard)[1], across=True)
    canvas.wire(M2, [(min(stripe_x(amp_a)), source2_y), (source2_x, source2_y)], STRAP)
    canvas.via2(source2_x, source2_y)
    column(source2_x, source_y, source2_y)

    # latch rows from the bottom: tail, input pair, n-channel pair, p-channel pair and resets
    column_a, column_b = MIDDLE - 1.6, MIDDLE + 1.6
    tail_y2 = load2.y + 8.855 + 0.45 + 1.995
    input_y = tail_y2 + 4.4
    nmos_y = input_y + 4.09
    pmos_y = nmos_y + 4.6
    vss_tail = tail_y2 - 0.6
    vss_input = input_y - 1.785
    vss_nmos = nmos_y - 1.285
    upper["strobe"] = pmos_y + 1.2
    vdda_sa = pmos_y + 2.05

    # amp guard rings to the tail's vss rail
    for amp, side in ((amp_a, 1), (amp_b, -1)):
        x = amp.x - side * 1.3
        canvas.wire(M2, [(x, centre(amp.guard())[1]), (x, vss_tail)], STRAP)
        canvas.via2(x, vss_tail)
        canvas.via3(x, vss_tail)

    # tail on the axis: drain to the input pair's sources on both sides, gate to the strobe column on the axis
    sa_tail = put("sa_tail", MIDDLE, tail_y2)
    poly_bars(canvas, sa_tail)
    tail_source, tail_drain, tail_other = stripe_x(sa_tail)
    for x in (tail_source, tail_other):
        canvas.via1(x, vss_tail)
    canvas.wire(M2, [(tail_source, vss_tail), (tail_other, vss_tail)], STRAP)
    canvas.stack(MIDDLE, centre(sa_tail.guard())[1], 3, across=True)
    column(MIDDLE, vss_load2, vss_tail)
    canvas.via2(MIDDLE, vss_tail)
    canvas.via3(MIDDLE, vss_tail)
    rail(canvas, vss_tail)
    plan["rails"].append(vss_tail)
    pad = sa_tail.pads("top")[1]
    strobe_low = centre(pad)[1]
    canvas.box(M1, MIDDLE - 0.16, strobe_low - 0.13, pad[2], strobe_low + 0.13)
    canvas.stack(MIDDLE, strobe_low, 3, across=True)
    column(MIDDLE, strobe_low, upper["strobe"])
    canvas.via3(MIDDLE, upper["strobe"])
    drain_tap = tail_y2 + 0.3
    canvas.via1(tail_drain, drain_tap)
    risers = (MIDDLE - 0.6, MIDDLE + 0.6)
    canvas.wire(M2, [(risers[0], drain_tap), (risers[1], drain_tap)], STRAP)
    for x in risers:
        canvas.wire(M2, [(x, drain_tap), (x, input_y - 0.6)], STRAP)

    # input pair halves, sources strapped below their drains, gates from the stage2 columns
    sa_in_a = put("sa_in", column_a, input_y)
    sa_in_b = put("sa_in", column_b, input_y, mirror=True)
    input_x = stripe_x(sa_in_a) + stripe_x(sa_in_b)
    for x in input_x[0:3:2] + input_x[3:6:2]:
        canvas.via1(x, input_y - 0.6)
    canvas.wire(M2, [(min(input_x), input_y - 0.6), (max(input_x), input_y - 0.6)], STRAP)
    for device, stage2_x in ((sa_in_a, load2_x[0]), (sa_in_b, load2_x[7])):
        bottom = device.pads("bottom")
        y = centre(bottom[0])[1]
        canvas.box(M1, min(bottom[0][0], bottom[1][0]), bottom[0][1], max(bottom[0][2], bottom[1][2]), bottom[0][3])
        canvas.via1(device.x, y, across=True)
        canvas.wire(M2, [(device.x, y), (stage2_x, y)], STRAP)
        canvas.via2(stage2_x, y)
        column(stage2_x, stage2_y, y, LATCH_COLUMN)
        canvas.via1(device.x, input_y + 0.6)
        canvas.wire(M2, [(device.x, input_y + 0.6), (device.x, nmos_y - 0.25)], LATCH)
    guard_to_rail(sa_in_a.guard(), 7.0, 7.25, vss_input)

    # cross-coupled pairs, n-channel under p-channel in one column a side; resets outside
    san_a = put("sa_n", column_a, nmos_y)
    san_b = put("sa_n", column_b, nmos_y, mirror=True)
    sap_a = put("sa_p", column_a, pmos_y)
    sap_b = put("sa_p", column_b, pmos_y, mirror=True)
    reset_a = put("sa_reset", column_a - 3.1, pmos_y)
    reset_b = put("sa_reset", column_b + 3.1, pmos_y, mirror=True)
    for device in (san_a, san_b, sap_a, sap_b, reset_a, reset_b):
        poly_bars(canvas, device)
    canvas.box(NWELL, reset_a.bbox()[0], reset_a.bbox()[1], reset_b.bbox()[2], reset_b.bbox()[3])

    guard_to_rail(san_a.guard(), 7.1, 7.4, vss_nmos)

    strap = pmos_y - 0.25
    vdda_column = column_a - 4.8
    for n_device, p_device, reset, column_x, sign in ((san_a, sap_a, reset_a, column_a, 1),
                                                      (san_b, sap_b, reset_b, column_b, -1)):
        # sa_x: input drain, n-channel sources and the reset's outer drain
        x_source = stripe_x(n_device)
        reset_x = stripe_x(reset)
        x_reset, vdda_reset, out_reset = reset_x
        for x in (x_source[0], x_source[2]):
            canvas.via1(x, nmos_y - 0.25)
        far = max(x_source) if sign > 0 else min(x_source)
        canvas.wire(M2, [(x_reset, nmos_y - 0.25), (far, nmos_y - 0.25)], LATCH)
        canvas.via2(x_reset, nmos_y - 0.25)
        canvas.stack(x_reset, pmos_y + 0.25, 3)
        column(x_reset, nmos_y - 0.25, pmos_y + 0.25, LATCH_COLUMN)

        # sa_out: both drains on a metal 3 column, the reset's inner drain beside it
        canvas.stack(column_x, nmos_y + 0.25, 3)
        canvas.stack(column_x, pmos_y + 0.25, 3)
        column(column_x, nmos_y + 0.25, pmos_y + 0.25, LATCH_COLUMN)
        canvas.via1(out_reset, pmos_y + 0.25)
        canvas.wire(M2, [(out_reset, pmos_y + 0.25), (column_x, pmos_y + 0.25)], LATCH)

        # vdda: sources on the strap, the strap and the guard ring up a column outside the resets
        for x in (stripe_x(p_device)[0], stripe_x(p_device)[2], vdda_reset):
            canvas.via1(x, strap)
        x = vdda_column if sign > 0 else mirror_x(vdda_column)
        canvas.via2(x, strap, across=True)
        canvas.stack(x, centre(reset.guard())[1], 3, across=True)
        column(x, strap, vdda_sa)
        canvas.via3(x, vdda_sa)

        # strobe on the reset gates
        pad = centre(reset.pads("top")[1])
        canvas.via1(*pad, across=True)
        canvas.wire(M2, [pad, (pad[0], upper["strobe"])], STRAP)
        canvas.via2(pad[0], upper["strobe"])
        canvas.via3(pad[0], upper["strobe"])
    canvas.wire(M2, [(vdda_column, strap), (mirror_x(vdda_column), strap)], STRAP)
    guard = reset_a.guard()
    canvas.box(M1, vdda_column - 0.25, guard[1], mirror_x(vdda_column) + 0.25, guard[3])
    rail(canvas, upper["strobe"])
    plan["rails"].append(upper["strobe"])
    rail(canvas, vdda_sa)
    plan["rails"].append(vdda_sa)

    # cross-coupled gates: each column's two gates joined on metal 1, then over to the other column
    middle_a, middle_b = nmos_y + 2.0, nmos_y + 2.7
    for n_device, p_device, x_drain, other_x, y, side in ((san_a, sap_a, column_a, column_b, middle_a, 1),
                                                         (san_b, sap_b, column_b, column_a, middle_b, -1)):
        n_pad = centre(n_device.pads("top")[1])
        p_pad = centre(p_device.pads("bottom")[0])
        reach = x_drain + side * 0.9
        canvas.wire(M1, [n_pad, (n_pad[0], y), (reach, y)], LATCH)
        canvas.wire(M1, [p_pad, (p_pad[0], y), (n_pad[0], y)], LATCH)
        canvas.via1(reach, y, across=True)
        canvas.wire(M2, [(reach, y), (other_x, y)], LATCH)
        canvas.via2(other_x, y, across=True)
    vss_x, vdda_x = 21.55, 0.45

    # SR latch and output inverter; the kit's GDS of these cells has no metal 1 rails, so they are drawn across.
    # reset_inv is mirrored so that the two latch outputs reach inverter inputs placed symmetrically about the axis.
    row = pmos_y + 1.595 + 1.3
    x = MIDDLE - sum(STANDARD_WIDTH[kind] for kind in ("nor2_1", "inv_1", "inv_2", "tapvpwrvgnd_1"))
    origin = {}
    for kind, name in (("tapvpwrvgnd_1", None), ("inv_2", "out_inv"), ("inv_1", "set_inv"), ("nor2_1", "sr_q_n"),
                       ("nor2_1", "sr_q"), ("inv_1", "reset_inv"), ("tapvpwrvgnd_1", None)):
        if name == "reset_inv":
            origin_x = x + STANDARD_WIDTH[kind]
            cell.add(gdstk.Reference(devices[kind], (origin_x, row), rotation=math.pi, x_reflection=True))
        else:
            cell.add(gdstk.Reference(devices[kind], (x, row)))
        origin[name] = x
        x += STANDARD_WIDTH[kind]
    canvas.box(M1, 0, row - 0.24, WIDTH, row + 0.24)
    canvas.box(M1, 0, row + 2.48, WIDTH, row + 2.96)

    def pin_x(name, pin):
        offset = STANDARD_PINS[CELL_KIND[name]][pin]
        if name == "reset_inv":
            offset = STANDARD_WIDTH["inv_1"] - offset
        return origin[name] + offset

    def contact(x, y, via=False):
        canvas.pad(MCON, x, row + y, 0.17, 0.17)
        if via:
            canvas.via1(x, row + y)
        else:
            canvas.pad(M1, x, row + y, 0.23, 0.29)

    # the latch's own nets on metal 1 over the cells, q on a metal 2 bridge
    band, low, high = 1.2, 0.7, 1.78
    set_y, set_a = pin_x("set_inv", "Y"), pin_x("sr_q_n", "A")
    contact(set_y, low)
    contact(set_a, band)
    canvas.wire(M1, [(set_y, row + low), (set_a, row + low), (set_a, row + band)], 0.14)

    reset_y, reset_a = pin_x("reset_inv", "Y"), pin_x("sr_q", "A")
    contact(reset_y, band)
    contact(reset_a, band)
    canvas.wire(M1, [(reset_y, row + band), (reset_a, row + band)], 0.14)

    q_n_y, q_n_loads = origin["sr_q_n"] + 0.26, (pin_x("out_inv", "A"), pin_x("sr_q", "B"))
    contact(q_n_y, high)
    for x in q_n_loads:
        contact(x, band)
        canvas.wire(M1, [(x, row + band), (x, row + high)], 0.14)
    canvas.wire(M1, [(q_n_loads[0], row + high), (q_n_loads[1], row + high)], 0.14)

    q_y, q_b = origin["sr_q"] + 0.68, pin_x("sr_q_n", "B")
    contact(q_y, low, via=True)
    contact(q_b, band, via=True)
    canvas.wire(M2, [(q_y, row + low), (q_y, row + band), (q_b, row + band)], 0.26)

    for name, x_drain in (("set_inv", column_a), ("reset_inv", column_b)):
        x = pin_x(name, "A")
        contact(x, band, via=True)
        canvas.wire(M2, [(x, row + band), (x, row - 0.5)], LATCH)
        canvas.via2(x, row - 0.5)
        column(x_drain, pmos_y + 0.25, row - 0.5, LATCH_COLUMN)
        canvas.wire(M3, [(x_drain, row - 0.5), (x, row - 0.5)], 0.5)

    out_x = origin["out_inv"] + 0.69
    contact(out_x, low, via=True)
    ports["out"] = (M2, out_x - 0.13, row + low - 0.16, out_x + 0.13, row + low + 0.44)

    # supply columns at the cell edges join every vss and vdda rail of the cell
    canvas.box(M3, vss_x - 0.25, upper["vss"] - 0.25, vss_x + 0.25, row + 0.25)
    canvas.box(M3, vdda_x - 0.25, upper["vdda"] - 0.25, vdda_x + 0.25, row + 2.97)
    for y in (upper["vss"], shield_y, vss_load2, vss_tail, vss_input, vss_nmos):
        canvas.via3(vss_x, y)
    for y in (upper["vdda"], vdda_y, vdda_load2, vdda_sa):
        canvas.via3(vdda_x, y)
    canvas.stack(vss_x, row, 3, across=True)
    canvas.stack(vdda_x, row + 2.72, 3, across=True)

    for name in ("held", "tap_on", "held_on"):
        ports[name] = (M4, 0, rails[name] - RAIL / 2, 1.0, rails[name] + RAIL / 2)
    for name in ("nbias", "az_b", "strobe"):
        ports[name] = (M4, 0, upper[name] - RAIL / 2, 1.0, upper[name] + RAIL / 2)
    ports["vss"] = (M4, 0, rails["vss"] - RAIL / 2, 1.0, rails["vss"] + RAIL / 2)
    ports["vdda"] = (M4, 0, rails["vdda"] - RAIL / 2, 1.0, rails["vdda"] + RAIL / 2)
    plan.update(standard_rails=(row, row + 2.72), cap_y=cap_y, pair_y=pair_y, island_y=island_y,
                gate_x=(gate_a_x, gate_b_x), vss=rails["vss"], upper_vss=upper["vss"])
    return plan


def draw_dummy(cell, devices, plan):
    """End dummy: the capacitors and input pair that the outer comparators have as neighbours, all on vss."""
    canvas = Canvas(cell)
    for y in plan["rails"]:
        rail(canvas, y)
    for y in plan["standard_rails"]:
        canvas.box(M1, 0, y - 0.24, WIDTH, y + 0.24)
    vss, upper_vss = plan["vss"], plan["upper_vss"]

    # capacitors: bottom plates down to the vss rail, top plates up to the upper one
    cap_y, island_y = plan["cap_y"], plan["island_y"]
    cell.add(Device(devices["cap"], 0.6 + 4.38, cap_y, mirror=True).reference)
    cell.add(Device(devices["cap"], WIDTH - 0.6 - 4.38, cap_y).reference)
    for x in (1.5, WIDTH - 1.5):
        canvas.via2(x, 6.4)
        canvas.wire(M2, [(x, 6.4), (x, vss)], STRAP)
        canvas.via2(x, vss)
        canvas.via3(x, vss)
    for x in plan["gate_x"]:
        canvas.box(M4, x - 0.25, cap_y + 3.0, x + 0.25, island_y + 0.25)
        canvas.via3(x, island_y)
        canvas.wire(M3, [(x, island_y), (x, upper_vss)], 0.5)
        canvas.via3(x, upper_vss)

    # input pair: every stripe, gate and the guard ring on one strap
    pair_y = plan["pair_y"]
    pair = Device(devices["pair"], MIDDLE, pair_y)
    cell.add(pair.reference)
    fill_pads(canvas, pair)
    stripes = [centre(s)[0] for s in pair.stripes()]
    for x in stripes:
        canvas.via1(x, pair_y)
    canvas.wire(M2, [(stripes[0], pair_y), (stripes[-1], pair_y)], STRAP)
    bottom = pair.pads("bottom")
    gate_y, guard_y = centre(bottom[0])[1], centre(pair.guard())[1]
    canvas.box(M1, bottom[0][0], bottom[0][1], bottom[3][2], bottom[0][3])
    canvas.via1(MIDDLE, gate_y, across=True)
    canvas.via1(MIDDLE, guard_y, across=True)
    canvas.wire(M2, [(MIDDLE, pair_y), (MIDDLE, guard_y)], STRAP)
    canvas.stack(9.6, guard_y, 3, across=True)
    canvas.wire(M3, [(9.6, guard_y), (9.6, upper_vss)], 0.5)
    canvas.via3(9.6, upper_vss)

    # the rails' supplies join as in the comparator, so the dummy carries no open rail pieces
    canvas.box(M3, MIDDLE - 0.3, vss, MIDDLE + 0.3, upper_vss)
    canvas.via3(MIDDLE, vss)
    canvas.via3(MIDDLE, upper_vss)
    return {"vss": plan["ports"]["vss"]}


def draw_bank(cell, body, dummy, plan, count=9):
    canvas = Canvas(cell)
    ports = {}
    cell.add(gdstk.Reference(dummy, (0, 0)))
    for index in range(count):
        x = (index + 1) * WIDTH
        cell.add(gdstk.Reference(body, (x, 0)))
        # each comparator closes its own auto-zero loop
        for fb, gate in (("fb_a", "gate_a"), ("fb_b", "gate_b")):
            _, *a = plan["ports"][fb]
            _, *b = plan["ports"][gate]
            canvas.box(M3, x + min(a[0], b[0]), a[1], x + max(a[2], b[2]), a[3])
        for name, bank_name in (("line", f"line{index}"), ("out", f"fine{index}")):
            layer, x0, y0, x1, y1 = plan["ports"][name]
            ports[bank_name] = (layer, x + x0, y0, x + x1, y1)
    cell.add(gdstk.Reference(dummy, ((count + 1) * WIDTH, 0)))
    for name in ("held", "az_b", "tap_on", "held_on", "strobe", "nbias", "vdda", "vss"):
        ports[name] = plan["ports"][name]
    return ports


def standard_cells():
    """The kit's cells that the comparator uses, without their labels, which would name nets in the flattened cell."""
    kit = {cell.name: cell for cell in gdstk.read_gds(str(STANDARD_CELLS)).cells}
    cells = {}
    for kind in STANDARD_WIDTH:
        cell = kit[f"sky130_fd_sc_hd__{kind}"]
        cell.remove(*cell.labels)
        cells[kind] = cell
    return cells


def label(cell, ports):
    canvas = Canvas(cell)
    for name, (layer, x0, y0, x1, y1) in ports.items():
        canvas.pin(layer, name, x0, y0, x1, y1)


def write(cell, path):
    library = gdstk.Library("akebi_column")
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    devices = draw_devices(out / "devices")
    devices.update(standard_cells())

    body = gdstk.Cell("comparator_body")
    plan = draw_comparator(body, devices)
    comparator = gdstk.Cell("comparator")
    comparator.add(gdstk.Reference(body))
    label(comparator, plan["ports"])
    write(comparator, out / "comparator.gds")

    dummy_body = gdstk.Cell("comparator_dummy_body")
    dummy_ports = draw_dummy(dummy_body, devices, plan)
    dummy = gdstk.Cell("comparator_dummy")
    dummy.add(gdstk.Reference(dummy_body))
    label(dummy, dummy_ports)
    write(dummy, out / "comparator_dummy.gds")

    bank = gdstk.Cell("fine_bank")
    label(bank, draw_bank(bank, body, dummy_body, plan))
    write(bank, out / "fine_bank.gds")


if __name__ == "__main__":
    main()
